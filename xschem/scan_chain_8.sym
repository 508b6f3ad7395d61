v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -100 80 -100 80 180 -80 180 -80 -100 {}
T {@symname} -60 -120 0 0 0.25 0.25 {}
T {@name} 40 -120 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=clk dir=in}
L 4 -100 -80 -80 -80 {}
T {clk} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=din dir=in}
L 4 -100 -60 -80 -60 {}
T {din} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=dout dir=out}
L 4 -100 -40 -80 -40 {}
T {dout} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=q0 dir=out}
L 4 -100 -20 -80 -20 {}
T {q0} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=q1 dir=out}
L 4 -100 0 -80 0 {}
T {q1} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=q2 dir=out}
L 4 -100 20 -80 20 {}
T {q2} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=q3 dir=out}
L 4 -100 40 -80 40 {}
T {q3} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=q4 dir=out}
L 4 -100 60 -80 60 {}
T {q4} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=q5 dir=out}
L 4 -100 80 -80 80 {}
T {q5} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=q6 dir=out}
L 4 -100 100 -80 100 {}
T {q6} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=q7 dir=out}
L 4 -100 120 -80 120 {}
T {q7} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=vdd dir=inout}
L 4 -100 140 -80 140 {}
T {vdd} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=vss dir=inout}
L 4 -100 160 -80 160 {}
T {vss} -75 154 0 0 0.15 0.15 {}
