* switch_matrix_1x1: switch matrix, one transmission-gate pair per scan bit (generated)
* bit: destination <- source
.subckt switch_matrix_1x1 vdd vss in_p in_n o0_0_p o0_0_n a0_0_p a0_0_n b0_0_p b0_0_n sm3 sm4
* sm3: cab0_0.a <- in
Xsm3p in_p a0_0_p sm3 vdd vss transmission_gate
Xsm3n in_n a0_0_n sm3 vdd vss transmission_gate
* sm4: cab0_0.b <- in
Xsm4p in_p b0_0_p sm4 vdd vss transmission_gate
Xsm4n in_n b0_0_n sm4 vdd vss transmission_gate
.ends switch_matrix_1x1
