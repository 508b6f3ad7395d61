v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C0_0 model=cap_mim_m3_1 W=12.3 L=12.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=x0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1_0 model=cap_mim_m3_1 W=12.3 L=12.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=a}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=x1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1_1 model=cap_mim_m3_1 W=12.3 L=12.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=x1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C2_0 model=cap_mim_m3_1 W=12.3 L=12.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 900 30 0 0 {name=l8 sig_type=std_logic lab=x2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C2_1 model=cap_mim_m3_1 W=12.3 L=12.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 1200 30 0 0 {name=l10 sig_type=std_logic lab=x2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C2_2 model=cap_mim_m3_1 W=12.3 L=12.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 sig_type=std_logic lab=a}
C {lab_pin.sym} 1500 30 0 0 {name=l12 sig_type=std_logic lab=x2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C2_3 model=cap_mim_m3_1 W=12.3 L=12.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l13 sig_type=std_logic lab=a}
C {lab_pin.sym} 1800 30 0 0 {name=l14 sig_type=std_logic lab=x2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C3_0 model=cap_mim_m3_1 W=12.3 L=12.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l15 sig_type=std_logic lab=a}
C {lab_pin.sym} 2100 30 0 0 {name=l16 sig_type=std_logic lab=x3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=C3_1 model=cap_mim_m3_1 W=12.3 L=12.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l17 sig_type=std_logic lab=a}
C {lab_pin.sym} 0 290 0 0 {name=l18 sig_type=std_logic lab=x3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 260 0 0 {name=C3_2 model=cap_mim_m3_1 W=12.3 L=12.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 230 0 0 {name=l19 sig_type=std_logic lab=a}
C {lab_pin.sym} 300 290 0 0 {name=l20 sig_type=std_logic lab=x3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 260 0 0 {name=C3_3 model=cap_mim_m3_1 W=12.3 L=12.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 230 0 0 {name=l21 sig_type=std_logic lab=a}
C {lab_pin.sym} 600 290 0 0 {name=l22 sig_type=std_logic lab=x3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 260 0 0 {name=C3_4 model=cap_mim_m3_1 W=12.3 L=12.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 230 0 0 {name=l23 sig_type=std_logic lab=a}
C {lab_pin.sym} 900 290 0 0 {name=l24 sig_type=std_logic lab=x3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 260 0 0 {name=C3_5 model=cap_mim_m3_1 W=12.3 L=12.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 230 0 0 {name=l25 sig_type=std_logic lab=a}
C {lab_pin.sym} 1200 290 0 0 {name=l26 sig_type=std_logic lab=x3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 260 0 0 {name=C3_6 model=cap_mim_m3_1 W=12.3 L=12.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 230 0 0 {name=l27 sig_type=std_logic lab=a}
C {lab_pin.sym} 1500 290 0 0 {name=l28 sig_type=std_logic lab=x3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 260 0 0 {name=C3_7 model=cap_mim_m3_1 W=12.3 L=12.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 230 0 0 {name=l29 sig_type=std_logic lab=a}
C {lab_pin.sym} 1800 290 0 0 {name=l30 sig_type=std_logic lab=x3}
C {transmission_gate_n4p12.sym} 2100 260 0 0 {name=XS0}
C {lab_pin.sym} 2000 180 0 0 {name=l31 sig_type=std_logic lab=x0}
C {lab_pin.sym} 2000 200 0 0 {name=l32 sig_type=std_logic lab=b}
C {lab_pin.sym} 2000 220 0 0 {name=l33 sig_type=std_logic lab=b0}
C {lab_pin.sym} 2000 240 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 260 0 0 {name=l35 sig_type=std_logic lab=vss}
C {transmission_gate_n8p24.sym} 0 520 0 0 {name=XS1}
C {lab_pin.sym} -100 440 0 0 {name=l36 sig_type=std_logic lab=x1}
C {lab_pin.sym} -100 460 0 0 {name=l37 sig_type=std_logic lab=b}
C {lab_pin.sym} -100 480 0 0 {name=l38 sig_type=std_logic lab=b1}
C {lab_pin.sym} -100 500 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 520 0 0 {name=l40 sig_type=std_logic lab=vss}
C {transmission_gate_n16p48.sym} 300 520 0 0 {name=XS2}
C {lab_pin.sym} 200 440 0 0 {name=l41 sig_type=std_logic lab=x2}
C {lab_pin.sym} 200 460 0 0 {name=l42 sig_type=std_logic lab=b}
C {lab_pin.sym} 200 480 0 0 {name=l43 sig_type=std_logic lab=b2}
C {lab_pin.sym} 200 500 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 520 0 0 {name=l45 sig_type=std_logic lab=vss}
C {transmission_gate_n32p96.sym} 600 520 0 0 {name=XS3}
C {lab_pin.sym} 500 440 0 0 {name=l46 sig_type=std_logic lab=x3}
C {lab_pin.sym} 500 460 0 0 {name=l47 sig_type=std_logic lab=b}
C {lab_pin.sym} 500 480 0 0 {name=l48 sig_type=std_logic lab=b3}
C {lab_pin.sym} 500 500 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 520 0 0 {name=l50 sig_type=std_logic lab=vss}
C {iopin.sym} 0 1040 0 0 {name=p1 lab=a}
C {iopin.sym} 120 1040 0 0 {name=p2 lab=b}
C {ipin.sym} 240 1040 0 0 {name=p3 lab=b0}
C {ipin.sym} 360 1040 0 0 {name=p4 lab=b1}
C {ipin.sym} 480 1040 0 0 {name=p5 lab=b2}
C {ipin.sym} 600 1040 0 0 {name=p6 lab=b3}
C {iopin.sym} 720 1040 0 0 {name=p7 lab=vdd}
C {iopin.sym} 840 1040 0 0 {name=p8 lab=vss}
