* integrator_ac: Gm-C-opamp integrator of one CAB, all transistor level: constant-gm bias (bias-tree
* branches -> transconductor ibn and op-amp ibn), transconductor (KM bits [1, 1, 1], vctrl = 1.8 V),
* op-amp, and two cap_array feedback arrays (bits [1, 0, 0, 0]: a to the op-amp output, b to its
* input, the virtual ground). Input: differential AC 1 V (+-0.5) around 0.9 V.
* Bench-only: 1 GOhm DC paths across each feedback capacitor fix the open-loop DC point (pole < 50 Hz).
* Reports fu_hz (|vod/vid| = 1, f in Hz), ph_fu_deg (phase of vod/vid there; ideal +-90 deg),
* idd_ua (total supply current of the CAB, bias core included) at 1.8 V.
* Writes integrator.txt: frequency, |vod/vid| dB, phase deg (for ibtessa/plots.py).
.lib <PDK_ROOT>/sky130A/libs.tech/combined/sky130.lib.spice ff
.include <ROOT>/build/netlist/constant_gm_bias_junc.spice
.include <ROOT>/build/netlist/transconductor_junc.spice
.include <ROOT>/build/netlist/opamp_junc.spice
.include <ROOT>/build/netlist/cap_array_junc.spice
.temp -40.0
VDD vdd 0 1.8
VCM vcm 0 0.9
VIP inp 0 dc 0.9 ac 0.5
VIN inn 0 dc 0.9 ac 0.5 180
VCT vctrl 0 1.8
VKM0 km0 0 1.8
VKM1 km1 0 1.8
VKM2 km2 0 1.8
VCB0 cb0 0 1.8
VCB1 cb1 0 0
VCB2 cb2 0 0
VCB3 cb3 0 0

XBIAS vdd 0 vbp1 vbp2 vbn1 vbn2 vdd vdd constant_gm_bias
* bias-tree branches as tiled (PMOS cascode W=2 L=2 nf=2 on vbp1/vbp2, ~2.9 uA): transconductor, op-amp
XBRS1 brx1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 m=1
XBRC1 ibgm vbp2 brx1 vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 m=1
XBRS2 brx2 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 m=1
XBRC2 ibop vbp2 brx2 vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 m=1
XGM vdd 0 inp inn gp gn vctrl ibgm vcm vdd km0 km1 km2 transconductor
XOA vdd 0 gp gn vcm ibop outp outn opamp
XCP outp gn cb0 cb1 cb2 cb3 vdd 0 cap_array
XCN outn gp cb0 cb1 cb2 cb3 vdd 0 cap_array
RDP outp gn 1G
RDN outn gp 1G
.control
op
let idd = -1e6*i(VDD)
echo "MEAS idd_ua $&idd"
let vocm = 0.5*(v(outp)+v(outn))
let vicm = 0.5*(v(gp)+v(gn))
echo "MEAS vocm_v $&vocm"
echo "MEAS vicm_v $&vicm"
ac dec 40 1k 1g
let h = v(outp) - v(outn)
let hdb = db(h)
meas ac fu_hz when hdb=0 fall=1
let ph = 180/pi*cph(h)
meas ac ph_fu_deg find ph at=$&fu_hz
set wr_singlescale
set wr_vecnames
wrdata integrator.txt hdb ph
quit
.endc
.end
