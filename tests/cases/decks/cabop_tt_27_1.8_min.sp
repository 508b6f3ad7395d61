* cab_op: operating point of the CAB as tiled (current budget and headroom bench).
* Two transconductors (GmA, GmB, own KM bits, own trim, own enable), the op-amp in its reset
* configuration (each output tied to its virtual-ground input, as the CAB's rst switches do) and the
* CAB's three bias-tree branches (PMOS cascode sources on vbp1/vbp2, W=2.0 L=2 nf=1), all on the CAB
* supply vdd. The constant-gm bias core (once per array) runs from its own supply vddb.
* Inputs of both transconductors at vcm = 0.9 V. Conditions: tt, 27.0 C, 1.8 V.
* Reports: idd_ua (CAB supply: GmA + GmB + op-amp + branches), ia_ua/ib_ua/io_ua/ibr_ua (split), and
* per probed device hr_<label> = |Vds| - |Vdsat| (V), id_<label> (A).
.lib <PDK_ROOT>/sky130A/libs.tech/combined/sky130.lib.spice tt
.include <ROOT>/build/netlist/constant_gm_bias.spice
.include <ROOT>/build/netlist/transconductor.spice
.include <ROOT>/build/netlist/opamp.spice
.temp 27.0
.options gmin=1e-12 abstol=1e-13 reltol=1e-4 itl1=500
.nodeset v(xp)=0.9 v(xn)=0.9 v(outp)=0.9 v(outn)=0.9 v(xga.vx)=1.6 v(xgb.vx)=1.6 v(xga.s1)=0.27 v(xga.s2)=0.27 v(xgb.s1)=0.27 v(xgb.s2)=0.27 v(xoa.tail)=0.25 v(xoa.o1n)=1.1 v(xoa.o1p)=1.1
Vddb vddb 0 1.8
VDD vdd 0 1.8
VSA vdd vdda 0
VSB vdd vddg 0
VSO vdd vddo 0
VST vdd vddt 0
Vcm vcm 0 0.9
XBIAS vddb 0 vbp1 vbp2 vbn1 vbn2 vddb vddb constant_gm_bias

XMSa xa vbp1 vddt vddt sky130_fd_pr__pfet_01v8 L=2 W=2.0 nf=1 m=1
XMCa ibn_a vbp2 xa vddt sky130_fd_pr__pfet_01v8 L=2 W=2.0 nf=1 m=1
XMSb xb vbp1 vddt vddt sky130_fd_pr__pfet_01v8 L=2 W=2.0 nf=1 m=1
XMCb ibn_b vbp2 xb vddt sky130_fd_pr__pfet_01v8 L=2 W=2.0 nf=1 m=1
XMSo xo vbp1 vddt vddt sky130_fd_pr__pfet_01v8 L=2 W=2.0 nf=1 m=1
XMCo ibn_o vbp2 xo vddt sky130_fd_pr__pfet_01v8 L=2 W=2.0 nf=1 m=1
VCTA vctrl_a 0 0.0
VCTB vctrl_b 0 0.0
VENA en_a 0 1.8
VENB en_b 0 1.8
VKA0 ka0 0 0
VKA1 ka1 0 0
VKA2 ka2 0 0
VKB0 kb0 0 0
VKB1 kb1 0 0
VKB2 kb2 0 0

XGA vdda 0 vcm vcm xp xn vctrl_a ibn_a vcm en_a ka0 ka1 ka2 transconductor
XGB vddg 0 vcm vcm xp xn vctrl_b ibn_b vcm en_b kb0 kb1 kb2 transconductor
XOA vddo 0 xp xn vcm ibn_o outp outn opamp
VRP outp xn 0
VRN outn xp 0
.control
op
let idd = -1e6*i(vdd)
let ia = 1e6*i(vsa)
let ib = 1e6*i(vsb)
let io = 1e6*i(vso)
let it = 1e6*i(vst)
echo "MEAS idd_ua $&idd"
echo "MEAS ia_ua $&ia"
echo "MEAS ib_ua $&ib"
echo "MEAS io_ua $&io"
echo "MEAS ibr_ua $&it"
echo "MEAS vx_v $&v(xga.vx)"
echo "MEAS vxp_v $&v(xp)"
echo "MEAS vs_v $&v(xga.s1)"
echo "MEAS vgb_v $&v(xga.gb1)"
echo "MEAS vxn_v $&v(xn)"
let hr = abs(@m.xga.xmnp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xga.xmnp.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xga.xmnp.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_a_MNP $&hr"
echo "MEAS id_a_MNP $&idv"
let vov = abs(@m.xga.xmnp.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xga.xmnp.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xga.xmnp.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_a_MNP $&vov"
echo "MEAS vdsat_a_MNP $&vdsat"
let hr = abs(@m.xga.xmtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xga.xmtail.msky130_fd_pr__pfet_01v8[vdsat])
let idv = abs(@m.xga.xmtail.msky130_fd_pr__pfet_01v8[id])
echo "MEAS hr_a_MTAIL $&hr"
echo "MEAS id_a_MTAIL $&idv"
let vov = abs(@m.xga.xmtail.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xga.xmtail.msky130_fd_pr__pfet_01v8[vth])
let vdsat = abs(@m.xga.xmtail.msky130_fd_pr__pfet_01v8[vdsat])
echo "MEAS vov_a_MTAIL $&vov"
echo "MEAS vdsat_a_MTAIL $&vdsat"
let hr = abs(@m.xga.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xga.xm1.msky130_fd_pr__pfet_01v8[vdsat])
let idv = abs(@m.xga.xm1.msky130_fd_pr__pfet_01v8[id])
echo "MEAS hr_a_M1 $&hr"
echo "MEAS id_a_M1 $&idv"
let vov = abs(@m.xga.xm1.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xga.xm1.msky130_fd_pr__pfet_01v8[vth])
let vdsat = abs(@m.xga.xm1.msky130_fd_pr__pfet_01v8[vdsat])
echo "MEAS vov_a_M1 $&vov"
echo "MEAS vdsat_a_M1 $&vdsat"
let hr = abs(@m.xga.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xga.xm2.msky130_fd_pr__pfet_01v8[vdsat])
let idv = abs(@m.xga.xm2.msky130_fd_pr__pfet_01v8[id])
echo "MEAS hr_a_M2 $&hr"
echo "MEAS id_a_M2 $&idv"
let vov = abs(@m.xga.xm2.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xga.xm2.msky130_fd_pr__pfet_01v8[vth])
let vdsat = abs(@m.xga.xm2.msky130_fd_pr__pfet_01v8[vdsat])
echo "MEAS vov_a_M2 $&vov"
echo "MEAS vdsat_a_M2 $&vdsat"
let hr = abs(@m.xga.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xga.xm3.msky130_fd_pr__pfet_01v8[vdsat])
let idv = abs(@m.xga.xm3.msky130_fd_pr__pfet_01v8[id])
echo "MEAS hr_a_M3 $&hr"
echo "MEAS id_a_M3 $&idv"
let vov = abs(@m.xga.xm3.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xga.xm3.msky130_fd_pr__pfet_01v8[vth])
let vdsat = abs(@m.xga.xm3.msky130_fd_pr__pfet_01v8[vdsat])
echo "MEAS vov_a_M3 $&vov"
echo "MEAS vdsat_a_M3 $&vdsat"
let hr = abs(@m.xga.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xga.xm4.msky130_fd_pr__pfet_01v8[vdsat])
let idv = abs(@m.xga.xm4.msky130_fd_pr__pfet_01v8[id])
echo "MEAS hr_a_M4 $&hr"
echo "MEAS id_a_M4 $&idv"
let vov = abs(@m.xga.xm4.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xga.xm4.msky130_fd_pr__pfet_01v8[vth])
let vdsat = abs(@m.xga.xm4.msky130_fd_pr__pfet_01v8[vdsat])
echo "MEAS vov_a_M4 $&vov"
echo "MEAS vdsat_a_M4 $&vdsat"
let hr = abs(@m.xga.xfa1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xga.xfa1.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xga.xfa1.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_a_FA1 $&hr"
echo "MEAS id_a_FA1 $&idv"
let vov = abs(@m.xga.xfa1.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xga.xfa1.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xga.xfa1.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_a_FA1 $&vov"
echo "MEAS vdsat_a_FA1 $&vdsat"
let hr = abs(@m.xga.xfa2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xga.xfa2.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xga.xfa2.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_a_FA2 $&hr"
echo "MEAS id_a_FA2 $&idv"
let vov = abs(@m.xga.xfa2.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xga.xfa2.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xga.xfa2.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_a_FA2 $&vov"
echo "MEAS vdsat_a_FA2 $&vdsat"
let hr = abs(@m.xga.xsa1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xga.xsa1.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xga.xsa1.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_a_SA1 $&hr"
echo "MEAS id_a_SA1 $&idv"
let vov = abs(@m.xga.xsa1.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xga.xsa1.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xga.xsa1.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_a_SA1 $&vov"
echo "MEAS vdsat_a_SA1 $&vdsat"
let hr = abs(@m.xga.xsa2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xga.xsa2.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xga.xsa2.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_a_SA2 $&hr"
echo "MEAS id_a_SA2 $&idv"
let vov = abs(@m.xga.xsa2.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xga.xsa2.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xga.xsa2.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_a_SA2 $&vov"
echo "MEAS vdsat_a_SA2 $&vdsat"
let hr = abs(@m.xga.xpm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xga.xpm1.msky130_fd_pr__pfet_01v8[vdsat])
let idv = abs(@m.xga.xpm1.msky130_fd_pr__pfet_01v8[id])
echo "MEAS hr_a_PM1 $&hr"
echo "MEAS id_a_PM1 $&idv"
let vov = abs(@m.xga.xpm1.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xga.xpm1.msky130_fd_pr__pfet_01v8[vth])
let vdsat = abs(@m.xga.xpm1.msky130_fd_pr__pfet_01v8[vdsat])
echo "MEAS vov_a_PM1 $&vov"
echo "MEAS vdsat_a_PM1 $&vdsat"
let hr = abs(@m.xga.xpm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xga.xpm2.msky130_fd_pr__pfet_01v8[vdsat])
let idv = abs(@m.xga.xpm2.msky130_fd_pr__pfet_01v8[id])
echo "MEAS hr_a_PM2 $&hr"
echo "MEAS id_a_PM2 $&idv"
let vov = abs(@m.xga.xpm2.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xga.xpm2.msky130_fd_pr__pfet_01v8[vth])
let vdsat = abs(@m.xga.xpm2.msky130_fd_pr__pfet_01v8[vdsat])
echo "MEAS vov_a_PM2 $&vov"
echo "MEAS vdsat_a_PM2 $&vdsat"
let hr = abs(@m.xga.xst.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xga.xst.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xga.xst.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_a_ST $&hr"
echo "MEAS id_a_ST $&idv"
let vov = abs(@m.xga.xst.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xga.xst.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xga.xst.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_a_ST $&vov"
echo "MEAS vdsat_a_ST $&vdsat"
let hr = abs(@m.xga.xsta.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xga.xsta.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xga.xsta.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_a_STA $&hr"
echo "MEAS id_a_STA $&idv"
let vov = abs(@m.xga.xsta.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xga.xsta.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xga.xsta.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_a_STA $&vov"
echo "MEAS vdsat_a_STA $&vdsat"
let hr = abs(@m.xga.xstb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xga.xstb.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xga.xstb.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_a_STB $&hr"
echo "MEAS id_a_STB $&idv"
let vov = abs(@m.xga.xstb.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xga.xstb.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xga.xstb.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_a_STB $&vov"
echo "MEAS vdsat_a_STB $&vdsat"
let hr = abs(@m.xga.xpt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xga.xpt1.msky130_fd_pr__pfet_01v8[vdsat])
let idv = abs(@m.xga.xpt1.msky130_fd_pr__pfet_01v8[id])
echo "MEAS hr_a_PT1 $&hr"
echo "MEAS id_a_PT1 $&idv"
let vov = abs(@m.xga.xpt1.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xga.xpt1.msky130_fd_pr__pfet_01v8[vth])
let vdsat = abs(@m.xga.xpt1.msky130_fd_pr__pfet_01v8[vdsat])
echo "MEAS vov_a_PT1 $&vov"
echo "MEAS vdsat_a_PT1 $&vdsat"
let hr = abs(@m.xga.xpt2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xga.xpt2.msky130_fd_pr__pfet_01v8[vdsat])
let idv = abs(@m.xga.xpt2.msky130_fd_pr__pfet_01v8[id])
echo "MEAS hr_a_PT2 $&hr"
echo "MEAS id_a_PT2 $&idv"
let vov = abs(@m.xga.xpt2.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xga.xpt2.msky130_fd_pr__pfet_01v8[vth])
let vdsat = abs(@m.xga.xpt2.msky130_fd_pr__pfet_01v8[vdsat])
echo "MEAS vov_a_PT2 $&vov"
echo "MEAS vdsat_a_PT2 $&vdsat"
let hr = abs(@m.xga.xct1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xga.xct1.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xga.xct1.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_a_CT1 $&hr"
echo "MEAS id_a_CT1 $&idv"
let vov = abs(@m.xga.xct1.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xga.xct1.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xga.xct1.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_a_CT1 $&vov"
echo "MEAS vdsat_a_CT1 $&vdsat"
let hr = abs(@m.xga.xct2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xga.xct2.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xga.xct2.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_a_CT2 $&hr"
echo "MEAS id_a_CT2 $&idv"
let vov = abs(@m.xga.xct2.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xga.xct2.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xga.xct2.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_a_CT2 $&vov"
echo "MEAS vdsat_a_CT2 $&vdsat"
let hr = abs(@m.xga.xcp1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xga.xcp1.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xga.xcp1.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_a_CP1 $&hr"
echo "MEAS id_a_CP1 $&idv"
let vov = abs(@m.xga.xcp1.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xga.xcp1.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xga.xcp1.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_a_CP1 $&vov"
echo "MEAS vdsat_a_CP1 $&vdsat"
let hr = abs(@m.xga.xcr1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xga.xcr1.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xga.xcr1.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_a_CR1 $&hr"
echo "MEAS id_a_CR1 $&idv"
let vov = abs(@m.xga.xcr1.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xga.xcr1.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xga.xcr1.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_a_CR1 $&vov"
echo "MEAS vdsat_a_CR1 $&vdsat"
let hr = abs(@m.xga.xcp2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xga.xcp2.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xga.xcp2.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_a_CP2 $&hr"
echo "MEAS id_a_CP2 $&idv"
let vov = abs(@m.xga.xcp2.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xga.xcp2.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xga.xcp2.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_a_CP2 $&vov"
echo "MEAS vdsat_a_CP2 $&vdsat"
let hr = abs(@m.xga.xcr2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xga.xcr2.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xga.xcr2.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_a_CR2 $&hr"
echo "MEAS id_a_CR2 $&idv"
let vov = abs(@m.xga.xcr2.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xga.xcr2.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xga.xcr2.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_a_CR2 $&vov"
echo "MEAS vdsat_a_CR2 $&vdsat"
let hr = abs(@m.xga.xpsr.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xga.xpsr.msky130_fd_pr__pfet_01v8[vdsat])
let idv = abs(@m.xga.xpsr.msky130_fd_pr__pfet_01v8[id])
echo "MEAS hr_a_PSR $&hr"
echo "MEAS id_a_PSR $&idv"
let vov = abs(@m.xga.xpsr.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xga.xpsr.msky130_fd_pr__pfet_01v8[vth])
let vdsat = abs(@m.xga.xpsr.msky130_fd_pr__pfet_01v8[vdsat])
echo "MEAS vov_a_PSR $&vov"
echo "MEAS vdsat_a_PSR $&vdsat"
let hr = abs(@m.xga.xms1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xga.xms1.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xga.xms1.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_a_MS1 $&hr"
echo "MEAS id_a_MS1 $&idv"
let vov = abs(@m.xga.xms1.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xga.xms1.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xga.xms1.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_a_MS1 $&vov"
echo "MEAS vdsat_a_MS1 $&vdsat"
let hr = abs(@m.xga.xms2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xga.xms2.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xga.xms2.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_a_MS2 $&hr"
echo "MEAS id_a_MS2 $&idv"
let vov = abs(@m.xga.xms2.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xga.xms2.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xga.xms2.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_a_MS2 $&vov"
echo "MEAS vdsat_a_MS2 $&vdsat"
let hr = abs(@m.xga.xmo1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xga.xmo1.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xga.xmo1.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_a_MO1 $&hr"
echo "MEAS id_a_MO1 $&idv"
let vov = abs(@m.xga.xmo1.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xga.xmo1.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xga.xmo1.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_a_MO1 $&vov"
echo "MEAS vdsat_a_MO1 $&vdsat"
let hr = abs(@m.xga.xmo2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xga.xmo2.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xga.xmo2.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_a_MO2 $&hr"
echo "MEAS id_a_MO2 $&idv"
let vov = abs(@m.xga.xmo2.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xga.xmo2.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xga.xmo2.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_a_MO2 $&vov"
echo "MEAS vdsat_a_MO2 $&vdsat"
let hr = abs(@m.xga.xml1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xga.xml1.msky130_fd_pr__pfet_01v8[vdsat])
let idv = abs(@m.xga.xml1.msky130_fd_pr__pfet_01v8[id])
echo "MEAS hr_a_ML1 $&hr"
echo "MEAS id_a_ML1 $&idv"
let vov = abs(@m.xga.xml1.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xga.xml1.msky130_fd_pr__pfet_01v8[vth])
let vdsat = abs(@m.xga.xml1.msky130_fd_pr__pfet_01v8[vdsat])
echo "MEAS vov_a_ML1 $&vov"
echo "MEAS vdsat_a_ML1 $&vdsat"
let hr = abs(@m.xga.xml2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xga.xml2.msky130_fd_pr__pfet_01v8[vdsat])
let idv = abs(@m.xga.xml2.msky130_fd_pr__pfet_01v8[id])
echo "MEAS hr_a_ML2 $&hr"
echo "MEAS id_a_ML2 $&idv"
let vov = abs(@m.xga.xml2.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xga.xml2.msky130_fd_pr__pfet_01v8[vth])
let vdsat = abs(@m.xga.xml2.msky130_fd_pr__pfet_01v8[vdsat])
echo "MEAS vov_a_ML2 $&vov"
echo "MEAS vdsat_a_ML2 $&vdsat"
let hr = abs(@m.xga.xmo1_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xga.xmo1_0.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xga.xmo1_0.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_a_MO1_0 $&hr"
echo "MEAS id_a_MO1_0 $&idv"
let vov = abs(@m.xga.xmo1_0.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xga.xmo1_0.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xga.xmo1_0.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_a_MO1_0 $&vov"
echo "MEAS vdsat_a_MO1_0 $&vdsat"
let hr = abs(@m.xga.xmo2_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xga.xmo2_0.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xga.xmo2_0.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_a_MO2_0 $&hr"
echo "MEAS id_a_MO2_0 $&idv"
let vov = abs(@m.xga.xmo2_0.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xga.xmo2_0.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xga.xmo2_0.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_a_MO2_0 $&vov"
echo "MEAS vdsat_a_MO2_0 $&vdsat"
let hr = abs(@m.xga.xml1_0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xga.xml1_0.msky130_fd_pr__pfet_01v8[vdsat])
let idv = abs(@m.xga.xml1_0.msky130_fd_pr__pfet_01v8[id])
echo "MEAS hr_a_ML1_0 $&hr"
echo "MEAS id_a_ML1_0 $&idv"
let vov = abs(@m.xga.xml1_0.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xga.xml1_0.msky130_fd_pr__pfet_01v8[vth])
let vdsat = abs(@m.xga.xml1_0.msky130_fd_pr__pfet_01v8[vdsat])
echo "MEAS vov_a_ML1_0 $&vov"
echo "MEAS vdsat_a_ML1_0 $&vdsat"
let hr = abs(@m.xga.xml2_0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xga.xml2_0.msky130_fd_pr__pfet_01v8[vdsat])
let idv = abs(@m.xga.xml2_0.msky130_fd_pr__pfet_01v8[id])
echo "MEAS hr_a_ML2_0 $&hr"
echo "MEAS id_a_ML2_0 $&idv"
let vov = abs(@m.xga.xml2_0.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xga.xml2_0.msky130_fd_pr__pfet_01v8[vth])
let vdsat = abs(@m.xga.xml2_0.msky130_fd_pr__pfet_01v8[vdsat])
echo "MEAS vov_a_ML2_0 $&vov"
echo "MEAS vdsat_a_ML2_0 $&vdsat"
let hr = abs(@m.xga.xmo1_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xga.xmo1_1.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xga.xmo1_1.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_a_MO1_1 $&hr"
echo "MEAS id_a_MO1_1 $&idv"
let vov = abs(@m.xga.xmo1_1.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xga.xmo1_1.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xga.xmo1_1.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_a_MO1_1 $&vov"
echo "MEAS vdsat_a_MO1_1 $&vdsat"
let hr = abs(@m.xga.xmo2_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xga.xmo2_1.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xga.xmo2_1.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_a_MO2_1 $&hr"
echo "MEAS id_a_MO2_1 $&idv"
let vov = abs(@m.xga.xmo2_1.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xga.xmo2_1.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xga.xmo2_1.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_a_MO2_1 $&vov"
echo "MEAS vdsat_a_MO2_1 $&vdsat"
let hr = abs(@m.xga.xml1_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xga.xml1_1.msky130_fd_pr__pfet_01v8[vdsat])
let idv = abs(@m.xga.xml1_1.msky130_fd_pr__pfet_01v8[id])
echo "MEAS hr_a_ML1_1 $&hr"
echo "MEAS id_a_ML1_1 $&idv"
let vov = abs(@m.xga.xml1_1.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xga.xml1_1.msky130_fd_pr__pfet_01v8[vth])
let vdsat = abs(@m.xga.xml1_1.msky130_fd_pr__pfet_01v8[vdsat])
echo "MEAS vov_a_ML1_1 $&vov"
echo "MEAS vdsat_a_ML1_1 $&vdsat"
let hr = abs(@m.xga.xml2_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xga.xml2_1.msky130_fd_pr__pfet_01v8[vdsat])
let idv = abs(@m.xga.xml2_1.msky130_fd_pr__pfet_01v8[id])
echo "MEAS hr_a_ML2_1 $&hr"
echo "MEAS id_a_ML2_1 $&idv"
let vov = abs(@m.xga.xml2_1.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xga.xml2_1.msky130_fd_pr__pfet_01v8[vth])
let vdsat = abs(@m.xga.xml2_1.msky130_fd_pr__pfet_01v8[vdsat])
echo "MEAS vov_a_ML2_1 $&vov"
echo "MEAS vdsat_a_ML2_1 $&vdsat"
let hr = abs(@m.xga.xmo1_2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xga.xmo1_2.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xga.xmo1_2.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_a_MO1_2 $&hr"
echo "MEAS id_a_MO1_2 $&idv"
let vov = abs(@m.xga.xmo1_2.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xga.xmo1_2.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xga.xmo1_2.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_a_MO1_2 $&vov"
echo "MEAS vdsat_a_MO1_2 $&vdsat"
let hr = abs(@m.xga.xmo2_2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xga.xmo2_2.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xga.xmo2_2.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_a_MO2_2 $&hr"
echo "MEAS id_a_MO2_2 $&idv"
let vov = abs(@m.xga.xmo2_2.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xga.xmo2_2.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xga.xmo2_2.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_a_MO2_2 $&vov"
echo "MEAS vdsat_a_MO2_2 $&vdsat"
let hr = abs(@m.xga.xml1_2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xga.xml1_2.msky130_fd_pr__pfet_01v8[vdsat])
let idv = abs(@m.xga.xml1_2.msky130_fd_pr__pfet_01v8[id])
echo "MEAS hr_a_ML1_2 $&hr"
echo "MEAS id_a_ML1_2 $&idv"
let vov = abs(@m.xga.xml1_2.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xga.xml1_2.msky130_fd_pr__pfet_01v8[vth])
let vdsat = abs(@m.xga.xml1_2.msky130_fd_pr__pfet_01v8[vdsat])
echo "MEAS vov_a_ML1_2 $&vov"
echo "MEAS vdsat_a_ML1_2 $&vdsat"
let hr = abs(@m.xga.xml2_2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xga.xml2_2.msky130_fd_pr__pfet_01v8[vdsat])
let idv = abs(@m.xga.xml2_2.msky130_fd_pr__pfet_01v8[id])
echo "MEAS hr_a_ML2_2 $&hr"
echo "MEAS id_a_ML2_2 $&idv"
let vov = abs(@m.xga.xml2_2.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xga.xml2_2.msky130_fd_pr__pfet_01v8[vth])
let vdsat = abs(@m.xga.xml2_2.msky130_fd_pr__pfet_01v8[vdsat])
echo "MEAS vov_a_ML2_2 $&vov"
echo "MEAS vdsat_a_ML2_2 $&vdsat"
let hr = abs(@m.xoa.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xoa.xmt.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xoa.xmt.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_o_MT $&hr"
echo "MEAS id_o_MT $&idv"
let vov = abs(@m.xoa.xmt.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xoa.xmt.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xoa.xmt.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_o_MT $&vov"
echo "MEAS vdsat_o_MT $&vdsat"
let hr = abs(@m.xoa.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xoa.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xoa.xm1.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_o_M1 $&hr"
echo "MEAS id_o_M1 $&idv"
let vov = abs(@m.xoa.xm1.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xoa.xm1.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xoa.xm1.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_o_M1 $&vov"
echo "MEAS vdsat_o_M1 $&vdsat"
let hr = abs(@m.xoa.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xoa.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xoa.xm2.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_o_M2 $&hr"
echo "MEAS id_o_M2 $&idv"
let vov = abs(@m.xoa.xm2.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xoa.xm2.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xoa.xm2.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_o_M2 $&vov"
echo "MEAS vdsat_o_M2 $&vdsat"
let hr = abs(@m.xoa.xm3c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xoa.xm3c.msky130_fd_pr__pfet_01v8[vdsat])
let idv = abs(@m.xoa.xm3c.msky130_fd_pr__pfet_01v8[id])
echo "MEAS hr_o_M3c $&hr"
echo "MEAS id_o_M3c $&idv"
let vov = abs(@m.xoa.xm3c.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xoa.xm3c.msky130_fd_pr__pfet_01v8[vth])
let vdsat = abs(@m.xoa.xm3c.msky130_fd_pr__pfet_01v8[vdsat])
echo "MEAS vov_o_M3c $&vov"
echo "MEAS vdsat_o_M3c $&vdsat"
let hr = abs(@m.xoa.xm4c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xoa.xm4c.msky130_fd_pr__pfet_01v8[vdsat])
let idv = abs(@m.xoa.xm4c.msky130_fd_pr__pfet_01v8[id])
echo "MEAS hr_o_M4c $&hr"
echo "MEAS id_o_M4c $&idv"
let vov = abs(@m.xoa.xm4c.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xoa.xm4c.msky130_fd_pr__pfet_01v8[vth])
let vdsat = abs(@m.xoa.xm4c.msky130_fd_pr__pfet_01v8[vdsat])
echo "MEAS vov_o_M4c $&vov"
echo "MEAS vdsat_o_M4c $&vdsat"
let hr = abs(@m.xoa.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xoa.xm5.msky130_fd_pr__pfet_01v8[vdsat])
let idv = abs(@m.xoa.xm5.msky130_fd_pr__pfet_01v8[id])
echo "MEAS hr_o_M5 $&hr"
echo "MEAS id_o_M5 $&idv"
let vov = abs(@m.xoa.xm5.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xoa.xm5.msky130_fd_pr__pfet_01v8[vth])
let vdsat = abs(@m.xoa.xm5.msky130_fd_pr__pfet_01v8[vdsat])
echo "MEAS vov_o_M5 $&vov"
echo "MEAS vdsat_o_M5 $&vdsat"
let hr = abs(@m.xoa.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xoa.xm6.msky130_fd_pr__pfet_01v8[vdsat])
let idv = abs(@m.xoa.xm6.msky130_fd_pr__pfet_01v8[id])
echo "MEAS hr_o_M6 $&hr"
echo "MEAS id_o_M6 $&idv"
let vov = abs(@m.xoa.xm6.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xoa.xm6.msky130_fd_pr__pfet_01v8[vth])
let vdsat = abs(@m.xoa.xm6.msky130_fd_pr__pfet_01v8[vdsat])
echo "MEAS vov_o_M6 $&vov"
echo "MEAS vdsat_o_M6 $&vdsat"
let hr = abs(@m.xoa.xms1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xoa.xms1.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xoa.xms1.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_o_MS1 $&hr"
echo "MEAS id_o_MS1 $&idv"
let vov = abs(@m.xoa.xms1.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xoa.xms1.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xoa.xms1.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_o_MS1 $&vov"
echo "MEAS vdsat_o_MS1 $&vdsat"
let hr = abs(@m.xoa.xms2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xoa.xms2.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xoa.xms2.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_o_MS2 $&hr"
echo "MEAS id_o_MS2 $&idv"
let vov = abs(@m.xoa.xms2.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xoa.xms2.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xoa.xms2.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_o_MS2 $&vov"
echo "MEAS vdsat_o_MS2 $&vdsat"
let hr = abs(@m.xoa.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xoa.xm7.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xoa.xm7.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_o_M7 $&hr"
echo "MEAS id_o_M7 $&idv"
let vov = abs(@m.xoa.xm7.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xoa.xm7.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xoa.xm7.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_o_M7 $&vov"
echo "MEAS vdsat_o_M7 $&vdsat"
let hr = abs(@m.xoa.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xoa.xm8.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xoa.xm8.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_o_M8 $&hr"
echo "MEAS id_o_M8 $&idv"
let vov = abs(@m.xoa.xm8.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xoa.xm8.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xoa.xm8.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_o_M8 $&vov"
echo "MEAS vdsat_o_M8 $&vdsat"
let hr = abs(@m.xoa.xmta.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xoa.xmta.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xoa.xmta.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_o_MTA $&hr"
echo "MEAS id_o_MTA $&idv"
let vov = abs(@m.xoa.xmta.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xoa.xmta.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xoa.xmta.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_o_MTA $&vov"
echo "MEAS vdsat_o_MTA $&vdsat"
let hr = abs(@m.xoa.xmtb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xoa.xmtb.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xoa.xmtb.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_o_MTB $&hr"
echo "MEAS id_o_MTB $&idv"
let vov = abs(@m.xoa.xmtb.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xoa.xmtb.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xoa.xmtb.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_o_MTB $&vov"
echo "MEAS vdsat_o_MTB $&vdsat"
let hr = abs(@m.xoa.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xoa.xm9.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xoa.xm9.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_o_M9 $&hr"
echo "MEAS id_o_M9 $&idv"
let vov = abs(@m.xoa.xm9.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xoa.xm9.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xoa.xm9.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_o_M9 $&vov"
echo "MEAS vdsat_o_M9 $&vdsat"
let hr = abs(@m.xoa.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xoa.xm10.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xoa.xm10.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_o_M10 $&hr"
echo "MEAS id_o_M10 $&idv"
let vov = abs(@m.xoa.xm10.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xoa.xm10.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xoa.xm10.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_o_M10 $&vov"
echo "MEAS vdsat_o_M10 $&vdsat"
let hr = abs(@m.xoa.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xoa.xm11.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xoa.xm11.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_o_M11 $&hr"
echo "MEAS id_o_M11 $&idv"
let vov = abs(@m.xoa.xm11.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xoa.xm11.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xoa.xm11.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_o_M11 $&vov"
echo "MEAS vdsat_o_M11 $&vdsat"
let hr = abs(@m.xoa.xm12.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xoa.xm12.msky130_fd_pr__nfet_01v8[vdsat])
let idv = abs(@m.xoa.xm12.msky130_fd_pr__nfet_01v8[id])
echo "MEAS hr_o_M12 $&hr"
echo "MEAS id_o_M12 $&idv"
let vov = abs(@m.xoa.xm12.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xoa.xm12.msky130_fd_pr__nfet_01v8[vth])
let vdsat = abs(@m.xoa.xm12.msky130_fd_pr__nfet_01v8[vdsat])
echo "MEAS vov_o_M12 $&vov"
echo "MEAS vdsat_o_M12 $&vdsat"
let hr = abs(@m.xoa.xm17.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xoa.xm17.msky130_fd_pr__pfet_01v8[vdsat])
let idv = abs(@m.xoa.xm17.msky130_fd_pr__pfet_01v8[id])
echo "MEAS hr_o_M17 $&hr"
echo "MEAS id_o_M17 $&idv"
let vov = abs(@m.xoa.xm17.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xoa.xm17.msky130_fd_pr__pfet_01v8[vth])
let vdsat = abs(@m.xoa.xm17.msky130_fd_pr__pfet_01v8[vdsat])
echo "MEAS vov_o_M17 $&vov"
echo "MEAS vdsat_o_M17 $&vdsat"
let hr = abs(@m.xmsa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xmsa.msky130_fd_pr__pfet_01v8[vdsat])
let idv = abs(@m.xmsa.msky130_fd_pr__pfet_01v8[id])
echo "MEAS hr_t_MSa $&hr"
echo "MEAS id_t_MSa $&idv"
let vov = abs(@m.xmsa.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xmsa.msky130_fd_pr__pfet_01v8[vth])
let vdsat = abs(@m.xmsa.msky130_fd_pr__pfet_01v8[vdsat])
echo "MEAS vov_t_MSa $&vov"
echo "MEAS vdsat_t_MSa $&vdsat"
let hr = abs(@m.xmca.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xmca.msky130_fd_pr__pfet_01v8[vdsat])
let idv = abs(@m.xmca.msky130_fd_pr__pfet_01v8[id])
echo "MEAS hr_t_MCa $&hr"
echo "MEAS id_t_MCa $&idv"
let vov = abs(@m.xmca.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xmca.msky130_fd_pr__pfet_01v8[vth])
let vdsat = abs(@m.xmca.msky130_fd_pr__pfet_01v8[vdsat])
echo "MEAS vov_t_MCa $&vov"
echo "MEAS vdsat_t_MCa $&vdsat"
let hr = abs(@m.xmso.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xmso.msky130_fd_pr__pfet_01v8[vdsat])
let idv = abs(@m.xmso.msky130_fd_pr__pfet_01v8[id])
echo "MEAS hr_t_MSo $&hr"
echo "MEAS id_t_MSo $&idv"
let vov = abs(@m.xmso.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xmso.msky130_fd_pr__pfet_01v8[vth])
let vdsat = abs(@m.xmso.msky130_fd_pr__pfet_01v8[vdsat])
echo "MEAS vov_t_MSo $&vov"
echo "MEAS vdsat_t_MSo $&vdsat"
let hr = abs(@m.xmco.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xmco.msky130_fd_pr__pfet_01v8[vdsat])
let idv = abs(@m.xmco.msky130_fd_pr__pfet_01v8[id])
echo "MEAS hr_t_MCo $&hr"
echo "MEAS id_t_MCo $&idv"
let vov = abs(@m.xmco.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xmco.msky130_fd_pr__pfet_01v8[vth])
let vdsat = abs(@m.xmco.msky130_fd_pr__pfet_01v8[vdsat])
echo "MEAS vov_t_MCo $&vov"
echo "MEAS vdsat_t_MCo $&vdsat"
quit
.endc
.end
