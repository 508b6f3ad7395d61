* switch_matrix_1x1: switch matrix, one transmission-gate pair per scan bit (generated)
* bit: destination <- source
.subckt switch_matrix_1x1 vdd vss in_p in_n o0_0_p o0_0_n a0_0_p a0_0_n b0_0_p b0_0_n sm0 sm1
* sm0: cab0_0.a <- in
Xsm0p in_p a0_0_p sm0 vdd vss transmission_gate
Xsm0n in_n a0_0_n sm0 vdd vss transmission_gate
* sm1: cab0_0.b <- in
Xsm1p in_p b0_0_p sm1 vdd vss transmission_gate
Xsm1n in_n b0_0_n sm1 vdd vss transmission_gate
.ends switch_matrix_1x1
