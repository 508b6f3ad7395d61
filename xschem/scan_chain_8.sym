v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 180 -80 180 -80 -20 {}
T {@symname} 0 185 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk dir=in}
L 4 -100 0 -80 0 {}
T {clk} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=din dir=in}
L 4 -100 20 -80 20 {}
T {din} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=dout dir=out}
L 4 100 0 80 0 {}
T {dout} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=q0 dir=out}
L 4 100 20 80 20 {}
T {q0} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=q1 dir=out}
L 4 100 40 80 40 {}
T {q1} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=q2 dir=out}
L 4 100 60 80 60 {}
T {q2} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=q3 dir=out}
L 4 100 80 80 80 {}
T {q3} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=q4 dir=out}
L 4 100 100 80 100 {}
T {q4} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=q5 dir=out}
L 4 100 120 80 120 {}
T {q5} 75 114 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=q6 dir=out}
L 4 100 140 80 140 {}
T {q6} 75 134 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=q7 dir=out}
L 4 100 160 80 160 {}
T {q7} 75 154 0 1 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vdd dir=inout}
L 4 -100 40 -80 40 {}
T {vdd} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vss dir=inout}
L 4 -100 60 -80 60 {}
T {vss} -75 54 0 0 0.2 0.2 {}
