* Device parameter extraction for hand analysis (corner {{corner}}, every temperature in {{temps}}).
* nfet/pfet W={{w}} L={{l}} um: diode-connected Id(Vgs) sweep (Vt, K'), Id(Vds) at fixed Vgs (lambda),
* BSIM vth at Vsb=0 and Vsb={{vsb}} V (body effect); res_high_po W=1 L=10 (R, TC); MiM 10x10 (C density).
{{lib}}
Vdn dn 0 0.9
XN1 dn dn 0 0 sky130_fd_pr__nfet_01v8 W={{w}} L={{l}} nf=1
Vgn gn 0 0.9
Vdn2 dn2 0 0.9
XN2 dn2 gn 0 0 sky130_fd_pr__nfet_01v8 W={{w}} L={{l}} nf=1
Vbn bn 0 0
Vdn3 dn3 0 0.9
XN3 dn3 gn 0 bn sky130_fd_pr__nfet_01v8 W={{w}} L={{l}} nf=1
Vdp dp 0 -0.9
XP1 dp dp 0 0 sky130_fd_pr__pfet_01v8 W={{w}} L={{l}} nf=1
Vgp gp 0 -1.2
Vdp2 dp2 0 -0.9
XP2 dp2 gp 0 0 sky130_fd_pr__pfet_01v8 W={{w}} L={{l}} nf=1
Vbp bp 0 0
Vdp3 dp3 0 -0.9
XP3 dp3 gp 0 bp sky130_fd_pr__pfet_01v8 W={{w}} L={{l}} nf=1
Vr r1 0 1.0
XR1 r1 0 0 sky130_fd_pr__res_high_po W=1 L=10
Vc c1 0 dc 0 ac 1
XC1 c1 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
.control
set wr_singlescale
set wr_vecnames
{% for t in temps %}{% set s = tag(t) %}
  option temp={{t}}
  alter Vbn dc=0
  alter Vbp dc=0
  op
  let vtn0 = @m.xn3.msky130_fd_pr__nfet_01v8[vth]
  let vtp0 = @m.xp3.msky130_fd_pr__pfet_01v8[vth]
  let rres = 1.0 / -i(Vr)
  echo "MEAS vtn0_{{s}} $&vtn0"
  echo "MEAS vtp0_{{s}} $&vtp0"
  echo "MEAS rres_{{s}} $&rres"
  alter Vbn dc=-{{vsb}}
  alter Vbp dc={{vsb}}
  op
  let vtnb = @m.xn3.msky130_fd_pr__nfet_01v8[vth]
  let vtpb = @m.xp3.msky130_fd_pr__pfet_01v8[vth]
  echo "MEAS vtnb_{{s}} $&vtnb"
  echo "MEAS vtpb_{{s}} $&vtpb"
  alter Vbn dc=0
  alter Vbp dc=0
  dc Vdn 0 1.8 0.005
  wrdata nid_{{s}}.txt -i(Vdn)
  dc Vdp 0 -1.8 -0.005
  wrdata pid_{{s}}.txt i(Vdp)
  dc Vdn2 0.2 1.8 0.01
  wrdata nds_{{s}}.txt -i(Vdn2)
  dc Vdp2 -0.2 -1.8 -0.01
  wrdata pds_{{s}}.txt i(Vdp2)
  ac lin 1 1e6 1e6
  let cmim = abs(i(Vc)) / (2*3.14159265*1e6)
  echo "MEAS cmim_{{s}} $&cmim"
{% endfor %}
quit
.endc
.end
