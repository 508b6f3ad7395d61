* cap_array_mc: Monte-Carlo mismatch of cap_array (4 bits), corner tt_mm (mismatch on)
* (saves only the two source currents and destroys each AC plot, so memory stays flat over runs x codes,
*  also for large extracted netlists)
* conditions: 27.0 C, vdd 1.8 V; a and b at DC 0.9 V, 1 V AC on a at 100000.0 Hz, b held.
* Runs [1, 4, 7] of 10: run r uses setseed 1000+r then reset (fresh AGAUSS draws for every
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

setseed 1001
reset

alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 1 0 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 1 1 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=1.8
alter vbit2 dc=0
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 1 2 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=1.8
alter vbit2 dc=0
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 1 3 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=1.8
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 1 4 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=0
alter vbit2 dc=1.8
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 1 5 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=1.8
alter vbit2 dc=1.8
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 1 6 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=1.8
alter vbit2 dc=1.8
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 1 7 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 1 8 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 1 9 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=1.8
alter vbit2 dc=0
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 1 10 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=1.8
alter vbit2 dc=0
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 1 11 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=1.8
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 1 12 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=0
alter vbit2 dc=1.8
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 1 13 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=1.8
alter vbit2 dc=1.8
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 1 14 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=1.8
alter vbit2 dc=1.8
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 1 15 $&cab $&ca"
destroy all


setseed 1004
reset

alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 4 0 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 4 1 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=1.8
alter vbit2 dc=0
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 4 2 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=1.8
alter vbit2 dc=0
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 4 3 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=1.8
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 4 4 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=0
alter vbit2 dc=1.8
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 4 5 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=1.8
alter vbit2 dc=1.8
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 4 6 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=1.8
alter vbit2 dc=1.8
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 4 7 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 4 8 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 4 9 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=1.8
alter vbit2 dc=0
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 4 10 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=1.8
alter vbit2 dc=0
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 4 11 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=1.8
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 4 12 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=0
alter vbit2 dc=1.8
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 4 13 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=1.8
alter vbit2 dc=1.8
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 4 14 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=1.8
alter vbit2 dc=1.8
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 4 15 $&cab $&ca"
destroy all


setseed 1007
reset

alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 7 0 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 7 1 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=1.8
alter vbit2 dc=0
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 7 2 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=1.8
alter vbit2 dc=0
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 7 3 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=1.8
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 7 4 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=0
alter vbit2 dc=1.8
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 7 5 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=1.8
alter vbit2 dc=1.8
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 7 6 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=1.8
alter vbit2 dc=1.8
alter vbit3 dc=0
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 7 7 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 7 8 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 7 9 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=1.8
alter vbit2 dc=0
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 7 10 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=1.8
alter vbit2 dc=0
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 7 11 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=1.8
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 7 12 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=0
alter vbit2 dc=1.8
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 7 13 $&cab $&ca"
destroy all

alter vbit0 dc=0
alter vbit1 dc=1.8
alter vbit2 dc=1.8
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 7 14 $&cab $&ca"
destroy all

alter vbit0 dc=1.8
alter vbit1 dc=1.8
alter vbit2 dc=1.8
alter vbit3 dc=1.8
ac lin 1 100000.0 100000.0
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 7 15 $&cab $&ca"
destroy all


.endc
.end
