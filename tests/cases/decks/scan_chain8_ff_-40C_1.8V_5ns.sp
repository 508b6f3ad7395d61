* scan_chain_shift: transistor-level shift test of scan_chain_8 (8 x sky130_fd_sc_hd__dfxtp_1 + buf_2 on dout)
* Conditions: corner ff, -40.0 C, vdd 1.8 V; ideal clock PULSE, period 5.0 ns,
*   edges 0.1 ns; din from an ideal PWL that changes half a period before each rising edge;
*   5.0 fF on every q and on dout. Edge k (k = 0..15) at t = 5.0*(k+1) ns.
* Phase 1 shifts a pattern in, phase 2 shifts a walking one in while the pattern comes out at dout.
* After every edge (at +0.4 period) every q and dout whose value is known is compared with the
* reference model (ibtessa/cells/scan_chain.py test_sequence). A bit counts as an error unless it is
* above 0.8 vdd (expected 1) or below 0.2 vdd (expected 0).
* Reports: MEAS errors (mismatched bits), MEAS nchecks, tcq*_ (clk 50% -> output 50%, s).
.lib <PDK_ROOT>/sky130A/libs.tech/combined/sky130.lib.spice ff
.include <PDK_ROOT>/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include <ROOT>/build/netlist/scan_chain_8.spice
.temp -40.0
vdd vdd 0 1.8
vss vss 0 0
vclk clk 0 PULSE(0 1.8 4.95n 0.1n 0.1n 2.4n 5.0n)
vdin din 0 PWL(0 1.8
+ 7.5n 1.8 7.6n 0.0
+ 12.5n 0.0 12.6n 1.8
+ 17.5n 1.8 17.6n 0.0
+ 22.5n 0.0 22.6n 0.0
+ 27.5n 0.0 27.6n 1.8
+ 32.5n 1.8 32.6n 0.0
+ 37.5n 0.0 37.6n 1.8
+ 42.5n 1.8 42.6n 1.8
+ 47.5n 1.8 47.6n 0.0
+ 52.5n 0.0 52.6n 0.0
+ 57.5n 0.0 57.6n 0.0
+ 62.5n 0.0 62.6n 0.0
+ 67.5n 0.0 67.6n 0.0
+ 72.5n 0.0 72.6n 0.0
+ 77.5n 0.0 77.6n 0.0
+ )
xdut clk din dout q0 q1 q2 q3 q4 q5 q6 q7 vdd vss scan_chain_8
cq0 q0 0 5.0f
cq1 q1 0 5.0f
cq2 q2 0 5.0f
cq3 q3 0 5.0f
cq4 q4 0 5.0f
cq5 q5 0 5.0f
cq6 q6 0 5.0f
cq7 q7 0 5.0f
cdout dout 0 5.0f

.control
tran 5p 83.5n
let errs = 0
meas tran s1 find v(q0) at=7.0n
let errs = errs + (s1 lt 1.4400000000000002)
meas tran s2 find v(q0) at=12.0n
let errs = errs + (s2 gt 0.36000000000000004)
meas tran s3 find v(q1) at=12.0n
let errs = errs + (s3 lt 1.4400000000000002)
meas tran s4 find v(q0) at=17.0n
let errs = errs + (s4 lt 1.4400000000000002)
meas tran s5 find v(q1) at=17.0n
let errs = errs + (s5 gt 0.36000000000000004)
meas tran s6 find v(q2) at=17.0n
let errs = errs + (s6 lt 1.4400000000000002)
meas tran s7 find v(q0) at=22.0n
let errs = errs + (s7 gt 0.36000000000000004)
meas tran s8 find v(q1) at=22.0n
let errs = errs + (s8 lt 1.4400000000000002)
meas tran s9 find v(q2) at=22.0n
let errs = errs + (s9 gt 0.36000000000000004)
meas tran s10 find v(q3) at=22.0n
let errs = errs + (s10 lt 1.4400000000000002)
meas tran s11 find v(q0) at=27.0n
let errs = errs + (s11 gt 0.36000000000000004)
meas tran s12 find v(q1) at=27.0n
let errs = errs + (s12 gt 0.36000000000000004)
meas tran s13 find v(q2) at=27.0n
let errs = errs + (s13 lt 1.4400000000000002)
meas tran s14 find v(q3) at=27.0n
let errs = errs + (s14 gt 0.36000000000000004)
meas tran s15 find v(q4) at=27.0n
let errs = errs + (s15 lt 1.4400000000000002)
meas tran s16 find v(q0) at=32.0n
let errs = errs + (s16 lt 1.4400000000000002)
meas tran s17 find v(q1) at=32.0n
let errs = errs + (s17 gt 0.36000000000000004)
meas tran s18 find v(q2) at=32.0n
let errs = errs + (s18 gt 0.36000000000000004)
meas tran s19 find v(q3) at=32.0n
let errs = errs + (s19 lt 1.4400000000000002)
meas tran s20 find v(q4) at=32.0n
let errs = errs + (s20 gt 0.36000000000000004)
meas tran s21 find v(q5) at=32.0n
let errs = errs + (s21 lt 1.4400000000000002)
meas tran s22 find v(q0) at=37.0n
let errs = errs + (s22 gt 0.36000000000000004)
meas tran s23 find v(q1) at=37.0n
let errs = errs + (s23 lt 1.4400000000000002)
meas tran s24 find v(q2) at=37.0n
let errs = errs + (s24 gt 0.36000000000000004)
meas tran s25 find v(q3) at=37.0n
let errs = errs + (s25 gt 0.36000000000000004)
meas tran s26 find v(q4) at=37.0n
let errs = errs + (s26 lt 1.4400000000000002)
meas tran s27 find v(q5) at=37.0n
let errs = errs + (s27 gt 0.36000000000000004)
meas tran s28 find v(q6) at=37.0n
let errs = errs + (s28 lt 1.4400000000000002)
meas tran s29 find v(q0) at=42.0n
let errs = errs + (s29 lt 1.4400000000000002)
meas tran s30 find v(q1) at=42.0n
let errs = errs + (s30 gt 0.36000000000000004)
meas tran s31 find v(q2) at=42.0n
let errs = errs + (s31 lt 1.4400000000000002)
meas tran s32 find v(q3) at=42.0n
let errs = errs + (s32 gt 0.36000000000000004)
meas tran s33 find v(q4) at=42.0n
let errs = errs + (s33 gt 0.36000000000000004)
meas tran s34 find v(q5) at=42.0n
let errs = errs + (s34 lt 1.4400000000000002)
meas tran s35 find v(q6) at=42.0n
let errs = errs + (s35 gt 0.36000000000000004)
meas tran s36 find v(q7) at=42.0n
let errs = errs + (s36 lt 1.4400000000000002)
meas tran s37 find v(dout) at=42.0n
let errs = errs + (s37 lt 1.4400000000000002)
meas tran s38 find v(q0) at=47.0n
let errs = errs + (s38 lt 1.4400000000000002)
meas tran s39 find v(q1) at=47.0n
let errs = errs + (s39 lt 1.4400000000000002)
meas tran s40 find v(q2) at=47.0n
let errs = errs + (s40 gt 0.36000000000000004)
meas tran s41 find v(q3) at=47.0n
let errs = errs + (s41 lt 1.4400000000000002)
meas tran s42 find v(q4) at=47.0n
let errs = errs + (s42 gt 0.36000000000000004)
meas tran s43 find v(q5) at=47.0n
let errs = errs + (s43 gt 0.36000000000000004)
meas tran s44 find v(q6) at=47.0n
let errs = errs + (s44 lt 1.4400000000000002)
meas tran s45 find v(q7) at=47.0n
let errs = errs + (s45 gt 0.36000000000000004)
meas tran s46 find v(dout) at=47.0n
let errs = errs + (s46 gt 0.36000000000000004)
meas tran s47 find v(q0) at=52.0n
let errs = errs + (s47 gt 0.36000000000000004)
meas tran s48 find v(q1) at=52.0n
let errs = errs + (s48 lt 1.4400000000000002)
meas tran s49 find v(q2) at=52.0n
let errs = errs + (s49 lt 1.4400000000000002)
meas tran s50 find v(q3) at=52.0n
let errs = errs + (s50 gt 0.36000000000000004)
meas tran s51 find v(q4) at=52.0n
let errs = errs + (s51 lt 1.4400000000000002)
meas tran s52 find v(q5) at=52.0n
let errs = errs + (s52 gt 0.36000000000000004)
meas tran s53 find v(q6) at=52.0n
let errs = errs + (s53 gt 0.36000000000000004)
meas tran s54 find v(q7) at=52.0n
let errs = errs + (s54 lt 1.4400000000000002)
meas tran s55 find v(dout) at=52.0n
let errs = errs + (s55 lt 1.4400000000000002)
meas tran s56 find v(q0) at=57.0n
let errs = errs + (s56 gt 0.36000000000000004)
meas tran s57 find v(q1) at=57.0n
let errs = errs + (s57 gt 0.36000000000000004)
meas tran s58 find v(q2) at=57.0n
let errs = errs + (s58 lt 1.4400000000000002)
meas tran s59 find v(q3) at=57.0n
let errs = errs + (s59 lt 1.4400000000000002)
meas tran s60 find v(q4) at=57.0n
let errs = errs + (s60 gt 0.36000000000000004)
meas tran s61 find v(q5) at=57.0n
let errs = errs + (s61 lt 1.4400000000000002)
meas tran s62 find v(q6) at=57.0n
let errs = errs + (s62 gt 0.36000000000000004)
meas tran s63 find v(q7) at=57.0n
let errs = errs + (s63 gt 0.36000000000000004)
meas tran s64 find v(dout) at=57.0n
let errs = errs + (s64 gt 0.36000000000000004)
meas tran s65 find v(q0) at=62.0n
let errs = errs + (s65 gt 0.36000000000000004)
meas tran s66 find v(q1) at=62.0n
let errs = errs + (s66 gt 0.36000000000000004)
meas tran s67 find v(q2) at=62.0n
let errs = errs + (s67 gt 0.36000000000000004)
meas tran s68 find v(q3) at=62.0n
let errs = errs + (s68 lt 1.4400000000000002)
meas tran s69 find v(q4) at=62.0n
let errs = errs + (s69 lt 1.4400000000000002)
meas tran s70 find v(q5) at=62.0n
let errs = errs + (s70 gt 0.36000000000000004)
meas tran s71 find v(q6) at=62.0n
let errs = errs + (s71 lt 1.4400000000000002)
meas tran s72 find v(q7) at=62.0n
let errs = errs + (s72 gt 0.36000000000000004)
meas tran s73 find v(dout) at=62.0n
let errs = errs + (s73 gt 0.36000000000000004)
meas tran s74 find v(q0) at=67.0n
let errs = errs + (s74 gt 0.36000000000000004)
meas tran s75 find v(q1) at=67.0n
let errs = errs + (s75 gt 0.36000000000000004)
meas tran s76 find v(q2) at=67.0n
let errs = errs + (s76 gt 0.36000000000000004)
meas tran s77 find v(q3) at=67.0n
let errs = errs + (s77 gt 0.36000000000000004)
meas tran s78 find v(q4) at=67.0n
let errs = errs + (s78 lt 1.4400000000000002)
meas tran s79 find v(q5) at=67.0n
let errs = errs + (s79 lt 1.4400000000000002)
meas tran s80 find v(q6) at=67.0n
let errs = errs + (s80 gt 0.36000000000000004)
meas tran s81 find v(q7) at=67.0n
let errs = errs + (s81 lt 1.4400000000000002)
meas tran s82 find v(dout) at=67.0n
let errs = errs + (s82 lt 1.4400000000000002)
meas tran s83 find v(q0) at=72.0n
let errs = errs + (s83 gt 0.36000000000000004)
meas tran s84 find v(q1) at=72.0n
let errs = errs + (s84 gt 0.36000000000000004)
meas tran s85 find v(q2) at=72.0n
let errs = errs + (s85 gt 0.36000000000000004)
meas tran s86 find v(q3) at=72.0n
let errs = errs + (s86 gt 0.36000000000000004)
meas tran s87 find v(q4) at=72.0n
let errs = errs + (s87 gt 0.36000000000000004)
meas tran s88 find v(q5) at=72.0n
let errs = errs + (s88 lt 1.4400000000000002)
meas tran s89 find v(q6) at=72.0n
let errs = errs + (s89 lt 1.4400000000000002)
meas tran s90 find v(q7) at=72.0n
let errs = errs + (s90 gt 0.36000000000000004)
meas tran s91 find v(dout) at=72.0n
let errs = errs + (s91 gt 0.36000000000000004)
meas tran s92 find v(q0) at=77.0n
let errs = errs + (s92 gt 0.36000000000000004)
meas tran s93 find v(q1) at=77.0n
let errs = errs + (s93 gt 0.36000000000000004)
meas tran s94 find v(q2) at=77.0n
let errs = errs + (s94 gt 0.36000000000000004)
meas tran s95 find v(q3) at=77.0n
let errs = errs + (s95 gt 0.36000000000000004)
meas tran s96 find v(q4) at=77.0n
let errs = errs + (s96 gt 0.36000000000000004)
meas tran s97 find v(q5) at=77.0n
let errs = errs + (s97 gt 0.36000000000000004)
meas tran s98 find v(q6) at=77.0n
let errs = errs + (s98 lt 1.4400000000000002)
meas tran s99 find v(q7) at=77.0n
let errs = errs + (s99 lt 1.4400000000000002)
meas tran s100 find v(dout) at=77.0n
let errs = errs + (s100 lt 1.4400000000000002)
meas tran s101 find v(q0) at=82.0n
let errs = errs + (s101 gt 0.36000000000000004)
meas tran s102 find v(q1) at=82.0n
let errs = errs + (s102 gt 0.36000000000000004)
meas tran s103 find v(q2) at=82.0n
let errs = errs + (s103 gt 0.36000000000000004)
meas tran s104 find v(q3) at=82.0n
let errs = errs + (s104 gt 0.36000000000000004)
meas tran s105 find v(q4) at=82.0n
let errs = errs + (s105 gt 0.36000000000000004)
meas tran s106 find v(q5) at=82.0n
let errs = errs + (s106 gt 0.36000000000000004)
meas tran s107 find v(q6) at=82.0n
let errs = errs + (s107 gt 0.36000000000000004)
meas tran s108 find v(q7) at=82.0n
let errs = errs + (s108 lt 1.4400000000000002)
meas tran s109 find v(dout) at=82.0n
let errs = errs + (s109 lt 1.4400000000000002)
echo "MEAS errors $&errs"
echo "MEAS nchecks 109"
meas tran tcqf_q0_1 trig v(clk) val=0.9 td=8.5n rise=1 targ v(q0) val=0.9 td=8.5n fall=1
meas tran tcqr_q0_2 trig v(clk) val=0.9 td=13.5n rise=1 targ v(q0) val=0.9 td=13.5n rise=1
meas tran tcqf_q1_2 trig v(clk) val=0.9 td=13.5n rise=1 targ v(q1) val=0.9 td=13.5n fall=1
meas tran tcqf_q0_3 trig v(clk) val=0.9 td=18.5n rise=1 targ v(q0) val=0.9 td=18.5n fall=1
meas tran tcqr_q1_3 trig v(clk) val=0.9 td=18.5n rise=1 targ v(q1) val=0.9 td=18.5n rise=1
meas tran tcqf_q2_3 trig v(clk) val=0.9 td=18.5n rise=1 targ v(q2) val=0.9 td=18.5n fall=1
meas tran tcqf_q1_4 trig v(clk) val=0.9 td=23.5n rise=1 targ v(q1) val=0.9 td=23.5n fall=1
meas tran tcqr_q2_4 trig v(clk) val=0.9 td=23.5n rise=1 targ v(q2) val=0.9 td=23.5n rise=1
meas tran tcqf_q3_4 trig v(clk) val=0.9 td=23.5n rise=1 targ v(q3) val=0.9 td=23.5n fall=1
meas tran tcqr_q0_5 trig v(clk) val=0.9 td=28.5n rise=1 targ v(q0) val=0.9 td=28.5n rise=1
meas tran tcqf_q2_5 trig v(clk) val=0.9 td=28.5n rise=1 targ v(q2) val=0.9 td=28.5n fall=1
meas tran tcqr_q3_5 trig v(clk) val=0.9 td=28.5n rise=1 targ v(q3) val=0.9 td=28.5n rise=1
meas tran tcqf_q4_5 trig v(clk) val=0.9 td=28.5n rise=1 targ v(q4) val=0.9 td=28.5n fall=1
meas tran tcqf_q0_6 trig v(clk) val=0.9 td=33.5n rise=1 targ v(q0) val=0.9 td=33.5n fall=1
meas tran tcqr_q1_6 trig v(clk) val=0.9 td=33.5n rise=1 targ v(q1) val=0.9 td=33.5n rise=1
meas tran tcqf_q3_6 trig v(clk) val=0.9 td=33.5n rise=1 targ v(q3) val=0.9 td=33.5n fall=1
meas tran tcqr_q4_6 trig v(clk) val=0.9 td=33.5n rise=1 targ v(q4) val=0.9 td=33.5n rise=1
meas tran tcqf_q5_6 trig v(clk) val=0.9 td=33.5n rise=1 targ v(q5) val=0.9 td=33.5n fall=1
meas tran tcqr_q0_7 trig v(clk) val=0.9 td=38.5n rise=1 targ v(q0) val=0.9 td=38.5n rise=1
meas tran tcqf_q1_7 trig v(clk) val=0.9 td=38.5n rise=1 targ v(q1) val=0.9 td=38.5n fall=1
meas tran tcqr_q2_7 trig v(clk) val=0.9 td=38.5n rise=1 targ v(q2) val=0.9 td=38.5n rise=1
meas tran tcqf_q4_7 trig v(clk) val=0.9 td=38.5n rise=1 targ v(q4) val=0.9 td=38.5n fall=1
meas tran tcqr_q5_7 trig v(clk) val=0.9 td=38.5n rise=1 targ v(q5) val=0.9 td=38.5n rise=1
meas tran tcqf_q6_7 trig v(clk) val=0.9 td=38.5n rise=1 targ v(q6) val=0.9 td=38.5n fall=1
meas tran tcqr_q1_8 trig v(clk) val=0.9 td=43.5n rise=1 targ v(q1) val=0.9 td=43.5n rise=1
meas tran tcqf_q2_8 trig v(clk) val=0.9 td=43.5n rise=1 targ v(q2) val=0.9 td=43.5n fall=1
meas tran tcqr_q3_8 trig v(clk) val=0.9 td=43.5n rise=1 targ v(q3) val=0.9 td=43.5n rise=1
meas tran tcqf_q5_8 trig v(clk) val=0.9 td=43.5n rise=1 targ v(q5) val=0.9 td=43.5n fall=1
meas tran tcqr_q6_8 trig v(clk) val=0.9 td=43.5n rise=1 targ v(q6) val=0.9 td=43.5n rise=1
meas tran tcqf_q7_8 trig v(clk) val=0.9 td=43.5n rise=1 targ v(q7) val=0.9 td=43.5n fall=1
meas tran tcqdf_dout_8 trig v(clk) val=0.9 td=43.5n rise=1 targ v(dout) val=0.9 td=43.5n fall=1
meas tran tcqf_q0_9 trig v(clk) val=0.9 td=48.5n rise=1 targ v(q0) val=0.9 td=48.5n fall=1
meas tran tcqr_q2_9 trig v(clk) val=0.9 td=48.5n rise=1 targ v(q2) val=0.9 td=48.5n rise=1
meas tran tcqf_q3_9 trig v(clk) val=0.9 td=48.5n rise=1 targ v(q3) val=0.9 td=48.5n fall=1
meas tran tcqr_q4_9 trig v(clk) val=0.9 td=48.5n rise=1 targ v(q4) val=0.9 td=48.5n rise=1
meas tran tcqf_q6_9 trig v(clk) val=0.9 td=48.5n rise=1 targ v(q6) val=0.9 td=48.5n fall=1
meas tran tcqr_q7_9 trig v(clk) val=0.9 td=48.5n rise=1 targ v(q7) val=0.9 td=48.5n rise=1
meas tran tcqdr_dout_9 trig v(clk) val=0.9 td=48.5n rise=1 targ v(dout) val=0.9 td=48.5n rise=1
meas tran tcqf_q1_10 trig v(clk) val=0.9 td=53.5n rise=1 targ v(q1) val=0.9 td=53.5n fall=1
meas tran tcqr_q3_10 trig v(clk) val=0.9 td=53.5n rise=1 targ v(q3) val=0.9 td=53.5n rise=1
meas tran tcqf_q4_10 trig v(clk) val=0.9 td=53.5n rise=1 targ v(q4) val=0.9 td=53.5n fall=1
meas tran tcqr_q5_10 trig v(clk) val=0.9 td=53.5n rise=1 targ v(q5) val=0.9 td=53.5n rise=1
meas tran tcqf_q7_10 trig v(clk) val=0.9 td=53.5n rise=1 targ v(q7) val=0.9 td=53.5n fall=1
meas tran tcqdf_dout_10 trig v(clk) val=0.9 td=53.5n rise=1 targ v(dout) val=0.9 td=53.5n fall=1
meas tran tcqf_q2_11 trig v(clk) val=0.9 td=58.5n rise=1 targ v(q2) val=0.9 td=58.5n fall=1
meas tran tcqr_q4_11 trig v(clk) val=0.9 td=58.5n rise=1 targ v(q4) val=0.9 td=58.5n rise=1
meas tran tcqf_q5_11 trig v(clk) val=0.9 td=58.5n rise=1 targ v(q5) val=0.9 td=58.5n fall=1
meas tran tcqr_q6_11 trig v(clk) val=0.9 td=58.5n rise=1 targ v(q6) val=0.9 td=58.5n rise=1
meas tran tcqf_q3_12 trig v(clk) val=0.9 td=63.5n rise=1 targ v(q3) val=0.9 td=63.5n fall=1
meas tran tcqr_q5_12 trig v(clk) val=0.9 td=63.5n rise=1 targ v(q5) val=0.9 td=63.5n rise=1
meas tran tcqf_q6_12 trig v(clk) val=0.9 td=63.5n rise=1 targ v(q6) val=0.9 td=63.5n fall=1
meas tran tcqr_q7_12 trig v(clk) val=0.9 td=63.5n rise=1 targ v(q7) val=0.9 td=63.5n rise=1
meas tran tcqdr_dout_12 trig v(clk) val=0.9 td=63.5n rise=1 targ v(dout) val=0.9 td=63.5n rise=1
meas tran tcqf_q4_13 trig v(clk) val=0.9 td=68.5n rise=1 targ v(q4) val=0.9 td=68.5n fall=1
meas tran tcqr_q6_13 trig v(clk) val=0.9 td=68.5n rise=1 targ v(q6) val=0.9 td=68.5n rise=1
meas tran tcqf_q7_13 trig v(clk) val=0.9 td=68.5n rise=1 targ v(q7) val=0.9 td=68.5n fall=1
meas tran tcqdf_dout_13 trig v(clk) val=0.9 td=68.5n rise=1 targ v(dout) val=0.9 td=68.5n fall=1
meas tran tcqf_q5_14 trig v(clk) val=0.9 td=73.5n rise=1 targ v(q5) val=0.9 td=73.5n fall=1
meas tran tcqr_q7_14 trig v(clk) val=0.9 td=73.5n rise=1 targ v(q7) val=0.9 td=73.5n rise=1
meas tran tcqdr_dout_14 trig v(clk) val=0.9 td=73.5n rise=1 targ v(dout) val=0.9 td=73.5n rise=1
meas tran tcqf_q6_15 trig v(clk) val=0.9 td=78.5n rise=1 targ v(q6) val=0.9 td=78.5n fall=1
.endc
.end
