* bias_dc: constant_gm_bias output currents, corner {{corner}}, {{temp}} C, supplies {{vdds|join('/')}} V.
* iout0 sources into an ideal 0.6 V source; iout1 into a diode-connected nfet W={{wl}} L={{ll}}
* (as a CAB's ibn pin). Reports MEAS i0_<k>, i1_<k> (A) and node voltages for supply index k.
{{lib}}
.temp {{temp}}
.include {{netlist.constant_gm_bias}}
VDD vdd 0 {{vdd}}
X1 vdd 0 vbp1 vbp2 vbn1 vbn2 o0 o1 constant_gm_bias
Vo0 o0 0 0.6
Vs1 o1 d1 0
XL d1 d1 0 0 sky130_fd_pr__nfet_01v8 W={{wl}} L={{ll}} nf=1
.control
{% for v in vdds %}
alter VDD dc={{v}}
op
echo "MEAS i0_{{loop.index0}} $&i(Vo0)"
echo "MEAS i1_{{loop.index0}} $&i(Vs1)"
echo "MEAS vbp1_{{loop.index0}} $&v(vbp1)"
echo "MEAS vbp2_{{loop.index0}} $&v(vbp2)"
echo "MEAS vbn1_{{loop.index0}} $&v(vbn1)"
echo "MEAS vbn2_{{loop.index0}} $&v(vbn2)"
echo "MEAS idd_{{loop.index0}} $&i(VDD)"
{% endfor %}
.endc
.end
