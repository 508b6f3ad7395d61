v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MS L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp1}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MC L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=iout}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=vbp2}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {iopin.sym} 0 520 0 0 {name=p1 lab=vdd}
C {iopin.sym} 120 520 0 0 {name=p2 lab=vss}
C {iopin.sym} 240 520 0 0 {name=p3 lab=vbp1}
C {iopin.sym} 360 520 0 0 {name=p4 lab=vbp2}
C {iopin.sym} 480 520 0 0 {name=p5 lab=iout}
