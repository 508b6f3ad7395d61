* switch_matrix_1x2: switch matrix, one transmission-gate pair per scan bit (generated)
* bit: destination <- source
.subckt switch_matrix_1x2 vdd vss in_p in_n o0_0_p o0_0_n a0_0_p a0_0_n b0_0_p b0_0_n o0_1_p o0_1_n a0_1_p a0_1_n b0_1_p b0_1_n sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7
* sm0: cab0_0.a <- in
Xsm0p in_p a0_0_p sm0 vdd vss transmission_gate
Xsm0n in_n a0_0_n sm0 vdd vss transmission_gate
* sm1: cab0_0.a <- cab0_1
Xsm1p o0_1_p a0_0_p sm1 vdd vss transmission_gate
Xsm1n o0_1_n a0_0_n sm1 vdd vss transmission_gate
* sm2: cab0_0.b <- in
Xsm2p in_p b0_0_p sm2 vdd vss transmission_gate
Xsm2n in_n b0_0_n sm2 vdd vss transmission_gate
* sm3: cab0_0.b <- cab0_1
Xsm3p o0_1_p b0_0_p sm3 vdd vss transmission_gate
Xsm3n o0_1_n b0_0_n sm3 vdd vss transmission_gate
* sm4: cab0_1.a <- in
Xsm4p in_p a0_1_p sm4 vdd vss transmission_gate
Xsm4n in_n a0_1_n sm4 vdd vss transmission_gate
* sm5: cab0_1.a <- cab0_0
Xsm5p o0_0_p a0_1_p sm5 vdd vss transmission_gate
Xsm5n o0_0_n a0_1_n sm5 vdd vss transmission_gate
* sm6: cab0_1.b <- in
Xsm6p in_p b0_1_p sm6 vdd vss transmission_gate
Xsm6n in_n b0_1_n sm6 vdd vss transmission_gate
* sm7: cab0_1.b <- cab0_0
Xsm7p o0_0_p b0_1_p sm7 vdd vss transmission_gate
Xsm7n o0_0_n b0_1_n sm7 vdd vss transmission_gate
.ends switch_matrix_1x2
