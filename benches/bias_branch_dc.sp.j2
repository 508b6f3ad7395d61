* bias_branch_dc: one bias-tree branch (the netlist under test) on vbp1/vbp2 of the constant_gm_bias,
* corner {{corner}}, {{temp}} C, supplies {{vdds|join('/')}} V. The branch sources into a diode-connected
* nfet W={{wl}} L={{ll}} (a CAB's ibn pin). Reports MEAS ib_<k> (A), vib_<k> (V) for supply index k.
{{lib}}
.temp {{temp}}
.include {{netlist.constant_gm_bias}}
.include {{netlist.bias_branch}}
VDD vdd 0 {{vdd}}
X1 vdd 0 vbp1 vbp2 vbn1 vbn2 vdd vdd constant_gm_bias
XB vdd 0 vbp1 vbp2 o1 bias_branch
Vs1 o1 d1 0
XL d1 d1 0 0 sky130_fd_pr__nfet_01v8 W={{wl}} L={{ll}} nf=1
.control
{% for v in vdds %}
alter VDD dc={{v}}
op
echo "MEAS ib_{{loop.index0}} $&i(Vs1)"
echo "MEAS vib_{{loop.index0}} $&v(o1)"
{% endfor %}
.endc
.end
