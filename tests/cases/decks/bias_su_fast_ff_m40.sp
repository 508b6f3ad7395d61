* bias_startup: constant_gm_bias start-up, corner ff, -40.0 C, final supply 1.8 V.
* Supply ramps 0 -> 1.8 V in 1.0 us (linear), then held until 41.0 us.
* At t=0 every node is at 0 V: the start is from the zero-current state.
* Both outputs into diode-connected nfets W=4.0 L=1.0 (as CAB ibn pins);
* iout0 current vs time written to startup.txt; ifinal = mean over the last 2 us.
.lib <PDK_ROOT>/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp -40.0
.include <ROOT>/build/netlist/constant_gm_bias.spice
VDD vdd 0 pwl(0 0 1.0u 1.8 41.0u 1.8)
X1 vdd 0 vbp1 vbp2 vbn1 vbn2 o0 o1 constant_gm_bias
Vs0 o0 d0 0
XL0 d0 d0 0 0 sky130_fd_pr__nfet_01v8 W=4.0 L=1.0 nf=1
Vs1 o1 d1 0
XL1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 W=4.0 L=1.0 nf=1
.control
set wr_singlescale
set wr_vecnames
tran 10n 41.0u 0 10n
let iout = i(Vs0)
wrdata startup.txt iout
meas tran ifinal avg i(Vs0) from=39.0u to=41.0u
.endc
.end
