* transconductor_gm: DC transfer of the transconductor
* Conditions: corner {{corner}}, {{temp}} C, vdd {{vdd}} V, ibn from the constant-gm bias cell (as in the CAB).
* Input: Vid = v(inp)-v(inn) swept {{vid_min}}..{{vid_max}} V (step {{vid_step}} V) around Vcm {{vcm}} V.
* Outputs held at {{vout}} V by ideal sources (virtual ground of the op-amp), so the CMFB loop is open
* and the differential output current is Iout = i_out(outp) - i_out(outn) (current leaving the cell).
* pairs = list of (vctrl, [b0, b1, ..]); for every pair the sweep is written to gm_<k>.txt: vid, i(outp leaving), i(outn leaving).
* Also an operating point at Vid=0 per pair: supply current (vdd: the cell alone; the bias runs from vddb), key node
* voltages, and for the standalone copy X2 its supply current idd2 and output common mode vocm2.
* The bench measures only; ibtessa/cells/transconductor.py computes Gm and the deviation.
{% from "ibn_from_bias.j2" import ibn_from_bias with context %}
{{lib}}
.include {{netlist.transconductor}}
.temp {{temp}}
.options gmin=1e-15 abstol=1e-13 reltol=1e-4
Vdd vdd 0 {{vdd}}
{{ ibn_from_bias("ibn2") }}
Vcm cm 0 {{vcm}}
Vid vid 0 0
Einp inp cm vid 0 0.5
Einn inn cm vid 0 -0.5
Vctrl vctrl 0 {{vctrls[0]}}
{%- for n in range(bits) %}
Vb{{n}} b{{n}} 0 0
{%- endfor %}
Vop outp 0 {{vout}}
Von outn 0 {{vout}}
X1 vdd 0 inp inn outp outn vctrl ibn cm vdd {% for n in range(bits) %}b{{n}} {% endfor %}transconductor
* standalone copy (own supply, outputs free, CMFB closed; 100 kOhm differential bench load) for the
* output common mode and the supply current in use
Vdd2 vdd2 0 {{vdd}}
Rl2 outp2 outn2 100k
X2 vdd2 0 cm cm outp2 outn2 vctrl ibn2 cm vdd2 {% for n in range(bits) %}b{{n}} {% endfor %}transconductor
.control
set wr_singlescale
set wr_vecnames
set noaskquit
{%- for vc, bl in pairs %}{% set k = loop.index0 %}
alter vctrl dc={{vc}}
{%- for n in range(bits) %}
alter vb{{n}} dc={{ vdd if bl[n] else 0 }}
{%- endfor %}
op
echo "MEAS idd_{{k}} $&i(vdd)"
echo "MEAS idd2_{{k}} $&i(vdd2)"
let vocm2 = (v(outp2) + v(outn2)) / 2
echo "MEAS vocm2_{{k}} $&vocm2"
echo "MEAS vx_{{k}} $&v(x1.vx)"
echo "MEAS vs_{{k}} $&v(x1.s1)"
echo "MEAS vgb_{{k}} $&v(x1.gb1)"
echo "MEAS vd1_{{k}} $&v(x1.d1)"
echo "MEAS vref_{{k}} $&v(cm)"
let vb_int = v(x1.gb1) - v(x1.s1)
echo "MEAS vb_{{k}} $&vb_int"
echo "MEAS iss_{{k}} $&@m.x1.xmtail.msky130_fd_pr__pfet_01v8[id]"
dc vid {{vid_min}} {{vid_max}} {{vid_step}}
let iop = i(vop)
let ion = i(von)
wrdata gm_{{k}}.txt iop ion
{%- endfor %}
quit
.endc
.end
