* bias_dc: constant_gm_bias output currents, corner ss, 125.0 C, supplies 1.62/1.8/1.98 V.
* iout0 sources into an ideal 0.6 V source; iout1 into a diode-connected nfet W=4.0 L=1.0
* (as a CAB's ibn pin). Reports MEAS i0_<k>, i1_<k> (A) and node voltages for supply index k.
.lib <PDK_ROOT>/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125.0
.include <ROOT>/build/netlist/constant_gm_bias.spice
VDD vdd 0 1.8
X1 vdd 0 vbp1 vbp2 vbn1 vbn2 o0 o1 constant_gm_bias
Vo0 o0 0 0.6
Vs1 o1 d1 0
XL d1 d1 0 0 sky130_fd_pr__nfet_01v8 W=4.0 L=1.0 nf=1
.control

alter VDD dc=1.62
op
echo "MEAS i0_0 $&i(Vo0)"
echo "MEAS i1_0 $&i(Vs1)"
echo "MEAS vbp1_0 $&v(vbp1)"
echo "MEAS vbp2_0 $&v(vbp2)"
echo "MEAS vbn1_0 $&v(vbn1)"
echo "MEAS vbn2_0 $&v(vbn2)"
echo "MEAS idd_0 $&i(VDD)"

alter VDD dc=1.8
op
echo "MEAS i0_1 $&i(Vo0)"
echo "MEAS i1_1 $&i(Vs1)"
echo "MEAS vbp1_1 $&v(vbp1)"
echo "MEAS vbp2_1 $&v(vbp2)"
echo "MEAS vbn1_1 $&v(vbn1)"
echo "MEAS vbn2_1 $&v(vbn2)"
echo "MEAS idd_1 $&i(VDD)"

alter VDD dc=1.98
op
echo "MEAS i0_2 $&i(Vo0)"
echo "MEAS i1_2 $&i(Vs1)"
echo "MEAS vbp1_2 $&v(vbp1)"
echo "MEAS vbp2_2 $&v(vbp2)"
echo "MEAS vbn1_2 $&v(vbn1)"
echo "MEAS vbn2_2 $&v(vbn2)"
echo "MEAS idd_2 $&i(VDD)"

.endc
.end
