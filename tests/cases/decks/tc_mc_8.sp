* transconductor_mc: mismatch Monte Carlo of Gm and input offset
* Conditions: corner tt_mm (use tt_mm), 27.0 C, vdd 1.8 V, ibn from the constant-gm bias cell; 8 runs,
* seeds 4242, 4242+1, ... (setseed + reset per run, recipe s2). Outputs held at 0.9 V.
* For every run and every (vctrl, bits) pair: Vid stepped -10, 0, +10 mV around Vcm 0.9 V;
*   gm  = (Iout(+10 mV) - Iout(-10 mV)) / 20 mV,  vos = -Iout(0) / gm  (input-referred offset),
* with Iout = i_out(outp) - i_out(outn). Printed as MEAS gm_<k>_<run>, vos_<k>_<run>.

.lib <PDK_ROOT>/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include <ROOT>/build/netlist/transconductor.spice
.temp 27.0
.options gmin=1e-15 abstol=1e-13 reltol=1e-4
Vdd vdd 0 1.8
* ibn from the CAB's constant-gm bias through a bias-tree branch (-> ibn), on its own supply vddb
.include <ROOT>/build/netlist/constant_gm_bias.spice
Vddb vddb 0 1.8
XBIAS vddb 0 bias_bp1 bias_bp2 bias_bn1 bias_bn2 vddb vddb constant_gm_bias
XBRS1 bias_x1 bias_bp1 vddb vddb sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 m=1
XBRC1 ibn bias_bp2 bias_x1 vddb sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 m=1
Vcm cm 0 0.9
Vid vid 0 0
Einp inp cm vid 0 0.5
Einn inn cm vid 0 -0.5
Vctrl vctrl 0 0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vop outp 0 0.9
Von outn 0 0.9
X1 vdd 0 inp inn outp outn vctrl ibn cm vdd b0 b1 b2 transconductor
.control
set noaskquit
let run = 0
setseed 4242
reset
dowhile run < 8
  alter vctrl dc=1.8
  alter vb0 dc=1.8
  alter vb1 dc=1.8
  alter vb2 dc=1.8
  dc vid -0.01 0.01 0.01
  let io = i(vop) - i(von)
  let gmv = (io[2] - io[0]) / 0.02
  let vosv = -io[1] / gmv
  echo "MEAS gm_0_$&run $&gmv"
  echo "MEAS vos_0_$&run $&vosv"
  alter vctrl dc=0.0
  alter vb0 dc=0
  alter vb1 dc=0
  alter vb2 dc=0
  dc vid -0.01 0.01 0.01
  let io = i(vop) - i(von)
  let gmv = (io[2] - io[0]) / 0.02
  let vosv = -io[1] / gmv
  echo "MEAS gm_1_$&run $&gmv"
  echo "MEAS vos_1_$&run $&vosv"
  let run = run + 1
  let sd = 4242 + run
  setseed $&sd
  reset
end
quit
.endc
.end
