# The array as layout (issue 15, first form)

`python3 -m ibtessa compile --rows R --cols C --layout -o DIR` writes, beside the SPICE, Verilog
and datasheet views, the array's GDS (`fpaa_RxC.gds`, the whole hierarchy, built in
`build/layout/fpaa_RxC/`, never committed) and its LEF abstract (`fpaa_RxC.lef`, pins on their
metal with direction and use, obstructions per metal; reads in OpenROAD with the sky130hd
technology LEF, `tests/test_array_layout.py`). `make signoff-arrays` signs off 1x1, 1x2 and 2x2
(`python3 -m ibtessa.compiler.views.layout RxC [--cap-bits N] [--mirror-bits N]`).

How it is built (`ibtessa/compiler/views/layout.py`, `ibtessa/compose.py`): every composite cell
of the compiled netlist is laid out from its own subcircuit, so LVS matches by construction:
`bias_tree_<N>` (its bias_branch cells in a row), `switch_matrix_<R>x<C>` (its transmission gates
in stacks of four), the CAB (`ibtessa/cells/cab/layout.py`), the scan chain
(`ibtessa/cells/scan_chain/layout.py`, the kit's sky130_fd_sc_hd cells read from the kit GDS at
build time) and the constant-gm core. The top places the bias core, tree, scan chain and switch
matrix below one routing channel and the CABs above it, each turned so that its pin edge faces
the channel. LVS compares the standard cells at transistor level (the kit's own subcircuits
ahead of the compiled netlist).

## Sign-off per size (16 Dec 2026, the compact leaves and transconductor/op-amp rev 5 of this session)

The first three rows are at HEAD (rev 5); the 1x1 bit variants were measured with rev 4 (the
transconductor 8 um shorter).

| size | bits (cap, mirror) | size (um) | DRC KLayout / Magic (flat) | LVS | time (2 cores) |
|---|---|---|---|---|---|
| 1x1 | 4, 3 | 375.9 x 509.6 | 0 / 0 | CLEAN | 81 s (3 cores) |
| 1x2 | 4, 3 | 506.6 x 662.6 | 0 / 0 | CLEAN | 132 s |
| 2x2 | 4, 3 | 1014.2 x 1176.9 | 0 / 0 | CLEAN | 249 s |
| 1x1 | 3, 3 | 360.7 x 543.2 | 0 / 0 | CLEAN | 66 s |
| 1x1 | 5, 3 | 375.9 x 635.2 | 0 / 0 | CLEAN | 69 s |
| 1x1 | 4, 2 | 360.7 x 554.1 | 0 / 0 | CLEAN | 70 s |
| 1x1 | 4, 4 | 375.9 x 559.7 | 0 / 0 | CLEAN | 74 s |

With the old leaves (818.5 um wide transconductors) the same flow gave 1x1 375.9 x 706.4, 1x2
582.8 x 909.4 and 2x2 1166.6 x 1338.0 um, also DRC 0/0 and LVS CLEAN.

Not done (spec/unmet.toml `array_density`): no fill and no density deck on the finished array;
the arrays are not yet configured through their extracted scan chain (issue 15 item 4); no
update (shadow) latches.

## Compile time and memory (layout included, leaf layouts cached, 2 cores)

| size | scan bits | compile --layout | peak memory | layout size (um) |
|---|---|---|---|---|
| 1x1 | 25 | 4.7 s | 103 MB | 375.9 x 552.5 |
| 2x2 | 124 | 6.0 s | 117 MB | 980.2 x 1175.3 |
| 4x4 | 880 | 2 min 0 s | 228 MB | 3923.6 x 12990.1 |

The first compile on a fresh machine adds the leaf layouts (Magic's device generators), about
1-2 minutes. The growth from 2x2 to 4x4 is the switch matrix: a full crossbar (every CAB input
pair from the array input and from every other CAB's output), 1024 transmission gates at 4x4
(O(N^2) in the CAB count N: 2 inputs x N sources x 2 gates per CAB), laid out as a 12.0 mm x
0.59 mm cell with 612 channel tracks; its routing search is what takes the two minutes. At 4x4
each CAB output drives the off switches of 30 CAB inputs (15 CABs x 2 pairs) plus its channel
wire across the matrix: the load is not extracted yet, and a partial crossbar (neighbours only)
is the obvious next step.
