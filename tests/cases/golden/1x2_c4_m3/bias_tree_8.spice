* bias_tree_8: 8 bias_branch cells (PMOS cascode, W=2 L=2 nf=1) on vbp1/vbp2 of the constant_gm_bias, one per ibn pin
.subckt bias_tree_8 vdd vss vbp1 vbp2 i0 i1 i2 i3 i4 i5 i6 i7
XB0 vdd vss vbp1 vbp2 i0 bias_branch
XB1 vdd vss vbp1 vbp2 i1 bias_branch
XB2 vdd vss vbp1 vbp2 i2 bias_branch
XB3 vdd vss vbp1 vbp2 i3 bias_branch
XB4 vdd vss vbp1 vbp2 i4 bias_branch
XB5 vdd vss vbp1 vbp2 i5 bias_branch
XB6 vdd vss vbp1 vbp2 i6 bias_branch
XB7 vdd vss vbp1 vbp2 i7 bias_branch
.ends bias_tree_8
