* cap_array_ac: capacitance of {{cell}} ({{nbits}} bits) for every code
* conditions: corner {{corner}}, {{temp}} C, vdd {{vdd}} V; a and b at DC {{vcm}} V (b = virtual ground side)
* a driven with 1 V AC at {{freq}} Hz (omega*Ron*C < 1e-2, Ron negligible), b held by an ideal source.
* C(a,b) = |Im I(Vb)| / omega (what reaches the virtual ground), C_a = |Im I(Va)| / omega (total
* load on a, incl. off groups and switch junctions). Bits driven by ideal sources 0 / vdd.
* Output lines: CAP <run=0> <code> <C_ab F> <C_a F>
*               LEAD <code> <deg>: phase lead of the a-b admittance over a pure capacitor,
*               atan(|Re Y| / |Im Y|) = atan(omega Ron C) for a switch Ron in series with C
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
{% for k in range(2**nbits) %}
{% for i in range(nbits) %}alter vbit{{i}} dc={{ vdd if (k // 2**i) % 2 == 1 else 0 }}
{% endfor %}ac lin 1 {{freq}} {{freq}}
let cab = abs(imag(i(vb)))/w
let ca = abs(imag(i(va)))/w
echo "CAP 0 {{k}} $&cab $&ca"
let lead = 180/pi*atan(abs(real(i(vb)))/abs(imag(i(vb))))
echo "LEAD {{k}} $&lead"
{% endfor %}
.endc
.end
