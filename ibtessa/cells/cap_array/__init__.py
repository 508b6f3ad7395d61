"""Binary-weighted programmable MiM capacitor array `cap_array` (4 bits; variants
`cap_array_3b`, `cap_array_5b` from the same device list, written by schematic.py).

Topology: bit n has 2^n IDENTICAL unit caps sky130_fd_pr__cap_mim_m3_1 (W = L = unit_w_um),
each a separate instance (so each draws its own mismatch), all between pin a and an internal
node xn; one transmission_gate (ibtessa/cells/transmission_gate) connects xn to pin b when bit n is 1.
So C(a, b) = Cu * code (+ the small coupling through the off switches), code 1..2^N-1.
The switch is on the b side: b is meant to go to the op-amp's virtual-ground input (fixed DC
near Vcm), so the switch sees a fixed voltage and its junction capacitance lands on a
virtual-ground node, not in C(a, b). An off group floats (Cgroup in series with the small
off-switch junction capacitance to ground), so it loads pin a with a few tens of fF only.
Pins: a, b, b0..b{N-1} (active high, 1.8 V logic), vdd, vss.
"""
