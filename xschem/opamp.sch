v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 L=2 W=4.6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ibn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MT L=2 W=32 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 260 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M1 L=0.5 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 500 30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M2 L=0.5 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l13 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 740 30 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 740 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M3d L=0.5 W=6 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l17 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 940 0 0 0 {name=l18 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 980 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M3c L=0.5 W=4.5 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l21 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1220 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=M4d L=0.5 W=6 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 30 0 0 {name=l25 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1420 0 0 0 {name=l26 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1460 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M4c L=0.5 W=4.5 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l29 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1660 0 0 0 {name=l30 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 1700 -30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M5 L=0.5 W=18 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 20 170 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 240 200 0 0 {name=M6 L=0.5 W=18 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 230 0 0 {name=l37 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 200 0 0 {name=l38 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 260 170 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 200 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=MS1 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l41 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 460 200 0 0 {name=l42 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 500 230 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 200 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MS2 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l45 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 700 200 0 0 {name=l46 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 740 230 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 200 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=M7 L=1 W=12 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l49 sig_type=std_logic lab=outp}
C {lab_pin.sym} 940 200 0 0 {name=l50 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 980 230 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M8 L=1 W=12 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l53 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1180 200 0 0 {name=l54 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1220 230 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=MTA L=2 W=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 170 0 0 {name=l57 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1420 200 0 0 {name=l58 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1460 230 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 200 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 200 0 0 {name=MTB L=2 W=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l61 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1660 200 0 0 {name=l62 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1700 230 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 200 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M9 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l65 sig_type=std_logic lab=cx}
C {lab_pin.sym} -20 400 0 0 {name=l66 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 430 0 0 {name=l67 sig_type=std_logic lab=ta}
C {lab_pin.sym} 20 400 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 400 0 0 {name=M10 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l69 sig_type=std_logic lab=cy}
C {lab_pin.sym} 220 400 0 0 {name=l70 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 260 430 0 0 {name=l71 sig_type=std_logic lab=ta}
C {lab_pin.sym} 260 400 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 400 0 0 {name=M11 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l73 sig_type=std_logic lab=cy}
C {lab_pin.sym} 460 400 0 0 {name=l74 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 500 430 0 0 {name=l75 sig_type=std_logic lab=tb}
C {lab_pin.sym} 500 400 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=M12 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l77 sig_type=std_logic lab=cx}
C {lab_pin.sym} 700 400 0 0 {name=l78 sig_type=std_logic lab=outn}
C {lab_pin.sym} 740 430 0 0 {name=l79 sig_type=std_logic lab=tb}
C {lab_pin.sym} 740 400 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 400 0 0 {name=M15 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 430 0 0 {name=l81 sig_type=std_logic lab=cx}
C {lab_pin.sym} 940 400 0 0 {name=l82 sig_type=std_logic lab=cx}
C {lab_pin.sym} 980 370 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M16 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l85 sig_type=std_logic lab=cy}
C {lab_pin.sym} 1180 400 0 0 {name=l86 sig_type=std_logic lab=cy}
C {lab_pin.sym} 1220 370 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 400 0 0 {name=M17 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 430 0 0 {name=l89 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1420 400 0 0 {name=l90 sig_type=std_logic lab=cx}
C {lab_pin.sym} 1460 370 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 400 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 400 0 0 {name=M18 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=l93 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1660 400 0 0 {name=l94 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1700 430 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 400 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 600 0 0 {name=RZ1 L=16 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l97 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 0 630 0 0 {name=l98 sig_type=std_logic lab=zp}
C {lab_pin.sym} -20 600 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 600 0 0 {name=RZ2 L=16 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {lab_pin.sym} 240 570 0 0 {name=l100 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 240 630 0 0 {name=l101 sig_type=std_logic lab=zn}
C {lab_pin.sym} 220 600 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 600 0 0 {name=CC1 model=cap_mim_m3_1 W=13 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 570 0 0 {name=l103 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 630 0 0 {name=l104 sig_type=std_logic lab=zp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 600 0 0 {name=CC2 model=cap_mim_m3_1 W=13 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l105 sig_type=std_logic lab=outn}
C {lab_pin.sym} 720 630 0 0 {name=l106 sig_type=std_logic lab=zn}
C {iopin.sym} 0 1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} 120 1000 0 0 {name=p2 lab=vss}
C {ipin.sym} 240 1000 0 0 {name=p3 lab=inp}
C {ipin.sym} 360 1000 0 0 {name=p4 lab=inn}
C {ipin.sym} 480 1000 0 0 {name=p5 lab=vcm}
C {ipin.sym} 600 1000 0 0 {name=p6 lab=ibn}
C {opin.sym} 720 1000 0 0 {name=p7 lab=outp}
C {opin.sym} 840 1000 0 0 {name=p8 lab=outn}
