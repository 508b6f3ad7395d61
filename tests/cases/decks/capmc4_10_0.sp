* cap_array_mc: Monte-Carlo mismatch of cap_array (4 bits), corner tt_mm (mismatch on)
* (saves only the two source currents and destroys each AC plot, so memory stays flat over runs x codes,
*  also for large extracted netlists)
* conditions: 27.0 C, vdd 1.8 V; a and b at DC 0.9 V, 1 V AC on a at 100000.0 Hz, b held.
* Runs [0, 3, 6, 9] of 10: run r uses setseed 1000+r then reset (fresh AGAUSS draws for every
* unit cap and every fet), so results do not depend on how runs are split over decks.
* C(a,b) = |Im I(Vb)| / omega for every code. Output lines: CAP <run> <code> <C_ab F> <C_a F>
* DNL/INL are computed in Python (ibtessa/cells/cap_array.py).
.lib <PDK_ROOT>/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include <ROOT>/build/netlist/cap_array_junc.spice
.temp 27.0
.options temp=27.0
Vdd vdd 0 1.8
Vss vss 0 0
Va a 0 DC 0.9 AC 1
Vb b 0 DC 0.9
Vbit0 b0 0 DC 0
Vbit1 b1 0 DC 0
Vbit2 b2 0 DC 0
Vbit3 b3 0 DC 0

X1 a b b0 b1 b2 b3 vdd vss cap_array
.control
let w = 2*pi*100000.0
save i(vb) i(va)

setseed 1000
reset

alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 0 0 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 0 1 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=1.8
alter vbit2 dc=0
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 0 2 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=1.8
alter vbit2 dc=0
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 0 3 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=1.8
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 0 4 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=0
alter vbit2 dc=1.8
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 0 5 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=1.8
alter vbit2 dc=1.8
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 0 6 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=1.8
alter vbit2 dc=1.8
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 0 7 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 0 8 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 0 9 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=1.8
alter vbit2 dc=0
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 0 10 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=1.8
alter vbit2 dc=0
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 0 11 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=1.8
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 0 12 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=0
alter vbit2 dc=1.8
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 0 13 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=1.8
alter vbit2 dc=1.8
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 0 14 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=1.8
alter vbit2 dc=1.8
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 0 15 $&cab $&ca"
destroy all


setseed 1003
reset

alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 3 0 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 3 1 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=1.8
alter vbit2 dc=0
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 3 2 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=1.8
alter vbit2 dc=0
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 3 3 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=1.8
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 3 4 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=0
alter vbit2 dc=1.8
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 3 5 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=1.8
alter vbit2 dc=1.8
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 3 6 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=1.8
alter vbit2 dc=1.8
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 3 7 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 3 8 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 3 9 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=1.8
alter vbit2 dc=0
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 3 10 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=1.8
alter vbit2 dc=0
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 3 11 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=1.8
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 3 12 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=0
alter vbit2 dc=1.8
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 3 13 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=1.8
alter vbit2 dc=1.8
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 3 14 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=1.8
alter vbit2 dc=1.8
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 3 15 $&cab $&ca"
destroy all


setseed 1006
reset

alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 6 0 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 6 1 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=1.8
alter vbit2 dc=0
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 6 2 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=1.8
alter vbit2 dc=0
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 6 3 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=1.8
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 6 4 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=0
alter vbit2 dc=1.8
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 6 5 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=1.8
alter vbit2 dc=1.8
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 6 6 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=1.8
alter vbit2 dc=1.8
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 6 7 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 6 8 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 6 9 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=1.8
alter vbit2 dc=0
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 6 10 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=1.8
alter vbit2 dc=0
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 6 11 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=1.8
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 6 12 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=0
alter vbit2 dc=1.8
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 6 13 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=1.8
alter vbit2 dc=1.8
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 6 14 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=1.8
alter vbit2 dc=1.8
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 6 15 $&cab $&ca"
destroy all


setseed 1009
reset

alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 9 0 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 9 1 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=1.8
alter vbit2 dc=0
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 9 2 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=1.8
alter vbit2 dc=0
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 9 3 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=1.8
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 9 4 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=0
alter vbit2 dc=1.8
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 9 5 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=1.8
alter vbit2 dc=1.8
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 9 6 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=1.8
alter vbit2 dc=1.8
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 9 7 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 9 8 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 9 9 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=1.8
alter vbit2 dc=0
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 9 10 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=1.8
alter vbit2 dc=0
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 9 11 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=1.8
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 9 12 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=0
alter vbit2 dc=1.8
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 9 13 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=1.8
alter vbit2 dc=1.8
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 9 14 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=1.8
alter vbit2 dc=1.8
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 9 15 $&cab $&ca"
destroy all


.endc
.end
