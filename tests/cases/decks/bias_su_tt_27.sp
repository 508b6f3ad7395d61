* bias_startup: constant_gm_bias start-up, corner tt, 27.0 C, final supply 1.8 V.
* One transient per supply waveform, each from 0 V (every node at 0 V: the zero-current state):
*   step: 0 -> 1.8 V linear in 0.001 us (VDD at 90 % at 0.0009 us), held to 40.001 us, step 10 ns
*   ramp1us: 0 -> 1.8 V linear in 1.0 us (VDD at 90 % at 0.9 us), held to 41.0 us, step 10 ns
*   ramp10us: 0 -> 1.8 V linear in 10.0 us (VDD at 90 % at 9 us), held to 50.0 us, step 20 ns
*   ramp100us: 0 -> 1.8 V linear in 100.0 us (VDD at 90 % at 90 us), held to 140.0 us, step 100 ns
* Fet junction geometry on every device (junction capacitance and leakage simulated).
* Both outputs into diode-connected nfets W=4.0 L=1.0 (as CAB ibn pins); the iout0
* current vs time is written to startup_<supply>.txt; ifinal_<supply> = mean over the last 2 us.
* Gear integration: with trapezoidal integration the 0 V probe current drifts for microseconds
* after the step while every node voltage has settled (an integration artefact, not a start-up).
.lib <PDK_ROOT>/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27.0
.option method=gear
.include <ROOT>/build/netlist/constant_gm_bias_junc.spice
VDD vdd 0 pwl(0 0 0.001u 1.8 40.001u 1.8)
X1 vdd 0 vbp1 vbp2 vbn1 vbn2 o0 o1 constant_gm_bias
Vs0 o0 d0 0
XL0 d0 d0 0 0 sky130_fd_pr__nfet_01v8 W=4.0 L=1.0 nf=1
Vs1 o1 d1 0
XL1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 W=4.0 L=1.0 nf=1
.control
set wr_singlescale
set wr_vecnames
alter @VDD[pwl] = [ 0 0 0.001e-6 1.8 40.001e-6 1.8 ]
tran 10n 40.001u 0 10n
let iout = i(Vs0)
wrdata startup_step.txt iout
meas tran ifinal_step avg i(Vs0) from=38.001u to=40.001u
alter @VDD[pwl] = [ 0 0 1.0e-6 1.8 41.0e-6 1.8 ]
tran 10n 41.0u 0 10n
let iout = i(Vs0)
wrdata startup_ramp1us.txt iout
meas tran ifinal_ramp1us avg i(Vs0) from=39.0u to=41.0u
alter @VDD[pwl] = [ 0 0 10.0e-6 1.8 50.0e-6 1.8 ]
tran 20n 50.0u 0 20n
let iout = i(Vs0)
wrdata startup_ramp10us.txt iout
meas tran ifinal_ramp10us avg i(Vs0) from=48.0u to=50.0u
alter @VDD[pwl] = [ 0 0 100.0e-6 1.8 140.0e-6 1.8 ]
tran 100n 140.0u 0 100n
let iout = i(Vs0)
wrdata startup_ramp100us.txt iout
meas tran ifinal_ramp100us avg i(Vs0) from=138.0u to=140.0u
.endc
.end
