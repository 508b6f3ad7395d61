"""Configuration scan chain: N sky130_fd_sc_hd__dfxtp_1 flops in series plus a buf_2 on dout.

    din -> FF0 -> q0 -> FF1 -> q1 ... -> FF{N-1} -> q{N-1} -> buf_2 -> dout

All flops share `clk` (no clock tree inside the cell: the clock is a plain pin). The bit order
(which flop holds which configuration bit) is defined only in ibtessa/compiler/bitmap.py; flop i is pin q<i>.

The standard cells are referenced from the kit by name (their SPICE is `.include`d from
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice by the bench, never
copied into the repository). devices.instances() is the source of truth for the chain's connectivity; schematic.py writes from
the same connection list:
  * build/netlist/scan_chain_<N>.spice      SPICE subckt (pins clk din dout q0..q{N-1} vdd vss)
  * build/netlist/scan_chain_<N>.v          structural Verilog, same instances (kit Verilog models)
  * build/netlist/scan_chain_<N>_beh.v      behavioural Verilog model (shift register)
  * xschem/scan_chain_<N>.sch (+ .sym)      schematic with the kit's sky130_stdcells symbols
"""
