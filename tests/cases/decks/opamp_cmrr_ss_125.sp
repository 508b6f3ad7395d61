* opamp_cmrr: DC CMRR of the op-amp with mismatch from fixed-seed Monte Carlo.
* Corner ss_mm (a *_mm corner: every device gets its kit mismatch, MC_MM_SWITCH=1),
* 10 runs, seeds 4242, 4242+1, ... (setseed + reset per run).
* Open loop for AC, closed for DC: outp -> 1 GOhm -> inn, outn -> 1 GOhm -> inp holds the bias
* (outputs near vcm = 0.9 V whatever the offset), inputs are driven through 1 GF from the
* stimulus; at 10 Hz the 1 GF caps are shorts, so the 1 GOhm feedback carries no AC
* (feedback pole at 1.6e-10 Hz). (Huge-L feedback made the MC op points fail to converge.)
* 2e-12 F per output, 2.9 uA into ibn (the CAB bias-tree branch).
*   run A (DM): vip = +0.5, vin = -0.5:  Adm = (voutp - voutn)/1
*   run B (CM): vip = vin = 1:          Acm = (voutp - voutn)/1 (CM-to-differential), Acc = voc/vic
*   CMRR = |Adm|/|Acm|, reported per run (cmrr_run<k>_db); ibtessa/cells/opamp.py takes the worst.
.lib <PDK_ROOT>/sky130A/libs.tech/combined/sky130.lib.spice ss_mm
.include <ROOT>/build/netlist/opamp.spice
.temp 125.0
VDD vdd 0 1.8
VCM vcm 0 0.9
IB vdd ibn dc 2.9u
XOA vdd 0 inp inn vcm ibn outp outn opamp
RFP outp inn 1G
RFN outn inp 1G
CIP inp sp 1G
CIN inn sn 1G
VSP sp 0 dc 0 ac 0.5
VSN sn 0 dc 0 ac 0.5 180
CLP outp 0 2e-12
CLN outn 0 2e-12
.control
let run = 0
let seed = 4242
setseed $&seed
reset
dowhile run < 10
  op
  ac lin 1 10 10
  let a_dm = mag(v(outp) - v(outn))
  set adm_s = "$&a_dm"
  alter @VSN[acphase]=0
  ac lin 1 10 10
  let a_cm = 2*mag(v(outp) - v(outn))
  let a_cc = mag(v(outp) + v(outn))
  let cmrr_v = 20*log10($adm_s/a_cm)
  let adm_db = 20*log10($adm_s)
  let acc_db = 20*log10(a_cc)
  echo "MEAS cmrr_run{$&run}_db $&cmrr_v"
  echo "MEAS adm_run{$&run}_db $&adm_db"
  echo "MEAS acc_run{$&run}_db $&acc_db"
  let seed = 4242 + run + 1
  setseed $&seed
  reset
  let run = run + 1
end
.endc
.end
