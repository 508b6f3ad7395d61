* switch_ron: transmission_gate on-resistance, off-leakage and charge injection
* conditions: corner ss, 125.0 C, vdd 1.8 V
* Ron: en = vdd; a = Vin + 2.5 mV, b = Vin - 2.5 mV (ideal sources), Vin swept 0.6..1.2 V
*      in 10 mV steps; Ron = 5 mV / I. ron_max_kohm = worst over the sweep (vin_at_ron_max: where).
*      The curve Ron(Vin) is written to ron.txt.
* off-leakage: en = 0, (a, b) = (1.2, 0.6) and (0.6, 1.2); ileak_off_na = larger |I(a)|.
* charge injection: a driven at 0.9 V, b on an ideal 1 pF hold cap, en falls vdd -> 0 in 100 ps at 10 ns;
*      qinj_fc = 1 pF * (v(b) at 30 ns - v(b) at 9.9 ns) (signed, fC).
.lib <PDK_ROOT>/sky130A/libs.tech/combined/sky130.lib.spice ss
.include <ROOT>/build/netlist/transmission_gate_n28p60_junc.spice
.temp 125.0
.options temp=125.0
Vdd vdd 0 1.8
Vss vss 0 0
* Ron
Ven en vdd 0
Vsig s 0 0.9
Vp a s 2.5m
Vm b s -2.5m
X1 a b en vdd vss transmission_gate_n28p60
* off leakage (two polarities)
Va2 a2 0 1.2
Vb2 b2 0 0.6
X2 a2 b2 vss vdd vss transmission_gate_n28p60
Va3 a3 0 0.6
Vb3 b3 0 1.2
X3 a3 b3 vss vdd vss transmission_gate_n28p60
* charge injection
Va4 a4 0 0.9
Ven4 en4 0 PWL(0 1.8 10n 1.8 10.1n 0)
X4 a4 b4 en4 vdd vss transmission_gate_n28p60
Ch b4 0 1p
.control
op
let il2 = abs(i(va2))
let il3 = abs(i(va3))
let ilk = il2
if il3 > il2
  let ilk = il3
end
let ileak_na = ilk*1e9
echo "MEAS ileak_off_na $&ileak_na"
dc Vsig 0.6 1.2 0.01
let ron = 0.005/abs(i(vp))/1000
meas dc ron_max_kohm max ron
meas dc ron_min_kohm min ron
set wr_singlescale
set wr_vecnames
wrdata ron.txt ron
tran 10p 30n
meas tran vb_before find v(b4) at=9.9n
meas tran vb_after find v(b4) at=30n
let qinj = (vb_after - vb_before)*1e-12*1e15
echo "MEAS qinj_fc $&qinj"
.endc
.end
