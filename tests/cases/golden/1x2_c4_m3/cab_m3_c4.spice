* cab_m3_c4: configurable analog block (see ibtessa/compiler/array.py docstring), generated
.subckt cab_m3_c4 vdd vss vcm vctrl ibn_a ibn_b ibn_c ibn_o ina_p ina_n inb_p inb_n out_p out_n oext_p oext_n kma0 kma1 kma2 kmb0 kmb1 kmb2 kmc0 kmc1 kmc2 capp0 capp1 capp2 capp3 capn0 capn1 capn2 capn3 sw_in sw_fb sw_out sw_b sw_bx rst
XGA vdd vss ga_p ga_n xp xn vctrl ibn_a vcm sw_in kma0 kma1 kma2 transconductor
XGB vdd vss gb_p gb_n xp xn vctrl ibn_b vcm b_on kmb0 kmb1 kmb2 transconductor
XGC vdd vss gc_p gc_n xp xn vctrl ibn_c vcm sw_fb kmc0 kmc1 kmc2 transconductor
XOA vdd vss xp xn vcm ibn_o out_p out_n opamp
XCP out_p xn capp0 capp1 capp2 capp3 vdd vss cap_array
XCN out_n xp capn0 capn1 capn2 capn3 vdd vss cap_array
XSINP ina_p ga_p sw_in vdd vss transmission_gate_n28p60
XSINN ina_n ga_n sw_in vdd vss transmission_gate_n28p60
XTAP ga_p vcm sw_in_b vdd vss transmission_gate_n28p60
XTAN ga_n vcm sw_in_b vdd vss transmission_gate_n28p60
XSBP inb_p gb_p sw_b vdd vss transmission_gate_n28p60
XSBN inb_n gb_n sw_b vdd vss transmission_gate_n28p60
XSBXP inb_p gb_n sw_bx vdd vss transmission_gate_n28p60
XSBXN inb_n gb_p sw_bx vdd vss transmission_gate_n28p60
XTBP gb_p vcm b_off vdd vss transmission_gate_n28p60
XTBN gb_n vcm b_off vdd vss transmission_gate_n28p60
XSFBP out_n gc_p sw_fb vdd vss transmission_gate_n28p60
XSFBN out_p gc_n sw_fb vdd vss transmission_gate_n28p60
XTCP gc_p vcm sw_fb_b vdd vss transmission_gate_n28p60
XTCN gc_n vcm sw_fb_b vdd vss transmission_gate_n28p60
XSOP out_p oext_p sw_out vdd vss transmission_gate_n28p60
XSON out_n oext_n sw_out vdd vss transmission_gate_n28p60
XRSTP out_p xn rst vdd vss transmission_gate_n28p60
XRSTN out_n xp rst vdd vss transmission_gate_n28p60
XIsw_inN sw_in_b sw_in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XIsw_inP sw_in_b sw_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=1
XIsw_fbN sw_fb_b sw_fb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XIsw_fbP sw_fb_b sw_fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=1
XIBONN b_on b_off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XIBONP b_on b_off vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=1
XNORN1 b_off sw_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XNORN2 b_off sw_bx vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XNORP1 nor_x sw_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 m=1
XNORP2 b_off sw_bx nor_x vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 m=1
.ends cab_m3_c4
