* config_tran: configuration bench of {{top}} ({{case}}), all transistor level (merged deck from
* `python -m ibtessa compile --junctions`). Conditions: corner {{corner}}, {{temp}} C, vdd {{vdd}} V.
* 1. Configuration: the bitstream(s) are SHIFTED through the transistor-level scan chain (ideal PWL clk
*    and din, period {{per}} ns); phase 1 loads the configuration with every configured CAB in reset
*    (rst: op-amp outputs to their virtual grounds), phase 2 the configuration under test. No switch gate is forced.
* 2. Response: a multi-tone differential input (each tone {{amp}} V peak per side around 0.9 V, tones
*    at integer multiples of {{fbase}} Hz) runs from t=0; after {{tsettle}} s of settling the window
*    {{twin0}}..{{tstop}} s (one period of {{fbase}} Hz) is written to resp.txt. Python fits gain and
*    phase per tone (ibtessa/compiler/config_benches.py). Bench-only: vcm 0.9 V, vctrl per CAB from the
*    configuration compiler, 100 fF on each output pin, rshunt 1e12 Ohm on every node (DC path for
*    matrix nodes no switch drives). Reports: MEAS tcfg (end of configuration), idd_ua at the end.
{{lib}}
.include {{stdcells}}
.include {{deck}}
.temp {{temp}}
.option rshunt=1e12
VDD vdd 0 {{vdd}}
VSS vss 0 0
VCM vcm 0 0.9
{% for k, v in vctrl.items() %}V{{k}} {{k}} 0 {{v}}
{% endfor %}
VCLK clk 0 PWL({{clk_pwl}})
VDIN din 0 PWL({{din_pwl}})
{% for f, ph in tones %}VTP{{loop.index}} tp{{loop.index - 1}} tp{{loop.index}} SIN(0 {{amp}} {{f}} 0 0 {{ph}})
VTN{{loop.index}} tn{{loop.index - 1}} tn{{loop.index}} SIN(0 {{ -amp }} {{f}} 0 0 {{ph}})
{% endfor %}VTP0 tp0 0 0.9
VTN0 tn0 0 0.9
RINP in_p tp{{tones|length}} 1
RINN in_n tn{{tones|length}} 1
XTOP vdd vss vcm clk din dout in_p in_n {% for r, c in cabs %}vctrl{{r}}_{{c}} out{{r}}_{{c}}_p out{{r}}_{{c}}_n {% endfor %}{{top}}
{% for r, c in cabs %}CLP{{r}}{{c}} out{{r}}_{{c}}_p 0 100f
CLN{{r}}{{c}} out{{r}}_{{c}}_n 0 100f
{% endfor %}
.control
tran {{tstep}} {{tstop}} 0 {{tmax}}
echo "MEAS tcfg {{tcfg}}"
let idd = -1e6*i(VDD)
meas tran idd_ua avg idd from={{twin0}} to={{tstop}}
set wr_singlescale
set wr_vecnames
wrdata resp.txt v(in_p)-v(in_n) {% for r, c in cabs %}v(out{{r}}_{{c}}_p)-v(out{{r}}_{{c}}_n) {% endfor %}
quit
.endc
.end
