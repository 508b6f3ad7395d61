v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -960 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -920 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 -880 0 0 {name=p3 lab=inn}
C {opin.sym} -400 -840 0 0 {name=p4 lab=outp}
C {opin.sym} -400 -800 0 0 {name=p5 lab=outn}
C {ipin.sym} -400 -760 0 0 {name=p6 lab=vctrl}
C {ipin.sym} -400 -720 0 0 {name=p7 lab=ibn}
C {ipin.sym} -400 -680 0 0 {name=p8 lab=b0}
C {ipin.sym} -400 -640 0 0 {name=p9 lab=b1}
C {ipin.sym} -400 -600 0 0 {name=p10 lab=b2}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB L=2 W=20 nf=4 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l_20_-30 sig_type=std_logic lab=ibn}
C {lab_pin.sym} -20 0 0 0 {name=l_-20_0 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 20 30 2 0 {name=l_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l_20_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNP L=2 W=8 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 2 0 {name=l_220_-30 sig_type=std_logic lab=pb}
C {lab_pin.sym} 180 0 0 0 {name=l_180_0 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 220 30 2 0 {name=l_220_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 2 0 {name=l_220_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPB L=1 W=20 nf=2 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 2 0 {name=l_420_30 sig_type=std_logic lab=pb}
C {lab_pin.sym} 380 0 0 0 {name=l_380_0 sig_type=std_logic lab=pb}
C {lab_pin.sym} 420 -30 2 0 {name=l_420_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 2 0 {name=l_420_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MTAIL L=1 W=156 nf=12 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 2 0 {name=l_620_30 sig_type=std_logic lab=vx}
C {lab_pin.sym} 580 0 0 0 {name=l_580_0 sig_type=std_logic lab=pb}
C {lab_pin.sym} 620 -30 2 0 {name=l_620_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 2 0 {name=l_620_0 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M1 L=4.3 W=5.6 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 2 0 {name=l_820_30 sig_type=std_logic lab=d1}
C {lab_pin.sym} 780 0 0 0 {name=l_780_0 sig_type=std_logic lab=s1}
C {lab_pin.sym} 820 -30 2 0 {name=l_820_-30 sig_type=std_logic lab=vx}
C {lab_pin.sym} 820 0 2 0 {name=l_820_0 sig_type=std_logic lab=vx}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M2 L=4.3 W=5.6 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 2 0 {name=l_1020_30 sig_type=std_logic lab=d2}
C {lab_pin.sym} 980 0 0 0 {name=l_980_0 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1020 -30 2 0 {name=l_1020_-30 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1020 0 2 0 {name=l_1020_0 sig_type=std_logic lab=vx}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M3 L=4.3 W=5.6 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 2 0 {name=l_1220_30 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1180 0 0 0 {name=l_1180_0 sig_type=std_logic lab=gb1}
C {lab_pin.sym} 1220 -30 2 0 {name=l_1220_-30 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1220 0 2 0 {name=l_1220_0 sig_type=std_logic lab=vx}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M4 L=4.3 W=5.6 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 2 0 {name=l_1420_30 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1380 0 0 0 {name=l_1380_0 sig_type=std_logic lab=gb2}
C {lab_pin.sym} 1420 -30 2 0 {name=l_1420_-30 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1420 0 2 0 {name=l_1420_0 sig_type=std_logic lab=vx}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=FA1 L=1 W=16 nf=4 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 2 0 {name=l_1620_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l_1580_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1620 30 2 0 {name=l_1620_30 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1620 0 2 0 {name=l_1620_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=FA2 L=1 W=16 nf=4 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 2 0 {name=l_1820_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l_1780_0 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1820 30 2 0 {name=l_1820_30 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1820 0 2 0 {name=l_1820_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=SA1 L=2 W=14 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 2 0 {name=l_2020_-30 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1980 0 0 0 {name=l_1980_0 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 2020 30 2 0 {name=l_2020_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 2 0 {name=l_2020_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=SA2 L=2 W=14 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 2 0 {name=l_2220_-30 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2180 0 0 0 {name=l_2180_0 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 2220 30 2 0 {name=l_2220_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 0 2 0 {name=l_2220_0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=ROF1U W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 2 0 {name=l_0_170 sig_type=std_logic lab=gb1}
C {lab_pin.sym} 0 230 2 0 {name=l_0_230 sig_type=std_logic lab=m1}
C {lab_pin.sym} -20 200 2 0 {name=l_-20_200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=ROF1D W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 170 2 0 {name=l_200_170 sig_type=std_logic lab=m1}
C {lab_pin.sym} 200 230 2 0 {name=l_200_230 sig_type=std_logic lab=s1}
C {lab_pin.sym} 180 200 2 0 {name=l_180_200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=ROF2U W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 2 0 {name=l_400_170 sig_type=std_logic lab=gb2}
C {lab_pin.sym} 400 230 2 0 {name=l_400_230 sig_type=std_logic lab=m2}
C {lab_pin.sym} 380 200 2 0 {name=l_380_200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=ROF2D W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 2 0 {name=l_600_170 sig_type=std_logic lab=m2}
C {lab_pin.sym} 600 230 2 0 {name=l_600_230 sig_type=std_logic lab=s2}
C {lab_pin.sym} 580 200 2 0 {name=l_580_200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=PM1 L=1 W=3.9 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 2 0 {name=l_820_230 sig_type=std_logic lab=gb1}
C {lab_pin.sym} 780 200 0 0 {name=l_780_200 sig_type=std_logic lab=pb}
C {lab_pin.sym} 820 170 2 0 {name=l_820_170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 200 2 0 {name=l_820_200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=PM2 L=1 W=3.9 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 230 2 0 {name=l_1020_230 sig_type=std_logic lab=gb2}
C {lab_pin.sym} 980 200 0 0 {name=l_980_200 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 170 2 0 {name=l_1020_170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 200 2 0 {name=l_1020_200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=ST L=2 W=2 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 2 0 {name=l_1220_170 sig_type=std_logic lab=ts}
C {lab_pin.sym} 1180 200 0 0 {name=l_1180_200 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1220 230 2 0 {name=l_1220_230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 200 2 0 {name=l_1220_200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=STA L=4 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 2 0 {name=l_1420_170 sig_type=std_logic lab=pt}
C {lab_pin.sym} 1380 200 0 0 {name=l_1380_200 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1420 230 2 0 {name=l_1420_230 sig_type=std_logic lab=ts}
C {lab_pin.sym} 1420 200 2 0 {name=l_1420_200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=STB L=4 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 2 0 {name=l_1620_170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l_1580_200 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1620 230 2 0 {name=l_1620_230 sig_type=std_logic lab=ts}
C {lab_pin.sym} 1620 200 2 0 {name=l_1620_200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=PT L=2 W=2 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 230 2 0 {name=l_1820_230 sig_type=std_logic lab=pt}
C {lab_pin.sym} 1780 200 0 0 {name=l_1780_200 sig_type=std_logic lab=pt}
C {lab_pin.sym} 1820 170 2 0 {name=l_1820_170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 200 2 0 {name=l_1820_200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=PT1 L=2 W=7.3 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 230 2 0 {name=l_2020_230 sig_type=std_logic lab=gb1}
C {lab_pin.sym} 1980 200 0 0 {name=l_1980_200 sig_type=std_logic lab=pt}
C {lab_pin.sym} 2020 170 2 0 {name=l_2020_170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 200 2 0 {name=l_2020_200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=PT2 L=2 W=7.3 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 230 2 0 {name=l_2220_230 sig_type=std_logic lab=gb2}
C {lab_pin.sym} 2180 200 0 0 {name=l_2180_200 sig_type=std_logic lab=pt}
C {lab_pin.sym} 2220 170 2 0 {name=l_2220_170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 200 2 0 {name=l_2220_200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=PR1 L=1 W=2 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 2 0 {name=l_20_430 sig_type=std_logic lab=vref}
C {lab_pin.sym} -20 400 0 0 {name=l_-20_400 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 370 2 0 {name=l_20_370 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 2 0 {name=l_20_400 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=PR2 L=1 W=2 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 2 0 {name=l_220_430 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 400 0 0 {name=l_180_400 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 370 2 0 {name=l_220_370 sig_type=std_logic lab=vref}
C {lab_pin.sym} 220 400 2 0 {name=l_220_400 sig_type=std_logic lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=CT1 L=2 W=4 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 2 0 {name=l_420_370 sig_type=std_logic lab=c1}
C {lab_pin.sym} 380 400 0 0 {name=l_380_400 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 420 430 2 0 {name=l_420_430 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 400 2 0 {name=l_420_400 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=CT2 L=2 W=4 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 2 0 {name=l_620_370 sig_type=std_logic lab=c2}
C {lab_pin.sym} 580 400 0 0 {name=l_580_400 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 620 430 2 0 {name=l_620_430 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 2 0 {name=l_620_400 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=CP1 L=1 W=8 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 2 0 {name=l_820_370 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l_780_400 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 430 2 0 {name=l_820_430 sig_type=std_logic lab=c1}
C {lab_pin.sym} 820 400 2 0 {name=l_820_400 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=CR1 L=1 W=8 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 2 0 {name=l_1020_370 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 980 400 0 0 {name=l_980_400 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1020 430 2 0 {name=l_1020_430 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1020 400 2 0 {name=l_1020_400 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=CP2 L=1 W=8 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 2 0 {name=l_1220_370 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l_1180_400 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1220 430 2 0 {name=l_1220_430 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1220 400 2 0 {name=l_1220_400 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=CR2 L=1 W=8 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 2 0 {name=l_1420_370 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1380 400 0 0 {name=l_1380_400 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1420 430 2 0 {name=l_1420_430 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1420 400 2 0 {name=l_1420_400 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=PC L=1 W=2 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 430 2 0 {name=l_1620_430 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1580 400 0 0 {name=l_1580_400 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1620 370 2 0 {name=l_1620_370 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 400 2 0 {name=l_1620_400 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=PSR L=1 W=10 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 430 2 0 {name=l_1820_430 sig_type=std_logic lab=nsr}
C {lab_pin.sym} 1780 400 0 0 {name=l_1780_400 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1820 370 2 0 {name=l_1820_370 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 400 2 0 {name=l_1820_400 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=NSR L=4 W=4 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 2 0 {name=l_2020_370 sig_type=std_logic lab=nsr}
C {lab_pin.sym} 1980 400 0 0 {name=l_1980_400 sig_type=std_logic lab=nsr}
C {lab_pin.sym} 2020 430 2 0 {name=l_2020_430 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 400 2 0 {name=l_2020_400 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=MS1 L=4 W=14 nf=2 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 370 2 0 {name=l_2220_370 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2180 400 0 0 {name=l_2180_400 sig_type=std_logic lab=nsr}
C {lab_pin.sym} 2220 430 2 0 {name=l_2220_430 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 400 2 0 {name=l_2220_400 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MS2 L=4 W=14 nf=2 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 2 0 {name=l_20_570 sig_type=std_logic lab=d2}
C {lab_pin.sym} -20 600 0 0 {name=l_-20_600 sig_type=std_logic lab=nsr}
C {lab_pin.sym} 20 630 2 0 {name=l_20_630 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 2 0 {name=l_20_600 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MD1 L=2 W=6 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 2 0 {name=l_220_570 sig_type=std_logic lab=d1}
C {lab_pin.sym} 180 600 0 0 {name=l_180_600 sig_type=std_logic lab=d1}
C {lab_pin.sym} 220 630 2 0 {name=l_220_630 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 600 2 0 {name=l_220_600 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MD2 L=2 W=6 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 2 0 {name=l_420_570 sig_type=std_logic lab=d2}
C {lab_pin.sym} 380 600 0 0 {name=l_380_600 sig_type=std_logic lab=d2}
C {lab_pin.sym} 420 630 2 0 {name=l_420_630 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 600 2 0 {name=l_420_600 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MO1 L=2 W=6 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 2 0 {name=l_620_570 sig_type=std_logic lab=outp}
C {lab_pin.sym} 580 600 0 0 {name=l_580_600 sig_type=std_logic lab=d1}
C {lab_pin.sym} 620 630 2 0 {name=l_620_630 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 2 0 {name=l_620_600 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MO2 L=2 W=6 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 2 0 {name=l_820_570 sig_type=std_logic lab=outn}
C {lab_pin.sym} 780 600 0 0 {name=l_780_600 sig_type=std_logic lab=d2}
C {lab_pin.sym} 820 630 2 0 {name=l_820_630 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 600 2 0 {name=l_820_600 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=ML1 L=1 W=16 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 630 2 0 {name=l_1020_630 sig_type=std_logic lab=outp}
C {lab_pin.sym} 980 600 0 0 {name=l_980_600 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1020 570 2 0 {name=l_1020_570 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 600 2 0 {name=l_1020_600 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=ML2 L=1 W=16 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 630 2 0 {name=l_1220_630 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1180 600 0 0 {name=l_1180_600 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1220 570 2 0 {name=l_1220_570 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 600 2 0 {name=l_1220_600 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=IVP0 L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 630 2 0 {name=l_1420_630 sig_type=std_logic lab=b0_b}
C {lab_pin.sym} 1380 600 0 0 {name=l_1380_600 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1420 570 2 0 {name=l_1420_570 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 600 2 0 {name=l_1420_600 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=IVN0 L=0.15 W=0.5 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 2 0 {name=l_1620_570 sig_type=std_logic lab=b0_b}
C {lab_pin.sym} 1580 600 0 0 {name=l_1580_600 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1620 630 2 0 {name=l_1620_630 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 600 2 0 {name=l_1620_600 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=TN1N0 L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 2 0 {name=l_1820_570 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1780 600 0 0 {name=l_1780_600 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1820 630 2 0 {name=l_1820_630 sig_type=std_logic lab=gn1_0}
C {lab_pin.sym} 1820 600 2 0 {name=l_1820_600 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=TN1P0 L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 630 2 0 {name=l_2020_630 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1980 600 0 0 {name=l_1980_600 sig_type=std_logic lab=b0_b}
C {lab_pin.sym} 2020 570 2 0 {name=l_2020_570 sig_type=std_logic lab=gn1_0}
C {lab_pin.sym} 2020 600 2 0 {name=l_2020_600 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=PD10 L=0.15 W=0.5 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 570 2 0 {name=l_2220_570 sig_type=std_logic lab=gn1_0}
C {lab_pin.sym} 2180 600 0 0 {name=l_2180_600 sig_type=std_logic lab=b0_b}
C {lab_pin.sym} 2220 630 2 0 {name=l_2220_630 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 600 2 0 {name=l_2220_600 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=TN2N0 L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 2 0 {name=l_20_770 sig_type=std_logic lab=d2}
C {lab_pin.sym} -20 800 0 0 {name=l_-20_800 sig_type=std_logic lab=b0}
C {lab_pin.sym} 20 830 2 0 {name=l_20_830 sig_type=std_logic lab=gn2_0}
C {lab_pin.sym} 20 800 2 0 {name=l_20_800 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=TN2P0 L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 830 2 0 {name=l_220_830 sig_type=std_logic lab=d2}
C {lab_pin.sym} 180 800 0 0 {name=l_180_800 sig_type=std_logic lab=b0_b}
C {lab_pin.sym} 220 770 2 0 {name=l_220_770 sig_type=std_logic lab=gn2_0}
C {lab_pin.sym} 220 800 2 0 {name=l_220_800 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=PD20 L=0.15 W=0.5 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 2 0 {name=l_420_770 sig_type=std_logic lab=gn2_0}
C {lab_pin.sym} 380 800 0 0 {name=l_380_800 sig_type=std_logic lab=b0_b}
C {lab_pin.sym} 420 830 2 0 {name=l_420_830 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 800 2 0 {name=l_420_800 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MO1_0 L=2 W=6 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 2 0 {name=l_620_770 sig_type=std_logic lab=outp}
C {lab_pin.sym} 580 800 0 0 {name=l_580_800 sig_type=std_logic lab=gn1_0}
C {lab_pin.sym} 620 830 2 0 {name=l_620_830 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 800 2 0 {name=l_620_800 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MO2_0 L=2 W=6 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 2 0 {name=l_820_770 sig_type=std_logic lab=outn}
C {lab_pin.sym} 780 800 0 0 {name=l_780_800 sig_type=std_logic lab=gn2_0}
C {lab_pin.sym} 820 830 2 0 {name=l_820_830 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 800 2 0 {name=l_820_800 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=TPN0 L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 2 0 {name=l_1020_770 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 980 800 0 0 {name=l_980_800 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1020 830 2 0 {name=l_1020_830 sig_type=std_logic lab=gp_0}
C {lab_pin.sym} 1020 800 2 0 {name=l_1020_800 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=TPP0 L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 830 2 0 {name=l_1220_830 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1180 800 0 0 {name=l_1180_800 sig_type=std_logic lab=b0_b}
C {lab_pin.sym} 1220 770 2 0 {name=l_1220_770 sig_type=std_logic lab=gp_0}
C {lab_pin.sym} 1220 800 2 0 {name=l_1220_800 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=PU0 L=0.15 W=0.5 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 830 2 0 {name=l_1420_830 sig_type=std_logic lab=gp_0}
C {lab_pin.sym} 1380 800 0 0 {name=l_1380_800 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1420 770 2 0 {name=l_1420_770 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 800 2 0 {name=l_1420_800 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=ML1_0 L=1 W=16 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 830 2 0 {name=l_1620_830 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1580 800 0 0 {name=l_1580_800 sig_type=std_logic lab=gp_0}
C {lab_pin.sym} 1620 770 2 0 {name=l_1620_770 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 800 2 0 {name=l_1620_800 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=ML2_0 L=1 W=16 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 830 2 0 {name=l_1820_830 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1780 800 0 0 {name=l_1780_800 sig_type=std_logic lab=gp_0}
C {lab_pin.sym} 1820 770 2 0 {name=l_1820_770 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 800 2 0 {name=l_1820_800 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=IVP1 L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 830 2 0 {name=l_2020_830 sig_type=std_logic lab=b1_b}
C {lab_pin.sym} 1980 800 0 0 {name=l_1980_800 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2020 770 2 0 {name=l_2020_770 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 800 2 0 {name=l_2020_800 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 800 0 0 {name=IVN1 L=0.15 W=0.5 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 770 2 0 {name=l_2220_770 sig_type=std_logic lab=b1_b}
C {lab_pin.sym} 2180 800 0 0 {name=l_2180_800 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2220 830 2 0 {name=l_2220_830 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 800 2 0 {name=l_2220_800 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=TN1N1 L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 2 0 {name=l_20_970 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 1000 0 0 {name=l_-20_1000 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 1030 2 0 {name=l_20_1030 sig_type=std_logic lab=gn1_1}
C {lab_pin.sym} 20 1000 2 0 {name=l_20_1000 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=TN1P1 L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1030 2 0 {name=l_220_1030 sig_type=std_logic lab=d1}
C {lab_pin.sym} 180 1000 0 0 {name=l_180_1000 sig_type=std_logic lab=b1_b}
C {lab_pin.sym} 220 970 2 0 {name=l_220_970 sig_type=std_logic lab=gn1_1}
C {lab_pin.sym} 220 1000 2 0 {name=l_220_1000 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=PD11 L=0.15 W=0.5 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 2 0 {name=l_420_970 sig_type=std_logic lab=gn1_1}
C {lab_pin.sym} 380 1000 0 0 {name=l_380_1000 sig_type=std_logic lab=b1_b}
C {lab_pin.sym} 420 1030 2 0 {name=l_420_1030 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1000 2 0 {name=l_420_1000 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=TN2N1 L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 2 0 {name=l_620_970 sig_type=std_logic lab=d2}
C {lab_pin.sym} 580 1000 0 0 {name=l_580_1000 sig_type=std_logic lab=b1}
C {lab_pin.sym} 620 1030 2 0 {name=l_620_1030 sig_type=std_logic lab=gn2_1}
C {lab_pin.sym} 620 1000 2 0 {name=l_620_1000 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=TN2P1 L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1030 2 0 {name=l_820_1030 sig_type=std_logic lab=d2}
C {lab_pin.sym} 780 1000 0 0 {name=l_780_1000 sig_type=std_logic lab=b1_b}
C {lab_pin.sym} 820 970 2 0 {name=l_820_970 sig_type=std_logic lab=gn2_1}
C {lab_pin.sym} 820 1000 2 0 {name=l_820_1000 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=PD21 L=0.15 W=0.5 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 2 0 {name=l_1020_970 sig_type=std_logic lab=gn2_1}
C {lab_pin.sym} 980 1000 0 0 {name=l_980_1000 sig_type=std_logic lab=b1_b}
C {lab_pin.sym} 1020 1030 2 0 {name=l_1020_1030 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1000 2 0 {name=l_1020_1000 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MO1_1 L=2 W=6 nf=1 mult=2 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 2 0 {name=l_1220_970 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1180 1000 0 0 {name=l_1180_1000 sig_type=std_logic lab=gn1_1}
C {lab_pin.sym} 1220 1030 2 0 {name=l_1220_1030 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1000 2 0 {name=l_1220_1000 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=MO2_1 L=2 W=6 nf=1 mult=2 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 970 2 0 {name=l_1420_970 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1380 1000 0 0 {name=l_1380_1000 sig_type=std_logic lab=gn2_1}
C {lab_pin.sym} 1420 1030 2 0 {name=l_1420_1030 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1000 2 0 {name=l_1420_1000 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=TPN1 L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 970 2 0 {name=l_1620_970 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1580 1000 0 0 {name=l_1580_1000 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1620 1030 2 0 {name=l_1620_1030 sig_type=std_logic lab=gp_1}
C {lab_pin.sym} 1620 1000 2 0 {name=l_1620_1000 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=TPP1 L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1030 2 0 {name=l_1820_1030 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1780 1000 0 0 {name=l_1780_1000 sig_type=std_logic lab=b1_b}
C {lab_pin.sym} 1820 970 2 0 {name=l_1820_970 sig_type=std_logic lab=gp_1}
C {lab_pin.sym} 1820 1000 2 0 {name=l_1820_1000 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=PU1 L=0.15 W=0.5 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1030 2 0 {name=l_2020_1030 sig_type=std_logic lab=gp_1}
C {lab_pin.sym} 1980 1000 0 0 {name=l_1980_1000 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2020 970 2 0 {name=l_2020_970 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1000 2 0 {name=l_2020_1000 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1000 0 0 {name=ML1_1 L=1 W=16 nf=1 mult=2 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1030 2 0 {name=l_2220_1030 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2180 1000 0 0 {name=l_2180_1000 sig_type=std_logic lab=gp_1}
C {lab_pin.sym} 2220 970 2 0 {name=l_2220_970 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 1000 2 0 {name=l_2220_1000 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=ML2_1 L=1 W=16 nf=1 mult=2 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 2 0 {name=l_20_1230 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 1200 0 0 {name=l_-20_1200 sig_type=std_logic lab=gp_1}
C {lab_pin.sym} 20 1170 2 0 {name=l_20_1170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1200 2 0 {name=l_20_1200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=IVP2 L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1230 2 0 {name=l_220_1230 sig_type=std_logic lab=b2_b}
C {lab_pin.sym} 180 1200 0 0 {name=l_180_1200 sig_type=std_logic lab=b2}
C {lab_pin.sym} 220 1170 2 0 {name=l_220_1170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1200 2 0 {name=l_220_1200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=IVN2 L=0.15 W=0.5 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 2 0 {name=l_420_1170 sig_type=std_logic lab=b2_b}
C {lab_pin.sym} 380 1200 0 0 {name=l_380_1200 sig_type=std_logic lab=b2}
C {lab_pin.sym} 420 1230 2 0 {name=l_420_1230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1200 2 0 {name=l_420_1200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=TN1N2 L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 2 0 {name=l_620_1170 sig_type=std_logic lab=d1}
C {lab_pin.sym} 580 1200 0 0 {name=l_580_1200 sig_type=std_logic lab=b2}
C {lab_pin.sym} 620 1230 2 0 {name=l_620_1230 sig_type=std_logic lab=gn1_2}
C {lab_pin.sym} 620 1200 2 0 {name=l_620_1200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=TN1P2 L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1230 2 0 {name=l_820_1230 sig_type=std_logic lab=d1}
C {lab_pin.sym} 780 1200 0 0 {name=l_780_1200 sig_type=std_logic lab=b2_b}
C {lab_pin.sym} 820 1170 2 0 {name=l_820_1170 sig_type=std_logic lab=gn1_2}
C {lab_pin.sym} 820 1200 2 0 {name=l_820_1200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=PD12 L=0.15 W=0.5 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 2 0 {name=l_1020_1170 sig_type=std_logic lab=gn1_2}
C {lab_pin.sym} 980 1200 0 0 {name=l_980_1200 sig_type=std_logic lab=b2_b}
C {lab_pin.sym} 1020 1230 2 0 {name=l_1020_1230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1200 2 0 {name=l_1020_1200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=TN2N2 L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 2 0 {name=l_1220_1170 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1180 1200 0 0 {name=l_1180_1200 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1220 1230 2 0 {name=l_1220_1230 sig_type=std_logic lab=gn2_2}
C {lab_pin.sym} 1220 1200 2 0 {name=l_1220_1200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1200 0 0 {name=TN2P2 L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1230 2 0 {name=l_1420_1230 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1380 1200 0 0 {name=l_1380_1200 sig_type=std_logic lab=b2_b}
C {lab_pin.sym} 1420 1170 2 0 {name=l_1420_1170 sig_type=std_logic lab=gn2_2}
C {lab_pin.sym} 1420 1200 2 0 {name=l_1420_1200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=PD22 L=0.15 W=0.5 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 2 0 {name=l_1620_1170 sig_type=std_logic lab=gn2_2}
C {lab_pin.sym} 1580 1200 0 0 {name=l_1580_1200 sig_type=std_logic lab=b2_b}
C {lab_pin.sym} 1620 1230 2 0 {name=l_1620_1230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1200 2 0 {name=l_1620_1200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MO1_2 L=2 W=6 nf=1 mult=4 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 2 0 {name=l_1820_1170 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1780 1200 0 0 {name=l_1780_1200 sig_type=std_logic lab=gn1_2}
C {lab_pin.sym} 1820 1230 2 0 {name=l_1820_1230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1200 2 0 {name=l_1820_1200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MO2_2 L=2 W=6 nf=1 mult=4 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 2 0 {name=l_2020_1170 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1980 1200 0 0 {name=l_1980_1200 sig_type=std_logic lab=gn2_2}
C {lab_pin.sym} 2020 1230 2 0 {name=l_2020_1230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1200 2 0 {name=l_2020_1200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1200 0 0 {name=TPN2 L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1170 2 0 {name=l_2220_1170 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 2180 1200 0 0 {name=l_2180_1200 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2220 1230 2 0 {name=l_2220_1230 sig_type=std_logic lab=gp_2}
C {lab_pin.sym} 2220 1200 2 0 {name=l_2220_1200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=TPP2 L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1430 2 0 {name=l_20_1430 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} -20 1400 0 0 {name=l_-20_1400 sig_type=std_logic lab=b2_b}
C {lab_pin.sym} 20 1370 2 0 {name=l_20_1370 sig_type=std_logic lab=gp_2}
C {lab_pin.sym} 20 1400 2 0 {name=l_20_1400 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=PU2 L=0.15 W=0.5 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1430 2 0 {name=l_220_1430 sig_type=std_logic lab=gp_2}
C {lab_pin.sym} 180 1400 0 0 {name=l_180_1400 sig_type=std_logic lab=b2}
C {lab_pin.sym} 220 1370 2 0 {name=l_220_1370 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1400 2 0 {name=l_220_1400 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=ML1_2 L=1 W=16 nf=1 mult=4 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1430 2 0 {name=l_420_1430 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 1400 0 0 {name=l_380_1400 sig_type=std_logic lab=gp_2}
C {lab_pin.sym} 420 1370 2 0 {name=l_420_1370 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1400 2 0 {name=l_420_1400 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=ML2_2 L=1 W=16 nf=1 mult=4 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1430 2 0 {name=l_620_1430 sig_type=std_logic lab=outn}
C {lab_pin.sym} 580 1400 0 0 {name=l_580_1400 sig_type=std_logic lab=gp_2}
C {lab_pin.sym} 620 1370 2 0 {name=l_620_1370 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1400 2 0 {name=l_620_1400 sig_type=std_logic lab=vdd}
