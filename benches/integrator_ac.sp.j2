* integrator_ac: Gm-C-opamp integrator of one CAB, all transistor level: constant-gm bias (bias-tree
* branches -> transconductor ibn and op-amp ibn), transconductor (KM bits {{km_bits}}, vctrl = {{vctrl}} V),
* op-amp, and two {{cap_cell}} feedback arrays (bits {{cap_bits}}: a to the op-amp output, b to its
* input, the virtual ground). Input: differential AC 1 V (+-0.5) around 0.9 V.
* Bench-only: 1 GOhm DC paths across each feedback capacitor fix the open-loop DC point (pole < 50 Hz).
* Reports fu_hz (|vod/vid| = 1, f in Hz), ph_fu_deg (phase of vod/vid there; ideal +-90 deg),
* idd_ua (total supply current of the CAB, bias core included) at {{vdd}} V.
* Writes integrator.txt: frequency, |vod/vid| dB, phase deg (for ibtessa/plots.py).
{{lib}}
.include {{netlist.constant_gm_bias}}
.include {{netlist.transconductor}}
.include {{netlist.opamp}}
.include {{netlist.cap_array}}
.temp {{temp}}
VDD vdd 0 {{vdd}}
VCM vcm 0 0.9
VIP inp 0 dc 0.9 ac 0.5
VIN inn 0 dc 0.9 ac 0.5 180
VCT vctrl 0 {{vctrl}}
{% for b in km_bits %}VKM{{loop.index0}} km{{loop.index0}} 0 {{ vdd if b else 0 }}
{% endfor %}{% for b in cap_bits %}VCB{{loop.index0}} cb{{loop.index0}} 0 {{ vdd if b else 0 }}
{% endfor %}
XBIAS vdd 0 vbp1 vbp2 vbn1 vbn2 vdd vdd constant_gm_bias
* bias-tree branches as tiled (PMOS cascode W=2 L=2 nf=2 on vbp1/vbp2, ~2.9 uA): transconductor, op-amp
XBRS1 brx1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 m=1
XBRC1 ibgm vbp2 brx1 vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 m=1
XBRS2 brx2 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 m=1
XBRC2 ibop vbp2 brx2 vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 m=1
XGM vdd 0 inp inn gp gn vctrl ibgm vcm vdd {% for b in km_bits %}km{{loop.index0}} {% endfor %}{{ gm_cell|default("transconductor") }}
XOA vdd 0 gp gn vcm ibop outp outn opamp
XCP outp gn {% for b in cap_bits %}cb{{loop.index0}} {% endfor %}vdd 0 {{cap_cell}}
XCN outn gp {% for b in cap_bits %}cb{{loop.index0}} {% endfor %}vdd 0 {{cap_cell}}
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
