* bias_tree_16: 16 bias_branch cells (PMOS cascode, W=2 L=2 nf=1) on vbp1/vbp2 of the constant_gm_bias, one per ibn pin
.subckt bias_tree_16 vdd vss vbp1 vbp2 i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15
XB0 vdd vss vbp1 vbp2 i0 bias_branch
XB1 vdd vss vbp1 vbp2 i1 bias_branch
XB2 vdd vss vbp1 vbp2 i2 bias_branch
XB3 vdd vss vbp1 vbp2 i3 bias_branch
XB4 vdd vss vbp1 vbp2 i4 bias_branch
XB5 vdd vss vbp1 vbp2 i5 bias_branch
XB6 vdd vss vbp1 vbp2 i6 bias_branch
XB7 vdd vss vbp1 vbp2 i7 bias_branch
XB8 vdd vss vbp1 vbp2 i8 bias_branch
XB9 vdd vss vbp1 vbp2 i9 bias_branch
XB10 vdd vss vbp1 vbp2 i10 bias_branch
XB11 vdd vss vbp1 vbp2 i11 bias_branch
XB12 vdd vss vbp1 vbp2 i12 bias_branch
XB13 vdd vss vbp1 vbp2 i13 bias_branch
XB14 vdd vss vbp1 vbp2 i14 bias_branch
XB15 vdd vss vbp1 vbp2 i15 bias_branch
.ends bias_tree_16
