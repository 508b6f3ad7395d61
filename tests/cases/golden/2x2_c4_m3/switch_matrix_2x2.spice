* switch_matrix_2x2: switch matrix, one transmission-gate pair per scan bit (generated)
* bit: destination <- source
.subckt switch_matrix_2x2 vdd vss in_p in_n o0_0_p o0_0_n a0_0_p a0_0_n b0_0_p b0_0_n o0_1_p o0_1_n a0_1_p a0_1_n b0_1_p b0_1_n o1_0_p o1_0_n a1_0_p a1_0_n b1_0_p b1_0_n o1_1_p o1_1_n a1_1_p a1_1_n b1_1_p b1_1_n sm12 sm13 sm14 sm15 sm16 sm17 sm18 sm19 sm20 sm21 sm22 sm23 sm24 sm25 sm26 sm27 sm28 sm29 sm30 sm31 sm32 sm33 sm34 sm35 sm36 sm37 sm38 sm39 sm40 sm41 sm42 sm43
* sm12: cab0_0.a <- in
Xsm12p in_p a0_0_p sm12 vdd vss transmission_gate
Xsm12n in_n a0_0_n sm12 vdd vss transmission_gate
* sm13: cab0_0.a <- cab0_1
Xsm13p o0_1_p a0_0_p sm13 vdd vss transmission_gate
Xsm13n o0_1_n a0_0_n sm13 vdd vss transmission_gate
* sm14: cab0_0.a <- cab1_0
Xsm14p o1_0_p a0_0_p sm14 vdd vss transmission_gate
Xsm14n o1_0_n a0_0_n sm14 vdd vss transmission_gate
* sm15: cab0_0.a <- cab1_1
Xsm15p o1_1_p a0_0_p sm15 vdd vss transmission_gate
Xsm15n o1_1_n a0_0_n sm15 vdd vss transmission_gate
* sm16: cab0_0.b <- in
Xsm16p in_p b0_0_p sm16 vdd vss transmission_gate
Xsm16n in_n b0_0_n sm16 vdd vss transmission_gate
* sm17: cab0_0.b <- cab0_1
Xsm17p o0_1_p b0_0_p sm17 vdd vss transmission_gate
Xsm17n o0_1_n b0_0_n sm17 vdd vss transmission_gate
* sm18: cab0_0.b <- cab1_0
Xsm18p o1_0_p b0_0_p sm18 vdd vss transmission_gate
Xsm18n o1_0_n b0_0_n sm18 vdd vss transmission_gate
* sm19: cab0_0.b <- cab1_1
Xsm19p o1_1_p b0_0_p sm19 vdd vss transmission_gate
Xsm19n o1_1_n b0_0_n sm19 vdd vss transmission_gate
* sm20: cab0_1.a <- in
Xsm20p in_p a0_1_p sm20 vdd vss transmission_gate
Xsm20n in_n a0_1_n sm20 vdd vss transmission_gate
* sm21: cab0_1.a <- cab0_0
Xsm21p o0_0_p a0_1_p sm21 vdd vss transmission_gate
Xsm21n o0_0_n a0_1_n sm21 vdd vss transmission_gate
* sm22: cab0_1.a <- cab1_0
Xsm22p o1_0_p a0_1_p sm22 vdd vss transmission_gate
Xsm22n o1_0_n a0_1_n sm22 vdd vss transmission_gate
* sm23: cab0_1.a <- cab1_1
Xsm23p o1_1_p a0_1_p sm23 vdd vss transmission_gate
Xsm23n o1_1_n a0_1_n sm23 vdd vss transmission_gate
* sm24: cab0_1.b <- in
Xsm24p in_p b0_1_p sm24 vdd vss transmission_gate
Xsm24n in_n b0_1_n sm24 vdd vss transmission_gate
* sm25: cab0_1.b <- cab0_0
Xsm25p o0_0_p b0_1_p sm25 vdd vss transmission_gate
Xsm25n o0_0_n b0_1_n sm25 vdd vss transmission_gate
* sm26: cab0_1.b <- cab1_0
Xsm26p o1_0_p b0_1_p sm26 vdd vss transmission_gate
Xsm26n o1_0_n b0_1_n sm26 vdd vss transmission_gate
* sm27: cab0_1.b <- cab1_1
Xsm27p o1_1_p b0_1_p sm27 vdd vss transmission_gate
Xsm27n o1_1_n b0_1_n sm27 vdd vss transmission_gate
* sm28: cab1_0.a <- in
Xsm28p in_p a1_0_p sm28 vdd vss transmission_gate
Xsm28n in_n a1_0_n sm28 vdd vss transmission_gate
* sm29: cab1_0.a <- cab0_0
Xsm29p o0_0_p a1_0_p sm29 vdd vss transmission_gate
Xsm29n o0_0_n a1_0_n sm29 vdd vss transmission_gate
* sm30: cab1_0.a <- cab0_1
Xsm30p o0_1_p a1_0_p sm30 vdd vss transmission_gate
Xsm30n o0_1_n a1_0_n sm30 vdd vss transmission_gate
* sm31: cab1_0.a <- cab1_1
Xsm31p o1_1_p a1_0_p sm31 vdd vss transmission_gate
Xsm31n o1_1_n a1_0_n sm31 vdd vss transmission_gate
* sm32: cab1_0.b <- in
Xsm32p in_p b1_0_p sm32 vdd vss transmission_gate
Xsm32n in_n b1_0_n sm32 vdd vss transmission_gate
* sm33: cab1_0.b <- cab0_0
Xsm33p o0_0_p b1_0_p sm33 vdd vss transmission_gate
Xsm33n o0_0_n b1_0_n sm33 vdd vss transmission_gate
* sm34: cab1_0.b <- cab0_1
Xsm34p o0_1_p b1_0_p sm34 vdd vss transmission_gate
Xsm34n o0_1_n b1_0_n sm34 vdd vss transmission_gate
* sm35: cab1_0.b <- cab1_1
Xsm35p o1_1_p b1_0_p sm35 vdd vss transmission_gate
Xsm35n o1_1_n b1_0_n sm35 vdd vss transmission_gate
* sm36: cab1_1.a <- in
Xsm36p in_p a1_1_p sm36 vdd vss transmission_gate
Xsm36n in_n a1_1_n sm36 vdd vss transmission_gate
* sm37: cab1_1.a <- cab0_0
Xsm37p o0_0_p a1_1_p sm37 vdd vss transmission_gate
Xsm37n o0_0_n a1_1_n sm37 vdd vss transmission_gate
* sm38: cab1_1.a <- cab0_1
Xsm38p o0_1_p a1_1_p sm38 vdd vss transmission_gate
Xsm38n o0_1_n a1_1_n sm38 vdd vss transmission_gate
* sm39: cab1_1.a <- cab1_0
Xsm39p o1_0_p a1_1_p sm39 vdd vss transmission_gate
Xsm39n o1_0_n a1_1_n sm39 vdd vss transmission_gate
* sm40: cab1_1.b <- in
Xsm40p in_p b1_1_p sm40 vdd vss transmission_gate
Xsm40n in_n b1_1_n sm40 vdd vss transmission_gate
* sm41: cab1_1.b <- cab0_0
Xsm41p o0_0_p b1_1_p sm41 vdd vss transmission_gate
Xsm41n o0_0_n b1_1_n sm41 vdd vss transmission_gate
* sm42: cab1_1.b <- cab0_1
Xsm42p o0_1_p b1_1_p sm42 vdd vss transmission_gate
Xsm42n o0_1_n b1_1_n sm42 vdd vss transmission_gate
* sm43: cab1_1.b <- cab1_0
Xsm43p o1_0_p b1_1_p sm43 vdd vss transmission_gate
Xsm43n o1_0_n b1_1_n sm43 vdd vss transmission_gate
.ends switch_matrix_2x2
