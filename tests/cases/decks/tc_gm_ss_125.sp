* transconductor_gm: DC transfer of the transconductor
* Conditions: corner ss, 125.0 C, vdd 1.8 V, ibn from the constant-gm bias cell (as in the CAB).
* Input: Vid = v(inp)-v(inn) swept -0.3..0.3 V (step 0.01 V) around Vcm 0.9 V.
* Outputs held at 0.9 V by ideal sources (virtual ground of the op-amp), so the CMFB loop is open
* and the differential output current is Iout = i_out(outp) - i_out(outn) (current leaving the cell).
* pairs = list of (vctrl, [b0, b1, ..]); for every pair the sweep is written to gm_<k>.txt: vid, i(outp leaving), i(outn leaving).
* Also an operating point at Vid=0 per pair: supply current (vdd: the cell alone; the bias runs from vddb), key node
* voltages, and for the standalone copy X2 its supply current idd2 and output common mode vocm2.
* The bench measures only; ibtessa/cells/transconductor.py computes Gm and the deviation.

.lib <PDK_ROOT>/sky130A/libs.tech/combined/sky130.lib.spice ss
.include <ROOT>/build/netlist/transconductor.spice
.temp 125.0
.options gmin=1e-15 abstol=1e-13 reltol=1e-4
Vdd vdd 0 1.8
* ibn from the CAB's constant-gm bias through a bias-tree branch (-> ibn; a second branch -> ibn2), on its own supply vddb
.include <ROOT>/build/netlist/constant_gm_bias.spice
Vddb vddb 0 1.8
XBIAS vddb 0 bias_bp1 bias_bp2 bias_bn1 bias_bn2 vddb vddb constant_gm_bias
XBRS1 bias_x1 bias_bp1 vddb vddb sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 m=1
XBRC1 ibn bias_bp2 bias_x1 vddb sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 m=1
XBRS2 bias_x2 bias_bp1 vddb vddb sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 m=1
XBRC2 ibn2 bias_bp2 bias_x2 vddb sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 m=1
Vcm cm 0 0.9
Vid vid 0 0
Einp inp cm vid 0 0.5
Einn inn cm vid 0 -0.5
Vctrl vctrl 0 0.0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vop outp 0 0.9
Von outn 0 0.9
X1 vdd 0 inp inn outp outn vctrl ibn cm vdd b0 b1 b2 transconductor
* standalone copy (own supply, outputs free, CMFB closed; 100 kOhm differential bench load) for the
* output common mode and the supply current in use
Vdd2 vdd2 0 1.8
Rl2 outp2 outn2 100k
X2 vdd2 0 cm cm outp2 outn2 vctrl ibn2 cm vdd2 b0 b1 b2 transconductor
.control
set wr_singlescale
set wr_vecnames
set noaskquit
alter vctrl dc=0.0
alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=0
op
echo "MEAS idd_0 $&i(vdd)"
echo "MEAS idd2_0 $&i(vdd2)"
let vocm2 = (v(outp2) + v(outn2)) / 2
echo "MEAS vocm2_0 $&vocm2"
echo "MEAS vx_0 $&v(x1.vx)"
echo "MEAS vs_0 $&v(x1.s1)"
echo "MEAS vgb_0 $&v(x1.gb1)"
echo "MEAS vd1_0 $&v(x1.d1)"
echo "MEAS vref_0 $&v(cm)"
let vb_int = v(x1.gb1) - v(x1.s1)
echo "MEAS vb_0 $&vb_int"
echo "MEAS iss_0 $&@m.x1.xmtail.msky130_fd_pr__pfet_01v8[id]"
dc vid -0.3 0.3 0.01
let iop = i(vop)
let ion = i(von)
wrdata gm_0.txt iop ion
alter vctrl dc=0.0
alter vb0 dc=1.8
alter vb1 dc=0
alter vb2 dc=0
op
echo "MEAS idd_1 $&i(vdd)"
echo "MEAS idd2_1 $&i(vdd2)"
let vocm2 = (v(outp2) + v(outn2)) / 2
echo "MEAS vocm2_1 $&vocm2"
echo "MEAS vx_1 $&v(x1.vx)"
echo "MEAS vs_1 $&v(x1.s1)"
echo "MEAS vgb_1 $&v(x1.gb1)"
echo "MEAS vd1_1 $&v(x1.d1)"
echo "MEAS vref_1 $&v(cm)"
let vb_int = v(x1.gb1) - v(x1.s1)
echo "MEAS vb_1 $&vb_int"
echo "MEAS iss_1 $&@m.x1.xmtail.msky130_fd_pr__pfet_01v8[id]"
dc vid -0.3 0.3 0.01
let iop = i(vop)
let ion = i(von)
wrdata gm_1.txt iop ion
alter vctrl dc=0.0
alter vb0 dc=0
alter vb1 dc=1.8
alter vb2 dc=0
op
echo "MEAS idd_2 $&i(vdd)"
echo "MEAS idd2_2 $&i(vdd2)"
let vocm2 = (v(outp2) + v(outn2)) / 2
echo "MEAS vocm2_2 $&vocm2"
echo "MEAS vx_2 $&v(x1.vx)"
echo "MEAS vs_2 $&v(x1.s1)"
echo "MEAS vgb_2 $&v(x1.gb1)"
echo "MEAS vd1_2 $&v(x1.d1)"
echo "MEAS vref_2 $&v(cm)"
let vb_int = v(x1.gb1) - v(x1.s1)
echo "MEAS vb_2 $&vb_int"
echo "MEAS iss_2 $&@m.x1.xmtail.msky130_fd_pr__pfet_01v8[id]"
dc vid -0.3 0.3 0.01
let iop = i(vop)
let ion = i(von)
wrdata gm_2.txt iop ion
alter vctrl dc=0.0
alter vb0 dc=1.8
alter vb1 dc=1.8
alter vb2 dc=0
op
echo "MEAS idd_3 $&i(vdd)"
echo "MEAS idd2_3 $&i(vdd2)"
let vocm2 = (v(outp2) + v(outn2)) / 2
echo "MEAS vocm2_3 $&vocm2"
echo "MEAS vx_3 $&v(x1.vx)"
echo "MEAS vs_3 $&v(x1.s1)"
echo "MEAS vgb_3 $&v(x1.gb1)"
echo "MEAS vd1_3 $&v(x1.d1)"
echo "MEAS vref_3 $&v(cm)"
let vb_int = v(x1.gb1) - v(x1.s1)
echo "MEAS vb_3 $&vb_int"
echo "MEAS iss_3 $&@m.x1.xmtail.msky130_fd_pr__pfet_01v8[id]"
dc vid -0.3 0.3 0.01
let iop = i(vop)
let ion = i(von)
wrdata gm_3.txt iop ion
alter vctrl dc=0.0
alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=1.8
op
echo "MEAS idd_4 $&i(vdd)"
echo "MEAS idd2_4 $&i(vdd2)"
let vocm2 = (v(outp2) + v(outn2)) / 2
echo "MEAS vocm2_4 $&vocm2"
echo "MEAS vx_4 $&v(x1.vx)"
echo "MEAS vs_4 $&v(x1.s1)"
echo "MEAS vgb_4 $&v(x1.gb1)"
echo "MEAS vd1_4 $&v(x1.d1)"
echo "MEAS vref_4 $&v(cm)"
let vb_int = v(x1.gb1) - v(x1.s1)
echo "MEAS vb_4 $&vb_int"
echo "MEAS iss_4 $&@m.x1.xmtail.msky130_fd_pr__pfet_01v8[id]"
dc vid -0.3 0.3 0.01
let iop = i(vop)
let ion = i(von)
wrdata gm_4.txt iop ion
alter vctrl dc=0.0
alter vb0 dc=1.8
alter vb1 dc=0
alter vb2 dc=1.8
op
echo "MEAS idd_5 $&i(vdd)"
echo "MEAS idd2_5 $&i(vdd2)"
let vocm2 = (v(outp2) + v(outn2)) / 2
echo "MEAS vocm2_5 $&vocm2"
echo "MEAS vx_5 $&v(x1.vx)"
echo "MEAS vs_5 $&v(x1.s1)"
echo "MEAS vgb_5 $&v(x1.gb1)"
echo "MEAS vd1_5 $&v(x1.d1)"
echo "MEAS vref_5 $&v(cm)"
let vb_int = v(x1.gb1) - v(x1.s1)
echo "MEAS vb_5 $&vb_int"
echo "MEAS iss_5 $&@m.x1.xmtail.msky130_fd_pr__pfet_01v8[id]"
dc vid -0.3 0.3 0.01
let iop = i(vop)
let ion = i(von)
wrdata gm_5.txt iop ion
alter vctrl dc=0.0
alter vb0 dc=0
alter vb1 dc=1.8
alter vb2 dc=1.8
op
echo "MEAS idd_6 $&i(vdd)"
echo "MEAS idd2_6 $&i(vdd2)"
let vocm2 = (v(outp2) + v(outn2)) / 2
echo "MEAS vocm2_6 $&vocm2"
echo "MEAS vx_6 $&v(x1.vx)"
echo "MEAS vs_6 $&v(x1.s1)"
echo "MEAS vgb_6 $&v(x1.gb1)"
echo "MEAS vd1_6 $&v(x1.d1)"
echo "MEAS vref_6 $&v(cm)"
let vb_int = v(x1.gb1) - v(x1.s1)
echo "MEAS vb_6 $&vb_int"
echo "MEAS iss_6 $&@m.x1.xmtail.msky130_fd_pr__pfet_01v8[id]"
dc vid -0.3 0.3 0.01
let iop = i(vop)
let ion = i(von)
wrdata gm_6.txt iop ion
alter vctrl dc=0.0
alter vb0 dc=1.8
alter vb1 dc=1.8
alter vb2 dc=1.8
op
echo "MEAS idd_7 $&i(vdd)"
echo "MEAS idd2_7 $&i(vdd2)"
let vocm2 = (v(outp2) + v(outn2)) / 2
echo "MEAS vocm2_7 $&vocm2"
echo "MEAS vx_7 $&v(x1.vx)"
echo "MEAS vs_7 $&v(x1.s1)"
echo "MEAS vgb_7 $&v(x1.gb1)"
echo "MEAS vd1_7 $&v(x1.d1)"
echo "MEAS vref_7 $&v(cm)"
let vb_int = v(x1.gb1) - v(x1.s1)
echo "MEAS vb_7 $&vb_int"
echo "MEAS iss_7 $&@m.x1.xmtail.msky130_fd_pr__pfet_01v8[id]"
dc vid -0.3 0.3 0.01
let iop = i(vop)
let ion = i(von)
wrdata gm_7.txt iop ion
alter vctrl dc=1.8
alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=0
op
echo "MEAS idd_8 $&i(vdd)"
echo "MEAS idd2_8 $&i(vdd2)"
let vocm2 = (v(outp2) + v(outn2)) / 2
echo "MEAS vocm2_8 $&vocm2"
echo "MEAS vx_8 $&v(x1.vx)"
echo "MEAS vs_8 $&v(x1.s1)"
echo "MEAS vgb_8 $&v(x1.gb1)"
echo "MEAS vd1_8 $&v(x1.d1)"
echo "MEAS vref_8 $&v(cm)"
let vb_int = v(x1.gb1) - v(x1.s1)
echo "MEAS vb_8 $&vb_int"
echo "MEAS iss_8 $&@m.x1.xmtail.msky130_fd_pr__pfet_01v8[id]"
dc vid -0.3 0.3 0.01
let iop = i(vop)
let ion = i(von)
wrdata gm_8.txt iop ion
alter vctrl dc=1.8
alter vb0 dc=1.8
alter vb1 dc=0
alter vb2 dc=0
op
echo "MEAS idd_9 $&i(vdd)"
echo "MEAS idd2_9 $&i(vdd2)"
let vocm2 = (v(outp2) + v(outn2)) / 2
echo "MEAS vocm2_9 $&vocm2"
echo "MEAS vx_9 $&v(x1.vx)"
echo "MEAS vs_9 $&v(x1.s1)"
echo "MEAS vgb_9 $&v(x1.gb1)"
echo "MEAS vd1_9 $&v(x1.d1)"
echo "MEAS vref_9 $&v(cm)"
let vb_int = v(x1.gb1) - v(x1.s1)
echo "MEAS vb_9 $&vb_int"
echo "MEAS iss_9 $&@m.x1.xmtail.msky130_fd_pr__pfet_01v8[id]"
dc vid -0.3 0.3 0.01
let iop = i(vop)
let ion = i(von)
wrdata gm_9.txt iop ion
alter vctrl dc=1.8
alter vb0 dc=0
alter vb1 dc=1.8
alter vb2 dc=0
op
echo "MEAS idd_10 $&i(vdd)"
echo "MEAS idd2_10 $&i(vdd2)"
let vocm2 = (v(outp2) + v(outn2)) / 2
echo "MEAS vocm2_10 $&vocm2"
echo "MEAS vx_10 $&v(x1.vx)"
echo "MEAS vs_10 $&v(x1.s1)"
echo "MEAS vgb_10 $&v(x1.gb1)"
echo "MEAS vd1_10 $&v(x1.d1)"
echo "MEAS vref_10 $&v(cm)"
let vb_int = v(x1.gb1) - v(x1.s1)
echo "MEAS vb_10 $&vb_int"
echo "MEAS iss_10 $&@m.x1.xmtail.msky130_fd_pr__pfet_01v8[id]"
dc vid -0.3 0.3 0.01
let iop = i(vop)
let ion = i(von)
wrdata gm_10.txt iop ion
alter vctrl dc=1.8
alter vb0 dc=1.8
alter vb1 dc=1.8
alter vb2 dc=0
op
echo "MEAS idd_11 $&i(vdd)"
echo "MEAS idd2_11 $&i(vdd2)"
let vocm2 = (v(outp2) + v(outn2)) / 2
echo "MEAS vocm2_11 $&vocm2"
echo "MEAS vx_11 $&v(x1.vx)"
echo "MEAS vs_11 $&v(x1.s1)"
echo "MEAS vgb_11 $&v(x1.gb1)"
echo "MEAS vd1_11 $&v(x1.d1)"
echo "MEAS vref_11 $&v(cm)"
let vb_int = v(x1.gb1) - v(x1.s1)
echo "MEAS vb_11 $&vb_int"
echo "MEAS iss_11 $&@m.x1.xmtail.msky130_fd_pr__pfet_01v8[id]"
dc vid -0.3 0.3 0.01
let iop = i(vop)
let ion = i(von)
wrdata gm_11.txt iop ion
alter vctrl dc=1.8
alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=1.8
op
echo "MEAS idd_12 $&i(vdd)"
echo "MEAS idd2_12 $&i(vdd2)"
let vocm2 = (v(outp2) + v(outn2)) / 2
echo "MEAS vocm2_12 $&vocm2"
echo "MEAS vx_12 $&v(x1.vx)"
echo "MEAS vs_12 $&v(x1.s1)"
echo "MEAS vgb_12 $&v(x1.gb1)"
echo "MEAS vd1_12 $&v(x1.d1)"
echo "MEAS vref_12 $&v(cm)"
let vb_int = v(x1.gb1) - v(x1.s1)
echo "MEAS vb_12 $&vb_int"
echo "MEAS iss_12 $&@m.x1.xmtail.msky130_fd_pr__pfet_01v8[id]"
dc vid -0.3 0.3 0.01
let iop = i(vop)
let ion = i(von)
wrdata gm_12.txt iop ion
alter vctrl dc=1.8
alter vb0 dc=1.8
alter vb1 dc=0
alter vb2 dc=1.8
op
echo "MEAS idd_13 $&i(vdd)"
echo "MEAS idd2_13 $&i(vdd2)"
let vocm2 = (v(outp2) + v(outn2)) / 2
echo "MEAS vocm2_13 $&vocm2"
echo "MEAS vx_13 $&v(x1.vx)"
echo "MEAS vs_13 $&v(x1.s1)"
echo "MEAS vgb_13 $&v(x1.gb1)"
echo "MEAS vd1_13 $&v(x1.d1)"
echo "MEAS vref_13 $&v(cm)"
let vb_int = v(x1.gb1) - v(x1.s1)
echo "MEAS vb_13 $&vb_int"
echo "MEAS iss_13 $&@m.x1.xmtail.msky130_fd_pr__pfet_01v8[id]"
dc vid -0.3 0.3 0.01
let iop = i(vop)
let ion = i(von)
wrdata gm_13.txt iop ion
alter vctrl dc=1.8
alter vb0 dc=0
alter vb1 dc=1.8
alter vb2 dc=1.8
op
echo "MEAS idd_14 $&i(vdd)"
echo "MEAS idd2_14 $&i(vdd2)"
let vocm2 = (v(outp2) + v(outn2)) / 2
echo "MEAS vocm2_14 $&vocm2"
echo "MEAS vx_14 $&v(x1.vx)"
echo "MEAS vs_14 $&v(x1.s1)"
echo "MEAS vgb_14 $&v(x1.gb1)"
echo "MEAS vd1_14 $&v(x1.d1)"
echo "MEAS vref_14 $&v(cm)"
let vb_int = v(x1.gb1) - v(x1.s1)
echo "MEAS vb_14 $&vb_int"
echo "MEAS iss_14 $&@m.x1.xmtail.msky130_fd_pr__pfet_01v8[id]"
dc vid -0.3 0.3 0.01
let iop = i(vop)
let ion = i(von)
wrdata gm_14.txt iop ion
alter vctrl dc=1.8
alter vb0 dc=1.8
alter vb1 dc=1.8
alter vb2 dc=1.8
op
echo "MEAS idd_15 $&i(vdd)"
echo "MEAS idd2_15 $&i(vdd2)"
let vocm2 = (v(outp2) + v(outn2)) / 2
echo "MEAS vocm2_15 $&vocm2"
echo "MEAS vx_15 $&v(x1.vx)"
echo "MEAS vs_15 $&v(x1.s1)"
echo "MEAS vgb_15 $&v(x1.gb1)"
echo "MEAS vd1_15 $&v(x1.d1)"
echo "MEAS vref_15 $&v(cm)"
let vb_int = v(x1.gb1) - v(x1.s1)
echo "MEAS vb_15 $&vb_int"
echo "MEAS iss_15 $&@m.x1.xmtail.msky130_fd_pr__pfet_01v8[id]"
dc vid -0.3 0.3 0.01
let iop = i(vop)
let ion = i(von)
wrdata gm_15.txt iop ion
alter vctrl dc=0.9
alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=0
op
echo "MEAS idd_16 $&i(vdd)"
echo "MEAS idd2_16 $&i(vdd2)"
let vocm2 = (v(outp2) + v(outn2)) / 2
echo "MEAS vocm2_16 $&vocm2"
echo "MEAS vx_16 $&v(x1.vx)"
echo "MEAS vs_16 $&v(x1.s1)"
echo "MEAS vgb_16 $&v(x1.gb1)"
echo "MEAS vd1_16 $&v(x1.d1)"
echo "MEAS vref_16 $&v(cm)"
let vb_int = v(x1.gb1) - v(x1.s1)
echo "MEAS vb_16 $&vb_int"
echo "MEAS iss_16 $&@m.x1.xmtail.msky130_fd_pr__pfet_01v8[id]"
dc vid -0.3 0.3 0.01
let iop = i(vop)
let ion = i(von)
wrdata gm_16.txt iop ion
alter vctrl dc=0.9
alter vb0 dc=1.8
alter vb1 dc=1.8
alter vb2 dc=1.8
op
echo "MEAS idd_17 $&i(vdd)"
echo "MEAS idd2_17 $&i(vdd2)"
let vocm2 = (v(outp2) + v(outn2)) / 2
echo "MEAS vocm2_17 $&vocm2"
echo "MEAS vx_17 $&v(x1.vx)"
echo "MEAS vs_17 $&v(x1.s1)"
echo "MEAS vgb_17 $&v(x1.gb1)"
echo "MEAS vd1_17 $&v(x1.d1)"
echo "MEAS vref_17 $&v(cm)"
let vb_int = v(x1.gb1) - v(x1.s1)
echo "MEAS vb_17 $&vb_int"
echo "MEAS iss_17 $&@m.x1.xmtail.msky130_fd_pr__pfet_01v8[id]"
dc vid -0.3 0.3 0.01
let iop = i(vop)
let ion = i(von)
wrdata gm_17.txt iop ion
quit
.endc
.end
