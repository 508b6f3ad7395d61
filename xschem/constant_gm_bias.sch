v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vbp1}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vbp2}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vbn1}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vbn2}
C {iopin.sym} -400 240 0 0 {name=p7 lab=iout0}
C {iopin.sym} -400 280 0 0 {name=p8 lab=iout1}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M5 W=8 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l_M5_D lab=x5}
C {lab_pin.sym} -20 0 0 0 {name=l_M5_G lab=vbp1}
C {lab_pin.sym} 20 -30 0 0 {name=l_M5_S lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l_M5_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M7 W=8 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l_M7_D lab=vbn1}
C {lab_pin.sym} 280 0 0 0 {name=l_M7_G lab=vbp2}
C {lab_pin.sym} 320 -30 0 0 {name=l_M7_S lab=x5}
C {lab_pin.sym} 320 0 0 0 {name=l_M7_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l_M3_D lab=vbn1}
C {lab_pin.sym} 580 0 0 0 {name=l_M3_G lab=vbn2}
C {lab_pin.sym} 620 30 0 0 {name=l_M3_S lab=x1}
C {lab_pin.sym} 620 0 0 0 {name=l_M3_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M1 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l_M1_D lab=x1}
C {lab_pin.sym} 880 0 0 0 {name=l_M1_G lab=vbn1}
C {lab_pin.sym} 920 30 0 0 {name=l_M1_S lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l_M1_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M6 W=8 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l_M6_D lab=x6}
C {lab_pin.sym} 1180 0 0 0 {name=l_M6_G lab=vbp1}
C {lab_pin.sym} 1220 -30 0 0 {name=l_M6_S lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l_M6_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M8 W=8 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l_M8_D lab=vbp1}
C {lab_pin.sym} 1480 0 0 0 {name=l_M8_G lab=vbp2}
C {lab_pin.sym} 1520 -30 0 0 {name=l_M8_S lab=x6}
C {lab_pin.sym} 1520 0 0 0 {name=l_M8_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M4 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l_M4_D lab=vbp1}
C {lab_pin.sym} -20 300 0 0 {name=l_M4_G lab=vbn2}
C {lab_pin.sym} 20 330 0 0 {name=l_M4_S lab=x2}
C {lab_pin.sym} 20 300 0 0 {name=l_M4_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M2 W=64 L=2 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l_M2_D lab=x2}
C {lab_pin.sym} 280 300 0 0 {name=l_M2_G lab=vbn1}
C {lab_pin.sym} 320 330 0 0 {name=l_M2_S lab=xr}
C {lab_pin.sym} 320 300 0 0 {name=l_M2_B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=R1 W=1.41 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 270 0 0 {name=l_R1_P lab=xr}
C {lab_pin.sym} 600 330 0 0 {name=l_R1_M lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l_R1_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=M9 W=8 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l_M9_D lab=x9}
C {lab_pin.sym} 880 300 0 0 {name=l_M9_G lab=vbp1}
C {lab_pin.sym} 920 270 0 0 {name=l_M9_S lab=vdd}
C {lab_pin.sym} 920 300 0 0 {name=l_M9_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M10 W=8 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l_M10_D lab=vbn2}
C {lab_pin.sym} 1180 300 0 0 {name=l_M10_G lab=vbp2}
C {lab_pin.sym} 1220 270 0 0 {name=l_M10_S lab=x9}
C {lab_pin.sym} 1220 300 0 0 {name=l_M10_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M11 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l_M11_D lab=vbn2}
C {lab_pin.sym} 1480 300 0 0 {name=l_M11_G lab=vbn2}
C {lab_pin.sym} 1520 330 0 0 {name=l_M11_S lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l_M11_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M12 W=8 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l_M12_D lab=vbp2}
C {lab_pin.sym} -20 600 0 0 {name=l_M12_G lab=vbp2}
C {lab_pin.sym} 20 570 0 0 {name=l_M12_S lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l_M12_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M13 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l_M13_D lab=vbp2}
C {lab_pin.sym} 280 600 0 0 {name=l_M13_G lab=vbn2}
C {lab_pin.sym} 320 630 0 0 {name=l_M13_S lab=x13}
C {lab_pin.sym} 320 600 0 0 {name=l_M13_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M14 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l_M14_D lab=x13}
C {lab_pin.sym} 580 600 0 0 {name=l_M14_G lab=vbn1}
C {lab_pin.sym} 620 630 0 0 {name=l_M14_S lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l_M14_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MS1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l_MS1_D lab=ns}
C {lab_pin.sym} 880 600 0 0 {name=l_MS1_G lab=vss}
C {lab_pin.sym} 920 570 0 0 {name=l_MS1_S lab=vdd}
C {lab_pin.sym} 920 600 0 0 {name=l_MS1_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MS2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l_MS2_D lab=ns}
C {lab_pin.sym} 1180 600 0 0 {name=l_MS2_G lab=vbn1}
C {lab_pin.sym} 1220 630 0 0 {name=l_MS2_S lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l_MS2_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MS3 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l_MS3_D lab=vbp1}
C {lab_pin.sym} 1480 600 0 0 {name=l_MS3_G lab=ns}
C {lab_pin.sym} 1520 630 0 0 {name=l_MS3_S lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l_MS3_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MS4 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l_MS4_D lab=vbp2}
C {lab_pin.sym} -20 900 0 0 {name=l_MS4_G lab=ns}
C {lab_pin.sym} 20 930 0 0 {name=l_MS4_S lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l_MS4_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=M15 W=8 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 930 0 0 {name=l_M15_D lab=x15}
C {lab_pin.sym} 280 900 0 0 {name=l_M15_G lab=vbp1}
C {lab_pin.sym} 320 870 0 0 {name=l_M15_S lab=vdd}
C {lab_pin.sym} 320 900 0 0 {name=l_M15_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=M17 W=8 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l_M17_D lab=iout0}
C {lab_pin.sym} 580 900 0 0 {name=l_M17_G lab=vbp2}
C {lab_pin.sym} 620 870 0 0 {name=l_M17_S lab=x15}
C {lab_pin.sym} 620 900 0 0 {name=l_M17_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=M16 W=8 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 930 0 0 {name=l_M16_D lab=x16}
C {lab_pin.sym} 880 900 0 0 {name=l_M16_G lab=vbp1}
C {lab_pin.sym} 920 870 0 0 {name=l_M16_S lab=vdd}
C {lab_pin.sym} 920 900 0 0 {name=l_M16_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=M18 W=8 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l_M18_D lab=iout1}
C {lab_pin.sym} 1180 900 0 0 {name=l_M18_G lab=vbp2}
C {lab_pin.sym} 1220 870 0 0 {name=l_M18_S lab=x16}
C {lab_pin.sym} 1220 900 0 0 {name=l_M18_B lab=vdd}
