v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_stdcells/dfxtp_1.sym} 0 0 0 0 {name=xff0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -10 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} -90 10 0 0 {name=l2 sig_type=std_logic lab=din}
C {lab_pin.sym} 90 -10 0 0 {name=l3 sig_type=std_logic lab=q0}
C {sky130_stdcells/dfxtp_1.sym} 300 0 0 0 {name=xff1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 210 -10 0 0 {name=l4 sig_type=std_logic lab=clk}
C {lab_pin.sym} 210 10 0 0 {name=l5 sig_type=std_logic lab=q0}
C {lab_pin.sym} 390 -10 0 0 {name=l6 sig_type=std_logic lab=q1}
C {sky130_stdcells/dfxtp_1.sym} 600 0 0 0 {name=xff2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 510 -10 0 0 {name=l7 sig_type=std_logic lab=clk}
C {lab_pin.sym} 510 10 0 0 {name=l8 sig_type=std_logic lab=q1}
C {lab_pin.sym} 690 -10 0 0 {name=l9 sig_type=std_logic lab=q2}
C {sky130_stdcells/dfxtp_1.sym} 900 0 0 0 {name=xff3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 810 -10 0 0 {name=l10 sig_type=std_logic lab=clk}
C {lab_pin.sym} 810 10 0 0 {name=l11 sig_type=std_logic lab=q2}
C {lab_pin.sym} 990 -10 0 0 {name=l12 sig_type=std_logic lab=q3}
C {sky130_stdcells/dfxtp_1.sym} 1200 0 0 0 {name=xff4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1110 -10 0 0 {name=l13 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1110 10 0 0 {name=l14 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1290 -10 0 0 {name=l15 sig_type=std_logic lab=q4}
C {sky130_stdcells/dfxtp_1.sym} 1500 0 0 0 {name=xff5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1410 -10 0 0 {name=l16 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1410 10 0 0 {name=l17 sig_type=std_logic lab=q4}
C {lab_pin.sym} 1590 -10 0 0 {name=l18 sig_type=std_logic lab=q5}
C {sky130_stdcells/dfxtp_1.sym} 1800 0 0 0 {name=xff6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1710 -10 0 0 {name=l19 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1710 10 0 0 {name=l20 sig_type=std_logic lab=q5}
C {lab_pin.sym} 1890 -10 0 0 {name=l21 sig_type=std_logic lab=q6}
C {sky130_stdcells/dfxtp_1.sym} 2100 0 0 0 {name=xff7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2010 -10 0 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2010 10 0 0 {name=l23 sig_type=std_logic lab=q6}
C {lab_pin.sym} 2190 -10 0 0 {name=l24 sig_type=std_logic lab=q7}
C {sky130_stdcells/buf_2.sym} 2400 0 0 0 {name=xbufo VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2360 0 0 0 {name=l25 sig_type=std_logic lab=q7}
C {lab_pin.sym} 2440 0 0 0 {name=l26 sig_type=std_logic lab=dout}
C {ipin.sym} 0 780 0 0 {name=p1 lab=clk}
C {ipin.sym} 120 780 0 0 {name=p2 lab=din}
C {opin.sym} 240 780 0 0 {name=p3 lab=dout}
C {opin.sym} 360 780 0 0 {name=p4 lab=q0}
C {opin.sym} 480 780 0 0 {name=p5 lab=q1}
C {opin.sym} 600 780 0 0 {name=p6 lab=q2}
C {opin.sym} 720 780 0 0 {name=p7 lab=q3}
C {opin.sym} 840 780 0 0 {name=p8 lab=q4}
C {opin.sym} 960 780 0 0 {name=p9 lab=q5}
C {opin.sym} 1080 780 0 0 {name=p10 lab=q6}
C {opin.sym} 1200 780 0 0 {name=p11 lab=q7}
C {iopin.sym} 1320 780 0 0 {name=p12 lab=vdd}
C {iopin.sym} 1440 780 0 0 {name=p13 lab=vss}
