* cap_array_mc: Monte-Carlo mismatch of {{cell}} ({{nbits}} bits), corner {{corner}} (mismatch on)
* (saves only the two source currents and destroys each AC plot, so memory stays flat over runs x codes,
*  also for large extracted netlists)
* conditions: {{temp}} C, vdd {{vdd}} V; a and b at DC {{vcm}} V, 1 V AC on a at {{freq}} Hz, b held.
* Runs {{runs}} of {{nmc}}: run r uses setseed {{seed}}+r then reset (fresh AGAUSS draws for every
* unit cap and every fet), so results do not depend on how runs are split over decks.
* C(a,b) = |Im I(Vb)| / omega for every code. Output lines: CAP <run> <code> <C_ab F> <C_a F>
* DNL/INL are computed in Python (ibtessa/cells/cap_array.py).
{{lib}}
.include {{netlist.cap_array}}
.temp {{temp}}
.options temp={{temp}}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Va a 0 DC {{vcm}} AC 1
Vb b 0 DC {{vcm}}
{% for i in range(nbits) %}Vbit{{i}} b{{i}} 0 DC 0
{% endfor %}
X1 a b {% for i in range(nbits) %}b{{i}} {% endfor %}vdd vss {{cell}}
.control
let w = 2*pi*{{freq}}
save i(vb) i(va)
{% for r in runs %}
setseed {{ seed + r }}
reset
{% for k in range(2**nbits) %}
{% for i in range(nbits) %}alter vbit{{i}} dc={{ vdd if (k // 2**i) % 2 == 1 else 0 }}
{% endfor %}ac lin 1 {{freq}} {{freq}}
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP {{r}} {{k}} $&cab $&ca"
destroy all
{% endfor %}
{% endfor %}
.endc
.end
