* bias_startup: constant_gm_bias start-up, corner {{corner}}, {{temp}} C, final supply {{vdd}} V.
* One transient per supply waveform, each from 0 V (every node at 0 V: the zero-current state):
{% for s in supplies -%}
*   {{s.name}}: 0 -> {{vdd}} V linear in {{s.tramp_us}} us (VDD at 90 % at {{'%g' % (0.9 * s.tramp_us)}} us), held to {{s.tstop_us}} us, step {{s.tstep_ns}} ns
{% endfor -%}
* Fet junction geometry on every device (junction capacitance and leakage simulated).
* Both outputs into diode-connected nfets W={{wl}} L={{ll}} (as CAB ibn pins); the iout0
* current vs time is written to startup_<supply>.txt; ifinal_<supply> = mean over the last 2 us.
* Gear integration: with trapezoidal integration the 0 V probe current drifts for microseconds
* after the step while every node voltage has settled (an integration artefact, not a start-up).
{{lib}}
.temp {{temp}}
.option method=gear
.include {{netlist.constant_gm_bias}}
VDD vdd 0 pwl(0 0 {{supplies[0].tramp_us}}u {{vdd}} {{supplies[0].tstop_us}}u {{vdd}})
X1 vdd 0 vbp1 vbp2 vbn1 vbn2 o0 o1 constant_gm_bias
Vs0 o0 d0 0
XL0 d0 d0 0 0 sky130_fd_pr__nfet_01v8 W={{wl}} L={{ll}} nf=1
Vs1 o1 d1 0
XL1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 W={{wl}} L={{ll}} nf=1
.control
set wr_singlescale
set wr_vecnames
{% for s in supplies -%}
alter @VDD[pwl] = [ 0 0 {{s.tramp_us}}e-6 {{vdd}} {{s.tstop_us}}e-6 {{vdd}} ]
tran {{s.tstep_ns}}n {{s.tstop_us}}u 0 {{s.tstep_ns}}n
let iout = i(Vs0)
wrdata startup_{{s.name}}.txt iout
meas tran ifinal_{{s.name}} avg i(Vs0) from={{s.tstop_us - 2}}u to={{s.tstop_us}}u
{% endfor -%}
.endc
.end
