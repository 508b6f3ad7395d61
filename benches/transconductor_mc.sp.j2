* transconductor_mc: mismatch Monte Carlo of Gm and input offset
* Conditions: corner {{corner}} (use tt_mm), {{temp}} C, vdd {{vdd}} V, ibn from the constant-gm bias cell; {{nmc}} runs,
* seeds {{seed}}, {{seed}}+1, ... (setseed + reset per run, recipe s2). Outputs held at {{vout}} V.
* For every run and every (vctrl, bits) pair: Vid stepped -10, 0, +10 mV around Vcm {{vcm}} V;
*   gm  = (Iout(+10 mV) - Iout(-10 mV)) / 20 mV,  vos = -Iout(0) / gm  (input-referred offset),
* with Iout = i_out(outp) - i_out(outn). Printed as MEAS gm_<k>_<run>, vos_<k>_<run>.
{% from "ibn_from_bias.j2" import ibn_from_bias with context %}
{{lib}}
.include {{netlist.transconductor}}
.temp {{temp}}
.options gmin=1e-15 abstol=1e-13 reltol=1e-4
Vdd vdd 0 {{vdd}}
{{ ibn_from_bias() }}
Vcm cm 0 {{vcm}}
Vid vid 0 0
Einp inp cm vid 0 0.5
Einn inn cm vid 0 -0.5
Vctrl vctrl 0 0
{%- for n in range(bits) %}
Vb{{n}} b{{n}} 0 0
{%- endfor %}
Vop outp 0 {{vout}}
Von outn 0 {{vout}}
X1 vdd 0 inp inn outp outn vctrl ibn cm vdd {% for n in range(bits) %}b{{n}} {% endfor %}transconductor
.control
set noaskquit
let run = 0
setseed {{seed}}
reset
dowhile run < {{nmc}}
{%- for vc, bl in pairs %}{% set k = loop.index0 %}
  alter vctrl dc={{vc}}
{%- for n in range(bits) %}
  alter vb{{n}} dc={{ vdd if bl[n] else 0 }}
{%- endfor %}
  dc vid -0.01 0.01 0.01
  let io = i(vop) - i(von)
  let gmv = (io[2] - io[0]) / 0.02
  let vosv = -io[1] / gmv
  echo "MEAS gm_{{k}}_$&run $&gmv"
  echo "MEAS vos_{{k}}_$&run $&vosv"
{%- endfor %}
  let run = run + 1
  let sd = {{seed}} + run
  setseed $&sd
  reset
end
quit
.endc
.end
