* opamp_cmfb_loopgain: loop gain of the op-amp's common-mode feedback loop.
* The op-amp runs as in opamp_loopgain (unity-gain differential feedback outp->inn, outn->inp,
* 2e-12 F per output, vcm = 0.9 V, 2.9 uA into ibn (the CAB bias-tree branch)). The CMFB loop is broken at vcmfb:
* the netlist variant opamp_cmprobe (made by ibtessa/cells/opamp.py from the cell netlist by
* renaming the gate net of the output-stage loads M7/M8 to vcmfbx and bringing vcmfb/vcmfbx out)
* lets a Middlebrook double-injection probe sit between the CMFB output (y = vcmfb, M17/M18)
* and the load gates (x = vcmfbx):
*   run 1: Vz = 1 in series: Tv = -v(y)/v(x);  run 2: Iz = 1 into x: Ti = iy/ix
*   T = (Tv*Ti - 1)/(Tv + Ti + 2)
* Reports cmfb_dc_gain_db (|T| at 1 Hz), cmfb_fu_hz, cmfb_pm_deg = 180 + phase(T) at fu,
* cmfb_gm_db (|T| where phase(T) = -180, if it gets there), cmfb_hf_max_db (max |T| above 3 fu).
.lib <PDK_ROOT>/sky130A/libs.tech/combined/sky130.lib.spice tt
.include <ROOT>/build/netlist/opamp_cmprobe.spice
.temp 27.0
VDD vdd 0 1.8
VCM vcm 0 0.9
IB vdd ibn dc 2.9u
XOA vdd 0 outn outp vcm ibn outp outn vcmfb vcmfbx opamp_cmprobe
Vz vcmfbx vcmfb dc 0 ac 1
Iz 0 vcmfbx dc 0 ac 0
CLP outp 0 2e-12
CLN outn 0 2e-12
.control
op
let vocm = 0.5*(v(outp)+v(outn))
echo "MEAS vocm_v $&vocm"
ac dec 40 1 10G
alter @Vz[acmag]=0
alter @Iz[acmag]=1
ac dec 40 1 10G
let tv = -ac1.v(vcmfb) / ac1.v(vcmfbx)
let iy = ac2.i(Vz)
let ti = iy / (1 - iy)
let t = (tv*ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac cmfb_dc_gain_db find tdb at=1
meas ac cmfb_fu_hz when tdb=0
meas ac ph_fu find tph at=cmfb_fu_hz
let pm = 180 + ph_fu
meas ac f180_hz when tph=-180
meas ac cmfb_gm_db find tdb at=f180_hz
let fhi = 3*cmfb_fu_hz
meas ac cmfb_hf_max_db max tdb from=fhi to=10G
echo "MEAS cmfb_pm_deg $&pm"
set wr_singlescale
set wr_vecnames
wrdata cmfb_loopgain.txt tdb tph
.endc
.end
