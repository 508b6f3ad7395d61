* switch_matrix_2x2: switch matrix, one transmission-gate pair per scan bit (generated)
* bit: destination <- source
.subckt switch_matrix_2x2 vdd vss in_p in_n o0_0_p o0_0_n a0_0_p a0_0_n b0_0_p b0_0_n o0_1_p o0_1_n a0_1_p a0_1_n b0_1_p b0_1_n o1_0_p o1_0_n a1_0_p a1_0_n b1_0_p b1_0_n o1_1_p o1_1_n a1_1_p a1_1_n b1_1_p b1_1_n sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sm9 sm10 sm11 sm12 sm13 sm14 sm15 sm16 sm17 sm18 sm19 sm20 sm21 sm22 sm23 sm24 sm25 sm26 sm27 sm28 sm29 sm30 sm31
* sm0: cab0_0.a <- in
Xsm0p in_p a0_0_p sm0 vdd vss transmission_gate
Xsm0n in_n a0_0_n sm0 vdd vss transmission_gate
* sm1: cab0_0.a <- cab0_1
Xsm1p o0_1_p a0_0_p sm1 vdd vss transmission_gate
Xsm1n o0_1_n a0_0_n sm1 vdd vss transmission_gate
* sm2: cab0_0.a <- cab1_0
Xsm2p o1_0_p a0_0_p sm2 vdd vss transmission_gate
Xsm2n o1_0_n a0_0_n sm2 vdd vss transmission_gate
* sm3: cab0_0.a <- cab1_1
Xsm3p o1_1_p a0_0_p sm3 vdd vss transmission_gate
Xsm3n o1_1_n a0_0_n sm3 vdd vss transmission_gate
* sm4: cab0_0.b <- in
Xsm4p in_p b0_0_p sm4 vdd vss transmission_gate
Xsm4n in_n b0_0_n sm4 vdd vss transmission_gate
* sm5: cab0_0.b <- cab0_1
Xsm5p o0_1_p b0_0_p sm5 vdd vss transmission_gate
Xsm5n o0_1_n b0_0_n sm5 vdd vss transmission_gate
* sm6: cab0_0.b <- cab1_0
Xsm6p o1_0_p b0_0_p sm6 vdd vss transmission_gate
Xsm6n o1_0_n b0_0_n sm6 vdd vss transmission_gate
* sm7: cab0_0.b <- cab1_1
Xsm7p o1_1_p b0_0_p sm7 vdd vss transmission_gate
Xsm7n o1_1_n b0_0_n sm7 vdd vss transmission_gate
* sm8: cab0_1.a <- in
Xsm8p in_p a0_1_p sm8 vdd vss transmission_gate
Xsm8n in_n a0_1_n sm8 vdd vss transmission_gate
* sm9: cab0_1.a <- cab0_0
Xsm9p o0_0_p a0_1_p sm9 vdd vss transmission_gate
Xsm9n o0_0_n a0_1_n sm9 vdd vss transmission_gate
* sm10: cab0_1.a <- cab1_0
Xsm10p o1_0_p a0_1_p sm10 vdd vss transmission_gate
Xsm10n o1_0_n a0_1_n sm10 vdd vss transmission_gate
* sm11: cab0_1.a <- cab1_1
Xsm11p o1_1_p a0_1_p sm11 vdd vss transmission_gate
Xsm11n o1_1_n a0_1_n sm11 vdd vss transmission_gate
* sm12: cab0_1.b <- in
Xsm12p in_p b0_1_p sm12 vdd vss transmission_gate
Xsm12n in_n b0_1_n sm12 vdd vss transmission_gate
* sm13: cab0_1.b <- cab0_0
Xsm13p o0_0_p b0_1_p sm13 vdd vss transmission_gate
Xsm13n o0_0_n b0_1_n sm13 vdd vss transmission_gate
* sm14: cab0_1.b <- cab1_0
Xsm14p o1_0_p b0_1_p sm14 vdd vss transmission_gate
Xsm14n o1_0_n b0_1_n sm14 vdd vss transmission_gate
* sm15: cab0_1.b <- cab1_1
Xsm15p o1_1_p b0_1_p sm15 vdd vss transmission_gate
Xsm15n o1_1_n b0_1_n sm15 vdd vss transmission_gate
* sm16: cab1_0.a <- in
Xsm16p in_p a1_0_p sm16 vdd vss transmission_gate
Xsm16n in_n a1_0_n sm16 vdd vss transmission_gate
* sm17: cab1_0.a <- cab0_0
Xsm17p o0_0_p a1_0_p sm17 vdd vss transmission_gate
Xsm17n o0_0_n a1_0_n sm17 vdd vss transmission_gate
* sm18: cab1_0.a <- cab0_1
Xsm18p o0_1_p a1_0_p sm18 vdd vss transmission_gate
Xsm18n o0_1_n a1_0_n sm18 vdd vss transmission_gate
* sm19: cab1_0.a <- cab1_1
Xsm19p o1_1_p a1_0_p sm19 vdd vss transmission_gate
Xsm19n o1_1_n a1_0_n sm19 vdd vss transmission_gate
* sm20: cab1_0.b <- in
Xsm20p in_p b1_0_p sm20 vdd vss transmission_gate
Xsm20n in_n b1_0_n sm20 vdd vss transmission_gate
* sm21: cab1_0.b <- cab0_0
Xsm21p o0_0_p b1_0_p sm21 vdd vss transmission_gate
Xsm21n o0_0_n b1_0_n sm21 vdd vss transmission_gate
* sm22: cab1_0.b <- cab0_1
Xsm22p o0_1_p b1_0_p sm22 vdd vss transmission_gate
Xsm22n o0_1_n b1_0_n sm22 vdd vss transmission_gate
* sm23: cab1_0.b <- cab1_1
Xsm23p o1_1_p b1_0_p sm23 vdd vss transmission_gate
Xsm23n o1_1_n b1_0_n sm23 vdd vss transmission_gate
* sm24: cab1_1.a <- in
Xsm24p in_p a1_1_p sm24 vdd vss transmission_gate
Xsm24n in_n a1_1_n sm24 vdd vss transmission_gate
* sm25: cab1_1.a <- cab0_0
Xsm25p o0_0_p a1_1_p sm25 vdd vss transmission_gate
Xsm25n o0_0_n a1_1_n sm25 vdd vss transmission_gate
* sm26: cab1_1.a <- cab0_1
Xsm26p o0_1_p a1_1_p sm26 vdd vss transmission_gate
Xsm26n o0_1_n a1_1_n sm26 vdd vss transmission_gate
* sm27: cab1_1.a <- cab1_0
Xsm27p o1_0_p a1_1_p sm27 vdd vss transmission_gate
Xsm27n o1_0_n a1_1_n sm27 vdd vss transmission_gate
* sm28: cab1_1.b <- in
Xsm28p in_p b1_1_p sm28 vdd vss transmission_gate
Xsm28n in_n b1_1_n sm28 vdd vss transmission_gate
* sm29: cab1_1.b <- cab0_0
Xsm29p o0_0_p b1_1_p sm29 vdd vss transmission_gate
Xsm29n o0_0_n b1_1_n sm29 vdd vss transmission_gate
* sm30: cab1_1.b <- cab0_1
Xsm30p o0_1_p b1_1_p sm30 vdd vss transmission_gate
Xsm30n o0_1_n b1_1_n sm30 vdd vss transmission_gate
* sm31: cab1_1.b <- cab1_0
Xsm31p o1_0_p b1_1_p sm31 vdd vss transmission_gate
Xsm31n o1_0_n b1_1_n sm31 vdd vss transmission_gate
.ends switch_matrix_2x2
