v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=ENIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=ENIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=ENS L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=ibi}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=ENPD L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=ibi}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=ENPB L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l17 sig_type=std_logic lab=pb}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=ENPT L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l21 sig_type=std_logic lab=pt}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=ENPC L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l25 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MB L=2 W=5.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 sig_type=std_logic lab=ibi}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=ibi}
C {lab_pin.sym} 1420 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNP L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1580 0 0 0 {name=l34 sig_type=std_logic lab=ibi}
C {lab_pin.sym} 1620 30 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPB L=2 W=60 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l37 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1780 0 0 0 {name=l38 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1820 -30 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MTAIL L=4 W=600 nf=60 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l41 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1980 0 0 0 {name=l42 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2020 -30 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=M1 L=4 W=2.52 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 30 0 0 {name=l45 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2180 0 0 0 {name=l46 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2220 -30 0 0 {name=l47 sig_type=std_logic lab=vx}
C {lab_pin.sym} 2220 0 0 0 {name=l48 sig_type=std_logic lab=vx}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M2 L=4 W=2.52 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l49 sig_type=std_logic lab=d2}
C {lab_pin.sym} -20 200 0 0 {name=l50 sig_type=std_logic lab=s2}
C {lab_pin.sym} 20 170 0 0 {name=l51 sig_type=std_logic lab=vx}
C {lab_pin.sym} 20 200 0 0 {name=l52 sig_type=std_logic lab=vx}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M3 L=4 W=2.52 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l53 sig_type=std_logic lab=d2}
C {lab_pin.sym} 180 200 0 0 {name=l54 sig_type=std_logic lab=gb1}
C {lab_pin.sym} 220 170 0 0 {name=l55 sig_type=std_logic lab=vx}
C {lab_pin.sym} 220 200 0 0 {name=l56 sig_type=std_logic lab=vx}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M4 L=4 W=2.52 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l57 sig_type=std_logic lab=d1}
C {lab_pin.sym} 380 200 0 0 {name=l58 sig_type=std_logic lab=gb2}
C {lab_pin.sym} 420 170 0 0 {name=l59 sig_type=std_logic lab=vx}
C {lab_pin.sym} 420 200 0 0 {name=l60 sig_type=std_logic lab=vx}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=FA1 L=2 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l62 sig_type=std_logic lab=inp}
C {lab_pin.sym} 620 230 0 0 {name=l63 sig_type=std_logic lab=s1}
C {lab_pin.sym} 620 200 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=FA2 L=2 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l66 sig_type=std_logic lab=inn}
C {lab_pin.sym} 820 230 0 0 {name=l67 sig_type=std_logic lab=s2}
C {lab_pin.sym} 820 200 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=SA1 L=2 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l69 sig_type=std_logic lab=s1}
C {lab_pin.sym} 980 200 0 0 {name=l70 sig_type=std_logic lab=ibi}
C {lab_pin.sym} 1020 230 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=SA2 L=2 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l73 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1180 200 0 0 {name=l74 sig_type=std_logic lab=ibi}
C {lab_pin.sym} 1220 230 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 200 0 0 {name=ROF1U W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 170 0 0 {name=l77 sig_type=std_logic lab=gb1}
C {lab_pin.sym} 1400 230 0 0 {name=l78 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1380 200 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=ROF1D W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 170 0 0 {name=l80 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1600 230 0 0 {name=l81 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1580 200 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 200 0 0 {name=ROF2U W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 170 0 0 {name=l83 sig_type=std_logic lab=gb2}
C {lab_pin.sym} 1800 230 0 0 {name=l84 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1780 200 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 200 0 0 {name=ROF2D W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 170 0 0 {name=l86 sig_type=std_logic lab=m2}
C {lab_pin.sym} 2000 230 0 0 {name=l87 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1980 200 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=PM1 L=2 W=19.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 230 0 0 {name=l89 sig_type=std_logic lab=gb1}
C {lab_pin.sym} 2180 200 0 0 {name=l90 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2220 170 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 200 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=PM2 L=2 W=19.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l93 sig_type=std_logic lab=gb2}
C {lab_pin.sym} -20 400 0 0 {name=l94 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 370 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=ST L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l97 sig_type=std_logic lab=ts}
C {lab_pin.sym} 180 400 0 0 {name=l98 sig_type=std_logic lab=ibi}
C {lab_pin.sym} 220 430 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=STA L=4 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l101 sig_type=std_logic lab=pt}
C {lab_pin.sym} 380 400 0 0 {name=l102 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 420 430 0 0 {name=l103 sig_type=std_logic lab=ts}
C {lab_pin.sym} 420 400 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=STB L=4 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l106 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 430 0 0 {name=l107 sig_type=std_logic lab=ts}
C {lab_pin.sym} 620 400 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=PT L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l109 sig_type=std_logic lab=pt}
C {lab_pin.sym} 780 400 0 0 {name=l110 sig_type=std_logic lab=pt}
C {lab_pin.sym} 820 370 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 400 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=PT1 L=2 W=2.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 430 0 0 {name=l113 sig_type=std_logic lab=gb1}
C {lab_pin.sym} 980 400 0 0 {name=l114 sig_type=std_logic lab=pt}
C {lab_pin.sym} 1020 370 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=PT2 L=2 W=2.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l117 sig_type=std_logic lab=gb2}
C {lab_pin.sym} 1180 400 0 0 {name=l118 sig_type=std_logic lab=pt}
C {lab_pin.sym} 1220 370 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=CT1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l121 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1380 400 0 0 {name=l122 sig_type=std_logic lab=ibi}
C {lab_pin.sym} 1420 430 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=CT2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l125 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1580 400 0 0 {name=l126 sig_type=std_logic lab=ibi}
C {lab_pin.sym} 1620 430 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=CP1 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 400 0 0 {name=l130 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1820 430 0 0 {name=l131 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1820 400 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=CR1 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l133 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1980 400 0 0 {name=l134 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2020 430 0 0 {name=l135 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2020 400 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=CP2 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 400 0 0 {name=l138 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2220 430 0 0 {name=l139 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2220 400 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=CR2 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l141 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} -20 600 0 0 {name=l142 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 630 0 0 {name=l143 sig_type=std_logic lab=c2}
C {lab_pin.sym} 20 600 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=PC L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l145 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 180 600 0 0 {name=l146 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 220 570 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=PSR L=4 W=120 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l149 sig_type=std_logic lab=nsr}
C {lab_pin.sym} 380 600 0 0 {name=l150 sig_type=std_logic lab=pb}
C {lab_pin.sym} 420 570 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=NSR L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l153 sig_type=std_logic lab=nsr}
C {lab_pin.sym} 580 600 0 0 {name=l154 sig_type=std_logic lab=nsr}
C {lab_pin.sym} 620 630 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MS1 L=4 W=8.6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l157 sig_type=std_logic lab=d1}
C {lab_pin.sym} 780 600 0 0 {name=l158 sig_type=std_logic lab=nsr}
C {lab_pin.sym} 820 630 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MS2 L=4 W=8.6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l161 sig_type=std_logic lab=d2}
C {lab_pin.sym} 980 600 0 0 {name=l162 sig_type=std_logic lab=nsr}
C {lab_pin.sym} 1020 630 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MD1 L=0.35 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l165 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1180 600 0 0 {name=l166 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1220 630 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MD2 L=0.35 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l169 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1380 600 0 0 {name=l170 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1420 630 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 600 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MO1 L=0.35 W=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l173 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1580 600 0 0 {name=l174 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1620 630 0 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MO2 L=0.35 W=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l177 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1780 600 0 0 {name=l178 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1820 630 0 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=ML1 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l181 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1980 600 0 0 {name=l182 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 2020 570 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 600 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 600 0 0 {name=ML2 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 630 0 0 {name=l185 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2180 600 0 0 {name=l186 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 2220 570 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 600 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=IVP0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l189 sig_type=std_logic lab=b0_b}
C {lab_pin.sym} -20 800 0 0 {name=l190 sig_type=std_logic lab=b0}
C {lab_pin.sym} 20 770 0 0 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=IVN0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l193 sig_type=std_logic lab=b0_b}
C {lab_pin.sym} 180 800 0 0 {name=l194 sig_type=std_logic lab=b0}
C {lab_pin.sym} 220 830 0 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=TN1N0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l197 sig_type=std_logic lab=d1}
C {lab_pin.sym} 380 800 0 0 {name=l198 sig_type=std_logic lab=b0}
C {lab_pin.sym} 420 830 0 0 {name=l199 sig_type=std_logic lab=gn1_0}
C {lab_pin.sym} 420 800 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=TN1P0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l201 sig_type=std_logic lab=d1}
C {lab_pin.sym} 580 800 0 0 {name=l202 sig_type=std_logic lab=b0_b}
C {lab_pin.sym} 620 770 0 0 {name=l203 sig_type=std_logic lab=gn1_0}
C {lab_pin.sym} 620 800 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=PD10 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l205 sig_type=std_logic lab=gn1_0}
C {lab_pin.sym} 780 800 0 0 {name=l206 sig_type=std_logic lab=b0_b}
C {lab_pin.sym} 820 830 0 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 800 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=TN2N0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l209 sig_type=std_logic lab=d2}
C {lab_pin.sym} 980 800 0 0 {name=l210 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1020 830 0 0 {name=l211 sig_type=std_logic lab=gn2_0}
C {lab_pin.sym} 1020 800 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=TN2P0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l213 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1180 800 0 0 {name=l214 sig_type=std_logic lab=b0_b}
C {lab_pin.sym} 1220 770 0 0 {name=l215 sig_type=std_logic lab=gn2_0}
C {lab_pin.sym} 1220 800 0 0 {name=l216 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=PD20 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l217 sig_type=std_logic lab=gn2_0}
C {lab_pin.sym} 1380 800 0 0 {name=l218 sig_type=std_logic lab=b0_b}
C {lab_pin.sym} 1420 830 0 0 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 800 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MO1_0 L=0.35 W=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l221 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1580 800 0 0 {name=l222 sig_type=std_logic lab=gn1_0}
C {lab_pin.sym} 1620 830 0 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MO2_0 L=0.35 W=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l225 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1780 800 0 0 {name=l226 sig_type=std_logic lab=gn2_0}
C {lab_pin.sym} 1820 830 0 0 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 800 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=TPN0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l229 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1980 800 0 0 {name=l230 sig_type=std_logic lab=b0}
C {lab_pin.sym} 2020 830 0 0 {name=l231 sig_type=std_logic lab=gp_0}
C {lab_pin.sym} 2020 800 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 800 0 0 {name=TPP0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 830 0 0 {name=l233 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 2180 800 0 0 {name=l234 sig_type=std_logic lab=b0_b}
C {lab_pin.sym} 2220 770 0 0 {name=l235 sig_type=std_logic lab=gp_0}
C {lab_pin.sym} 2220 800 0 0 {name=l236 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=PU0 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l237 sig_type=std_logic lab=gp_0}
C {lab_pin.sym} -20 1000 0 0 {name=l238 sig_type=std_logic lab=b0}
C {lab_pin.sym} 20 970 0 0 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l240 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=ML1_0 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1030 0 0 {name=l241 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 1000 0 0 {name=l242 sig_type=std_logic lab=gp_0}
C {lab_pin.sym} 220 970 0 0 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1000 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=ML2_0 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=l245 sig_type=std_logic lab=outn}
C {lab_pin.sym} 380 1000 0 0 {name=l246 sig_type=std_logic lab=gp_0}
C {lab_pin.sym} 420 970 0 0 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1000 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=IVP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=l249 sig_type=std_logic lab=b1_b}
C {lab_pin.sym} 580 1000 0 0 {name=l250 sig_type=std_logic lab=b1}
C {lab_pin.sym} 620 970 0 0 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1000 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=IVN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l253 sig_type=std_logic lab=b1_b}
C {lab_pin.sym} 780 1000 0 0 {name=l254 sig_type=std_logic lab=b1}
C {lab_pin.sym} 820 1030 0 0 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1000 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=TN1N1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l257 sig_type=std_logic lab=d1}
C {lab_pin.sym} 980 1000 0 0 {name=l258 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1020 1030 0 0 {name=l259 sig_type=std_logic lab=gn1_1}
C {lab_pin.sym} 1020 1000 0 0 {name=l260 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=TN1P1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l261 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1180 1000 0 0 {name=l262 sig_type=std_logic lab=b1_b}
C {lab_pin.sym} 1220 970 0 0 {name=l263 sig_type=std_logic lab=gn1_1}
C {lab_pin.sym} 1220 1000 0 0 {name=l264 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=PD11 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l265 sig_type=std_logic lab=gn1_1}
C {lab_pin.sym} 1380 1000 0 0 {name=l266 sig_type=std_logic lab=b1_b}
C {lab_pin.sym} 1420 1030 0 0 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1000 0 0 {name=l268 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=TN2N1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l269 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1580 1000 0 0 {name=l270 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1620 1030 0 0 {name=l271 sig_type=std_logic lab=gn2_1}
C {lab_pin.sym} 1620 1000 0 0 {name=l272 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=TN2P1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 0 {name=l273 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1780 1000 0 0 {name=l274 sig_type=std_logic lab=b1_b}
C {lab_pin.sym} 1820 970 0 0 {name=l275 sig_type=std_logic lab=gn2_1}
C {lab_pin.sym} 1820 1000 0 0 {name=l276 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=PD21 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l277 sig_type=std_logic lab=gn2_1}
C {lab_pin.sym} 1980 1000 0 0 {name=l278 sig_type=std_logic lab=b1_b}
C {lab_pin.sym} 2020 1030 0 0 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1000 0 0 {name=l280 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1000 0 0 {name=MO1_1 L=0.35 W=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 970 0 0 {name=l281 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2180 1000 0 0 {name=l282 sig_type=std_logic lab=gn1_1}
C {lab_pin.sym} 2220 1030 0 0 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 1000 0 0 {name=l284 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MO2_1 L=0.35 W=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l285 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 1200 0 0 {name=l286 sig_type=std_logic lab=gn2_1}
C {lab_pin.sym} 20 1230 0 0 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l288 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=TPN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l289 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 180 1200 0 0 {name=l290 sig_type=std_logic lab=b1}
C {lab_pin.sym} 220 1230 0 0 {name=l291 sig_type=std_logic lab=gp_1}
C {lab_pin.sym} 220 1200 0 0 {name=l292 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=TPP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l293 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 380 1200 0 0 {name=l294 sig_type=std_logic lab=b1_b}
C {lab_pin.sym} 420 1170 0 0 {name=l295 sig_type=std_logic lab=gp_1}
C {lab_pin.sym} 420 1200 0 0 {name=l296 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=PU1 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1230 0 0 {name=l297 sig_type=std_logic lab=gp_1}
C {lab_pin.sym} 580 1200 0 0 {name=l298 sig_type=std_logic lab=b1}
C {lab_pin.sym} 620 1170 0 0 {name=l299 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1200 0 0 {name=l300 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=ML1_1 L=1 W=8 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1230 0 0 {name=l301 sig_type=std_logic lab=outp}
C {lab_pin.sym} 780 1200 0 0 {name=l302 sig_type=std_logic lab=gp_1}
C {lab_pin.sym} 820 1170 0 0 {name=l303 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1200 0 0 {name=l304 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=ML2_1 L=1 W=8 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 0 {name=l305 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 1200 0 0 {name=l306 sig_type=std_logic lab=gp_1}
C {lab_pin.sym} 1020 1170 0 0 {name=l307 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1200 0 0 {name=l308 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=IVP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l309 sig_type=std_logic lab=b2_b}
C {lab_pin.sym} 1180 1200 0 0 {name=l310 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1220 1170 0 0 {name=l311 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1200 0 0 {name=l312 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=IVN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l313 sig_type=std_logic lab=b2_b}
C {lab_pin.sym} 1380 1200 0 0 {name=l314 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1420 1230 0 0 {name=l315 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1200 0 0 {name=l316 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=TN1N2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l317 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1580 1200 0 0 {name=l318 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1620 1230 0 0 {name=l319 sig_type=std_logic lab=gn1_2}
C {lab_pin.sym} 1620 1200 0 0 {name=l320 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=TN1P2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 0 {name=l321 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1780 1200 0 0 {name=l322 sig_type=std_logic lab=b2_b}
C {lab_pin.sym} 1820 1170 0 0 {name=l323 sig_type=std_logic lab=gn1_2}
C {lab_pin.sym} 1820 1200 0 0 {name=l324 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=PD12 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l325 sig_type=std_logic lab=gn1_2}
C {lab_pin.sym} 1980 1200 0 0 {name=l326 sig_type=std_logic lab=b2_b}
C {lab_pin.sym} 2020 1230 0 0 {name=l327 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=l328 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1200 0 0 {name=TN2N2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 0 {name=l329 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2180 1200 0 0 {name=l330 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2220 1230 0 0 {name=l331 sig_type=std_logic lab=gn2_2}
C {lab_pin.sym} 2220 1200 0 0 {name=l332 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=TN2P2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l333 sig_type=std_logic lab=d2}
C {lab_pin.sym} -20 1400 0 0 {name=l334 sig_type=std_logic lab=b2_b}
C {lab_pin.sym} 20 1370 0 0 {name=l335 sig_type=std_logic lab=gn2_2}
C {lab_pin.sym} 20 1400 0 0 {name=l336 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=PD22 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l337 sig_type=std_logic lab=gn2_2}
C {lab_pin.sym} 180 1400 0 0 {name=l338 sig_type=std_logic lab=b2_b}
C {lab_pin.sym} 220 1430 0 0 {name=l339 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1400 0 0 {name=l340 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MO1_2 L=0.35 W=0.5 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l341 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 1400 0 0 {name=l342 sig_type=std_logic lab=gn1_2}
C {lab_pin.sym} 420 1430 0 0 {name=l343 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1400 0 0 {name=l344 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=MO2_2 L=0.35 W=0.5 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l345 sig_type=std_logic lab=outn}
C {lab_pin.sym} 580 1400 0 0 {name=l346 sig_type=std_logic lab=gn2_2}
C {lab_pin.sym} 620 1430 0 0 {name=l347 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1400 0 0 {name=l348 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=TPN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l349 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 780 1400 0 0 {name=l350 sig_type=std_logic lab=b2}
C {lab_pin.sym} 820 1430 0 0 {name=l351 sig_type=std_logic lab=gp_2}
C {lab_pin.sym} 820 1400 0 0 {name=l352 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1400 0 0 {name=TPP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1430 0 0 {name=l353 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 980 1400 0 0 {name=l354 sig_type=std_logic lab=b2_b}
C {lab_pin.sym} 1020 1370 0 0 {name=l355 sig_type=std_logic lab=gp_2}
C {lab_pin.sym} 1020 1400 0 0 {name=l356 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1400 0 0 {name=PU2 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1430 0 0 {name=l357 sig_type=std_logic lab=gp_2}
C {lab_pin.sym} 1180 1400 0 0 {name=l358 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1220 1370 0 0 {name=l359 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1400 0 0 {name=l360 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1400 0 0 {name=ML1_2 L=1 W=8 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1430 0 0 {name=l361 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1380 1400 0 0 {name=l362 sig_type=std_logic lab=gp_2}
C {lab_pin.sym} 1420 1370 0 0 {name=l363 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1400 0 0 {name=l364 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1400 0 0 {name=ML2_2 L=1 W=8 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1430 0 0 {name=l365 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1580 1400 0 0 {name=l366 sig_type=std_logic lab=gp_2}
C {lab_pin.sym} 1620 1370 0 0 {name=l367 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1400 0 0 {name=l368 sig_type=std_logic lab=vdd}
C {iopin.sym} 0 1800 0 0 {name=p1 lab=vdd}
C {iopin.sym} 120 1800 0 0 {name=p2 lab=vss}
C {ipin.sym} 240 1800 0 0 {name=p3 lab=inp}
C {ipin.sym} 360 1800 0 0 {name=p4 lab=inn}
C {opin.sym} 480 1800 0 0 {name=p5 lab=outp}
C {opin.sym} 600 1800 0 0 {name=p6 lab=outn}
C {ipin.sym} 720 1800 0 0 {name=p7 lab=vctrl}
C {ipin.sym} 840 1800 0 0 {name=p8 lab=ibn}
C {ipin.sym} 960 1800 0 0 {name=p9 lab=vcm}
C {ipin.sym} 1080 1800 0 0 {name=p10 lab=en}
C {ipin.sym} 1200 1800 0 0 {name=p11 lab=b0}
C {ipin.sym} 1320 1800 0 0 {name=p12 lab=b1}
C {ipin.sym} 1440 1800 0 0 {name=p13 lab=b2}
