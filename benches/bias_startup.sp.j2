* bias_startup: constant_gm_bias start-up, corner {{corner}}, {{temp}} C, final supply {{vdd}} V.
* Supply ramps 0 -> {{vdd}} V in {{tramp_us}} us (linear), then held until {{tstop_us}} us.
* At t=0 every node is at 0 V: the start is from the zero-current state.
* Both outputs into diode-connected nfets W={{wl}} L={{ll}} (as CAB ibn pins);
* iout0 current vs time written to startup.txt; ifinal = mean over the last 2 us.
{{lib}}
.temp {{temp}}
.include {{netlist.constant_gm_bias}}
VDD vdd 0 pwl(0 0 {{tramp_us}}u {{vdd}} {{tstop_us}}u {{vdd}})
X1 vdd 0 vbp1 vbp2 vbn1 vbn2 o0 o1 constant_gm_bias
Vs0 o0 d0 0
XL0 d0 d0 0 0 sky130_fd_pr__nfet_01v8 W={{wl}} L={{ll}} nf=1
Vs1 o1 d1 0
XL1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 W={{wl}} L={{ll}} nf=1
.control
set wr_singlescale
set wr_vecnames
tran {{tstep_ns}}n {{tstop_us}}u 0 {{tstep_ns}}n
let iout = i(Vs0)
wrdata startup.txt iout
meas tran ifinal avg i(Vs0) from={{tstop_us - 2}}u to={{tstop_us}}u
.endc
.end
