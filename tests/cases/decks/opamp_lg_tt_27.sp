* opamp_loopgain: differential loop gain of the op-amp in unity-gain differential feedback
* (outp -> inn, outn -> inp), 2e-12 F load per output, vcm = 0.9 V, 2.9 uA into ibn (the CAB bias-tree branch).
* Probe: Middlebrook double injection at both feedback wires, differential-mode injection
*   run 1 (voltage): Vzp = +1, Vzn = -1 in series;  Tv = -(vy_p - vy_n)/(vx_p - vx_n)
*   run 2 (current): Izp = +1, Izn = -1 into the x nodes; Ti = (iy_p - iy_n)/(ix_p - ix_n)
*   T = (Tv*Ti - 1)/(Tv + Ti + 2)  (exact return ratio at the break, loading included)
* Reports: dc_gain_db = |T| at 1 Hz (beta = 1: equals the differential open-loop DC gain, bias
* DC-correct because the loop stays closed), fu_hz (|T| = 1), pm_deg = 180 + phase(T) at fu,
* also the output CM (vocm) at the op point, gain margin (gm_db = |T| in dB where the phase of T
* reaches -180; absent if it never does) and hf_max_db = max |T| above 3 fu (must stay < 0 dB).
.lib <PDK_ROOT>/sky130A/libs.tech/combined/sky130.lib.spice tt
.include <ROOT>/build/netlist/opamp.spice
.temp 27.0
VDD vdd 0 1.8
VCM vcm 0 0.9
IB vdd ibn dc 2.9u
XOA vdd 0 xn xp vcm ibn outp outn opamp
* x side of each break feeds the op-amp input; y side is the op-amp output (node outp/outn)
Vzp xp outp dc 0 ac 1
Vzn xn outn dc 0 ac 1 180
Izp 0 xp dc 0 ac 0
Izn 0 xn dc 0 ac 0
CLP outp 0 2e-12
CLN outn 0 2e-12
.control
op
let vocm = 0.5*(v(outp)+v(outn))
let idd = -1e6*i(VDD)
echo "MEAS vocm_v $&vocm"
echo "MEAS idd_ua $&idd"
print v(outp) v(outn) v(xoa.o1n) v(xoa.o1p) v(xoa.tail) v(xoa.vcmfb) v(xoa.cx)
ac dec 40 1 10G
alter @Vzp[acmag]=0
alter @Vzn[acmag]=0
alter @Izp[acmag]=1
alter @Izn[acmag]=1
alter @Izn[acphase]=180
ac dec 40 1 10G
let tv = -(ac1.v(outp) - ac1.v(outn)) / (ac1.v(xp) - ac1.v(xn))
let iyp = ac2.i(Vzp)
let iyn = ac2.i(Vzn)
let ti = (iyp - iyn) / ((1 - iyp) - (-1 - iyn))
let t = (tv*ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac dc_gain_db find tdb at=1
meas ac fu_hz when tdb=0
meas ac ph_fu find tph at=fu_hz
let pm = 180 + ph_fu
meas ac f180_hz when tph=-180
meas ac gm_db find tdb at=f180_hz
let fhi = 3*fu_hz
meas ac hf_max_db max tdb from=fhi to=10G
echo "MEAS pm_deg $&pm"
set wr_singlescale
set wr_vecnames
wrdata loopgain.txt tdb tph
.endc
.end
