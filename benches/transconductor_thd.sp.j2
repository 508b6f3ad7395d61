* transconductor_thd: harmonic distortion of the transconductor output current
* Conditions: corner {{corner}}, {{temp}} C, vdd {{vdd}} V, ibn from the constant-gm bias cell (as in the CAB).
* Input: differential sine Vid = {{amp}} V peak ({{2*amp}} Vpp differential) at {{freq}} Hz around Vcm {{vcm}} V.
* Outputs held at {{vout}} V by ideal sources (op-amp virtual ground); output = i_out(outp) - i_out(outn).
* Transient of {{ncyc}} cycles with tmax {{tmax}} s; for every (vctrl, bits) pair the waveform is written
* to thd_<k>.txt. The measurement module resamples the last {{nfft_cyc}} (integer) cycles on a uniform
* grid and takes the FFT with numpy (coherent: integer number of cycles, no window).
{% from "ibn_from_bias.j2" import ibn_from_bias with context %}
{{lib}}
.include {{netlist.transconductor}}
.temp {{temp}}
.options gmin=1e-15 abstol=1e-13 reltol=1e-4
Vdd vdd 0 {{vdd}}
{{ ibn_from_bias() }}
Vcm cm 0 {{vcm}}
Vid vid 0 sin(0 {{amp}} {{freq}})
Einp inp cm vid 0 0.5
Einn inn cm vid 0 -0.5
Vctrl vctrl 0 {{pairs[0][0]}}
{%- for n in range(bits) %}
Vb{{n}} b{{n}} 0 0
{%- endfor %}
Vop outp 0 {{vout}}
Von outn 0 {{vout}}
X1 vdd 0 inp inn outp outn vctrl ibn cm vdd {% for n in range(bits) %}b{{n}} {% endfor %}transconductor
.control
set wr_singlescale
set wr_vecnames
set noaskquit
{%- for vc, bl in pairs %}{% set k = loop.index0 %}
alter vctrl dc={{vc}}
{%- for n in range(bits) %}
alter vb{{n}} dc={{ vdd if bl[n] else 0 }}
{%- endfor %}
tran {{tmax}} {{ncyc/freq}} 0 {{tmax}}
let io = i(vop) - i(von)
wrdata thd_{{k}}.txt io
{%- endfor %}
quit
.endc
.end
