v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 160 80 160 {}
L 4 -80 -20 -80 160 {}
L 4 80 -20 80 160 {}
T {@symname} -60 -50 0 0 0.25 0.25 {}
T {@name} -60 -70 0 0 0.25 0.25 {}
B 5 -2.5 -22.5 2.5 -17.5 {name=vdd dir=inout}
T {vdd} 5 -26 0 0 0.15 0.15 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {vss} 5 154 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=inp dir=in}
T {inp} -75 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in}
T {inn} -75 14 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=outp dir=out}
T {outp} 50 -6 0 0 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=outn dir=out}
T {outn} 50 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vctrl dir=in}
T {vctrl} -75 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=ibn dir=in}
T {ibn} -75 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=b0 dir=in}
T {b0} -75 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=b1 dir=in}
T {b1} -75 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=b2 dir=in}
T {b2} -75 114 0 0 0.15 0.15 {}
