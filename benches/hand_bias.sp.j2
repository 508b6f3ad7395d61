* hand_bias: kit values the constant-gm bias hand analysis needs (ibtessa.hand), corner {{corner}},
* temperatures {{temps}}:
*   r_<t>       resistance of one res_high_po of R_B's drawn geometry W={{w}} L={{l}} um at {{v}} V
*               across it (its operating drop);
*   cggn_<t>, cggp_<t>  gate capacitance per gate area (F/um^2) of an nfet and a pfet of the core's
*               size (W={{wf}} L={{lf}} nf={{nff}}), diode-connected at {{ibias}} A (saturation).
{{lib}}
Vr r1 0 {{v}}
XR1 r1 0 0 sky130_fd_pr__res_high_po W={{w}} L={{l}}
In vdd dn {{ibias}}
Vdd vdd 0 1.8
XN1 dn dn 0 0 sky130_fd_pr__nfet_01v8 W={{wf}} L={{lf}} nf={{nff}}
Ip dp 0 {{ibias}}
XP1 dp dp vdd vdd sky130_fd_pr__pfet_01v8 W={{wf}} L={{lf}} nf={{nff}}
.control
{% for t in temps %}
option temp={{t}}
op
let rres = {{v}} / -i(Vr)
let cggn = @m.xn1.msky130_fd_pr__nfet_01v8[cgg] / ({{wf}} * {{lf}})
let cggp = @m.xp1.msky130_fd_pr__pfet_01v8[cgg] / ({{wf}} * {{lf}})
echo "MEAS r_{{tag(t)}} $&rres"
echo "MEAS cggn_{{tag(t)}} $&cggn"
echo "MEAS cggp_{{tag(t)}} $&cggp"
{% endfor %}
quit
.endc
.end
