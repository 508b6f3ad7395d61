* bias_tree_4: 4 PMOS cascode current sources (W=4 L=2 nf=2) on vbp1/vbp2 of the constant_gm_bias, one per ibn pin
.subckt bias_tree_4 vdd vbp1 vbp2 i0 i1 i2 i3
XMS0 x0 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=2 m=1
XMC0 i0 vbp2 x0 vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=2 m=1
XMS1 x1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=2 m=1
XMC1 i1 vbp2 x1 vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=2 m=1
XMS2 x2 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=2 m=1
XMC2 i2 vbp2 x2 vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=2 m=1
XMS3 x3 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=2 m=1
XMC3 i3 vbp2 x3 vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=2 m=1
.ends bias_tree_4
