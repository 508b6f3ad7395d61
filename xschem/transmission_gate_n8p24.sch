v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP L=0.15 W=24 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=b}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNt1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=pb}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNt2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPt1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 sig_type=std_logic lab=b}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPt2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l21 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MIn L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MIp L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l29 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2080 0 0 0 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 -30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {iopin.sym} 0 780 0 0 {name=p1 lab=a}
C {iopin.sym} 120 780 0 0 {name=p2 lab=b}
C {ipin.sym} 240 780 0 0 {name=p3 lab=en}
C {iopin.sym} 360 780 0 0 {name=p4 lab=vdd}
C {iopin.sym} 480 780 0 0 {name=p5 lab=vss}
