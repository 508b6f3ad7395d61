v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -100 80 -100 80 20 -80 20 -80 -100 {}
T {@symname} -60 -120 0 0 0.25 0.25 {}
T {@name} 40 -120 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=a dir=inout}
L 4 -100 -80 -80 -80 {}
T {a} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=b dir=inout}
L 4 -100 -60 -80 -60 {}
T {b} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=en dir=in}
L 4 -100 -40 -80 -40 {}
T {en} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vdd dir=inout}
L 4 -100 -20 -80 -20 {}
T {vdd} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vss dir=inout}
L 4 -100 0 -80 0 {}
T {vss} -75 -6 0 0 0.15 0.15 {}
