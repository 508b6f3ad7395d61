* cab_integrator_ac: the CAB as tiled ({{ cab }}, the compiler's cell: three transconductors, op-amp,
* capacitor arrays, switches and routing logic{% if extracted %}; EXTRACTED from its layout{% endif %})
* configured as an integrator through its bits: input A routed to GmA (sw_in), KM_A bits
* {{ km_bits }}, capacitor code {{ cap_code }} on both arrays, vctrl = {{ vctrl }} V, GmB, GmC, reset and
* output switch off. Bias: its four bias-tree branches from one constant_gm_bias core, as tiled.
* Input: differential AC 1 V (+-0.5) on ina around 0.9 V.
* Bench-only DC servo: the output difference, low-passed (1 GOhm, 1 F: pole 0.16 nHz), is fed back
* into the input pair by ideal VCVS (gain {{ servo_gain }}), so the DC point is that of the closed loop
* while every AC frequency sees the open integrator; h = (out_p - out_n) / (ina_p - ina_n).
* Reports fu_hz (|h| = 1), ph_fu_deg (phase of h there; ideal -90 deg: Gm/(sC)), vocm_v,
* icab_ua (CAB with its branches, core apart).
{{lib}}
{% for p in includes %}.include {{ p }}
{% endfor %}{% if extracted %}* extracted netlist: nodes held only by parasitic capacitors (floating metal, dummy devices) get a
* 1 TOhm shunt to ground (a numerical aid: 1 pA per volt), or the DC point is singular
.option rshunt=1e12
{% endif %}.temp {{temp}}
VDDC vddc 0 {{vdd}}
VDDB vddb 0 {{vdd}}
VCM vcm 0 0.9
XBIAS vddb 0 vbp1 vbp2 vbn1 vbn2 vddb vddb constant_gm_bias
XTREE vddc 0 vbp1 vbp2 ibn_a ibn_b ibn_c ibn_o {{ tree }}
VCT vctrl 0 {{ vctrl }}
{% for b in bit_names %}VB_{{ b }} cfg_{{ b }} 0 {{ vdd if bits[b] else 0 }}
{% endfor %}
EDIF dif 0 out_p out_n 1
RLP dif lp 1G
CLP lp 0 1
EIP sp vcm lp 0 {{ -0.5 * servo_gain }}
EIN sn vcm lp 0 {{ 0.5 * servo_gain }}
VAP ina_p sp dc 0 ac 0.5
VAN ina_n sn dc 0 ac 0.5 180
XCAB vddc 0 vcm vctrl ibn_a ibn_b ibn_c ibn_o ina_p ina_n vcm vcm out_p out_n oext_p oext_n {% for b in bit_names %}cfg_{{ b }} {% endfor %}{{ cab }}
.control
op
let icab = -1e6*i(VDDC)
echo "MEAS icab_ua $&icab"
let vocm = 0.5*(v(out_p)+v(out_n))
echo "MEAS vocm_v $&vocm"
let vod = v(out_p)-v(out_n)
echo "MEAS vod_dc_v $&vod"
ac dec 40 1k 1g
let h = (v(out_p) - v(out_n)) / (v(ina_p) - v(ina_n))
let hdb = db(h)
meas ac fu_hz when hdb=0 fall=1
let ph = 180/pi*cph(h)
meas ac ph_fu_deg find ph at=$&fu_hz
quit
.endc
.end
