* switch_matrix_1x2: switch matrix, one transmission-gate pair per scan bit (generated)
* bit: destination <- source
.subckt switch_matrix_1x2 vdd vss in_p in_n o0_0_p o0_0_n a0_0_p a0_0_n b0_0_p b0_0_n o0_1_p o0_1_n a0_1_p a0_1_n b0_1_p b0_1_n sm6 sm7 sm8 sm9 sm10 sm11 sm12 sm13
* sm6: cab0_0.a <- in
Xsm6p in_p a0_0_p sm6 vdd vss transmission_gate
Xsm6n in_n a0_0_n sm6 vdd vss transmission_gate
* sm7: cab0_0.a <- cab0_1
Xsm7p o0_1_p a0_0_p sm7 vdd vss transmission_gate
Xsm7n o0_1_n a0_0_n sm7 vdd vss transmission_gate
* sm8: cab0_0.b <- in
Xsm8p in_p b0_0_p sm8 vdd vss transmission_gate
Xsm8n in_n b0_0_n sm8 vdd vss transmission_gate
* sm9: cab0_0.b <- cab0_1
Xsm9p o0_1_p b0_0_p sm9 vdd vss transmission_gate
Xsm9n o0_1_n b0_0_n sm9 vdd vss transmission_gate
* sm10: cab0_1.a <- in
Xsm10p in_p a0_1_p sm10 vdd vss transmission_gate
Xsm10n in_n a0_1_n sm10 vdd vss transmission_gate
* sm11: cab0_1.a <- cab0_0
Xsm11p o0_0_p a0_1_p sm11 vdd vss transmission_gate
Xsm11n o0_0_n a0_1_n sm11 vdd vss transmission_gate
* sm12: cab0_1.b <- in
Xsm12p in_p b0_1_p sm12 vdd vss transmission_gate
Xsm12n in_n b0_1_n sm12 vdd vss transmission_gate
* sm13: cab0_1.b <- cab0_0
Xsm13p o0_0_p b0_1_p sm13 vdd vss transmission_gate
Xsm13n o0_0_n b0_1_n sm13 vdd vss transmission_gate
.ends switch_matrix_1x2
