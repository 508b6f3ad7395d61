* transconductor_thd: harmonic distortion of the transconductor output current
* Conditions: corner tt, 27.0 C, vdd 1.8 V, ibn from the constant-gm bias cell (as in the CAB).
* Input: differential sine Vid = 0.2 V peak (0.4 Vpp differential) at 100000.0 Hz around Vcm 0.9 V.
* Outputs held at 0.9 V by ideal sources (op-amp virtual ground); output = i_out(outp) - i_out(outn).
* Transient of 3 cycles with tmax 1e-08 s; for every (vctrl, bits) pair the waveform is written
* to thd_<k>.txt. The measurement module resamples the last 2 (integer) cycles on a uniform
* grid and takes the FFT with numpy (coherent: integer number of cycles, no window).

.lib <PDK_ROOT>/sky130A/libs.tech/combined/sky130.lib.spice tt
.include <ROOT>/build/netlist/transconductor.spice
.temp 27.0
.options gmin=1e-15 abstol=1e-13 reltol=1e-4
Vdd vdd 0 1.8
* ibn from the CAB's constant-gm bias through a bias-tree branch (-> ibn), on its own supply vddb
.include <ROOT>/build/netlist/constant_gm_bias.spice
Vddb vddb 0 1.8
XBIAS vddb 0 bias_bp1 bias_bp2 bias_bn1 bias_bn2 vddb vddb constant_gm_bias
XBRS1 bias_x1 bias_bp1 vddb vddb sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 m=1
XBRC1 ibn bias_bp2 bias_x1 vddb sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 m=1
Vcm cm 0 0.9
Vid vid 0 sin(0 0.2 100000.0)
Einp inp cm vid 0 0.5
Einn inn cm vid 0 -0.5
Vctrl vctrl 0 0.0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vop outp 0 0.9
Von outn 0 0.9
X1 vdd 0 inp inn outp outn vctrl ibn cm vdd b0 b1 b2 transconductor
.control
set wr_singlescale
set wr_vecnames
set noaskquit
alter vctrl dc=0.0
alter vb0 dc=1.8
alter vb1 dc=1.8
alter vb2 dc=1.8
tran 1e-08 3e-05 0 1e-08
let io = i(vop) - i(von)
wrdata thd_0.txt io
alter vctrl dc=1.8
alter vb0 dc=1.8
alter vb1 dc=1.8
alter vb2 dc=1.8
tran 1e-08 3e-05 0 1e-08
let io = i(vop) - i(von)
wrdata thd_1.txt io
alter vctrl dc=1.8
alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=0
tran 1e-08 3e-05 0 1e-08
let io = i(vop) - i(von)
wrdata thd_2.txt io
quit
.endc
.end
