"""Block `bias_branch`: one bias-tree branch, a PMOS cascode current source on vbp1/vbp2 of the
constant_gm_bias (xschem/bias_branch.sch, written by schematic.py from devices.py).

The array's bias tree (`bias_tree_<N>`, ibtessa/templates/bias_tree.spice.j2) is N instances of
this cell, one per ibn pin (4 per CAB: GmA, GmB, GmC, op-amp); ~2.9 uA each (rev 5; rev 4: W=4, ~5.8 uA).
It has its own subcircuit so that it can be laid out and signed off (issue 14); it has no spec row
of its own: its current and headroom are measured in the CAB benches (cab_tiled_dc, cab_op)."""
