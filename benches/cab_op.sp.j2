* cab_op: operating point of the CAB as tiled (current budget and headroom bench).
* Two transconductors (GmA, GmB, own KM bits, own trim, own enable), the op-amp in its reset
* configuration (each output tied to its virtual-ground input, as the CAB's rst switches do) and the
* CAB's three bias-tree branches (PMOS cascode sources on vbp1/vbp2, W={{wtree}} L=2 nf={{nftree}}), all on the CAB
* supply vdd. The constant-gm bias core (once per array) runs from its own supply vddb.
* Inputs of both transconductors at vcm = 0.9 V. Conditions: {{corner}}, {{temp}} C, {{vdd}} V.
* Reports: idd_ua (CAB supply: GmA + GmB + op-amp + branches), ia_ua/ib_ua/io_ua/ibr_ua (split), and
* per probed device hr_<label> = |Vds| - |Vdsat| (V), id_<label> (A).
{{lib}}
.include {{netlist.constant_gm_bias}}
.include {{netlist.transconductor}}
.include {{netlist.opamp}}
.temp {{temp}}
.options gmin=1e-12 abstol=1e-13 reltol=1e-4 itl1=500
.nodeset v(xp)=0.9 v(xn)=0.9 v(outp)=0.9 v(outn)=0.9 v(xga.vx)=1.6 v(xgb.vx)=1.6 v(xga.s1)=0.27 v(xga.s2)=0.27 v(xgb.s1)=0.27 v(xgb.s2)=0.27 v(xoa.tail)=0.25 v(xoa.o1n)=1.1 v(xoa.o1p)=1.1
Vddb vddb 0 {{vdd}}
VDD vdd 0 {{vdd}}
VSA vdd vdda 0
VSB vdd vddg 0
VSO vdd vddo 0
VST vdd vddt 0
Vcm vcm 0 0.9
XBIAS vddb 0 vbp1 vbp2 vbn1 vbn2 vddb vddb constant_gm_bias
{% for k in ("a", "b", "o") %}
XMS{{k}} x{{k}} vbp1 vddt vddt sky130_fd_pr__pfet_01v8 L=2 W={{wtree}} nf={{nftree}} m=1
XMC{{k}} ibn_{{k}} vbp2 x{{k}} vddt sky130_fd_pr__pfet_01v8 L=2 W={{wtree}} nf={{nftree}} m=1
{%- endfor %}
VCTA vctrl_a 0 {{vctrl_a}}
VCTB vctrl_b 0 {{vctrl_b}}
VENA en_a 0 {{ vdd if en_a else 0 }}
VENB en_b 0 {{ vdd if en_b else 0 }}
{% for b in km_a %}VKA{{loop.index0}} ka{{loop.index0}} 0 {{ vdd if b else 0 }}
{% endfor %}{% for b in km_b %}VKB{{loop.index0}} kb{{loop.index0}} 0 {{ vdd if b else 0 }}
{% endfor %}
XGA vdda 0 vcm vcm xp xn vctrl_a ibn_a vcm en_a {% for b in km_a %}ka{{loop.index0}} {% endfor %}transconductor
XGB vddg 0 vcm vcm xp xn vctrl_b ibn_b vcm en_b {% for b in km_b %}kb{{loop.index0}} {% endfor %}transconductor
XOA vddo 0 xp xn vcm ibn_o outp outn opamp
VRP outp xn 0
VRN outn xp 0
.control
op
let idd = -1e6*i(vdd)
let ia = 1e6*i(vsa)
let ib = 1e6*i(vsb)
let io = 1e6*i(vso)
let it = 1e6*i(vst)
echo "MEAS idd_ua $&idd"
echo "MEAS ia_ua $&ia"
echo "MEAS ib_ua $&ib"
echo "MEAS io_ua $&io"
echo "MEAS ibr_ua $&it"
echo "MEAS vx_v $&v(xga.vx)"
echo "MEAS vxp_v $&v(xp)"
echo "MEAS vs_v $&v(xga.s1)"
echo "MEAS vgb_v $&v(xga.gb1)"
echo "MEAS vxn_v $&v(xn)"
{%- for lbl, path, kind in probes %}
let hr = abs(@m.{{path}}.msky130_fd_pr__{{kind}}_01v8[vds]) - abs(@m.{{path}}.msky130_fd_pr__{{kind}}_01v8[vdsat])
let idv = abs(@m.{{path}}.msky130_fd_pr__{{kind}}_01v8[id])
echo "MEAS hr_{{lbl}} $&hr"
echo "MEAS id_{{lbl}} $&idv"
let vov = abs(@m.{{path}}.msky130_fd_pr__{{kind}}_01v8[vgs]) - abs(@m.{{path}}.msky130_fd_pr__{{kind}}_01v8[vth])
let vdsat = abs(@m.{{path}}.msky130_fd_pr__{{kind}}_01v8[vdsat])
echo "MEAS vov_{{lbl}} $&vov"
echo "MEAS vdsat_{{lbl}} $&vdsat"
{%- endfor %}
quit
.endc
.end
