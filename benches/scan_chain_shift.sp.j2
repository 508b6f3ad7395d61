* scan_chain_shift: transistor-level shift test of {{cell}} ({{n}} x sky130_fd_sc_hd__dfxtp_1 + buf_2 on dout)
* Conditions: corner {{corner}}, {{temp}} C, vdd {{vdd}} V; ideal clock PULSE, period {{period}} ns,
*   edges {{tedge}} ns; din from an ideal PWL that changes half a period before each rising edge;
*   {{cload}} fF on every q and on dout. Edge k (k = 0..{{2*n-1}}) at t = {{period}}*(k+1) ns.
* Phase 1 shifts a pattern in, phase 2 shifts a walking one in while the pattern comes out at dout.
* After every edge (at +0.4 period) every q and dout whose value is known is compared with the
* reference model (ibtessa/cells/scan_chain.py test_sequence). A bit counts as an error unless it is
* above 0.8 vdd (expected 1) or below 0.2 vdd (expected 0).
* Reports: MEAS errors (mismatched bits), MEAS nchecks, tcq*_ (clk 50% -> output 50%, s).
{{lib}}
.include {{stdcells}}
.include {{netlist[cell]}}
.temp {{temp}}
{%- set per = period %}
{%- set t0 = period %}
vdd vdd 0 {{vdd}}
vss vss 0 0
vclk clk 0 PULSE(0 {{vdd}} {{t0 - tedge/2}}n {{tedge}}n {{tedge}}n {{per/2 - tedge}}n {{per}}n)
vdin din 0 PWL(0 {{stream[0]*vdd}}
{%- for k in range(1, stream|length) %}
+ {{t0 + (k-1)*per + per/2}}n {{stream[k-1]*vdd}} {{t0 + (k-1)*per + per/2 + tedge}}n {{stream[k]*vdd}}
{%- endfor %}
+ )
xdut clk din dout {% for i in range(n) %}q{{i}} {% endfor %}vdd vss {{cell}}
{%- for i in range(n) %}
cq{{i}} q{{i}} 0 {{cload}}f
{%- endfor %}
cdout dout 0 {{cload}}f

.control
tran 5p {{t0 + (2*n - 1)*per + 0.7*per}}n
let errs = 0
{%- for k, node, v in checks %}
meas tran s{{loop.index}} find v({{node}}) at={{t0 + k*per + 0.4*per}}n
{%- if v %}
let errs = errs + (s{{loop.index}} lt {{0.8*vdd}})
{%- else %}
let errs = errs + (s{{loop.index}} gt {{0.2*vdd}})
{%- endif %}
{%- endfor %}
echo "MEAS errors $&errs"
echo "MEAS nchecks {{checks|length}}"
{%- for name, k, node, dir in tmeas %}
meas tran {{name}} trig v(clk) val={{vdd/2}} td={{t0 + k*per - 0.3*per}}n rise=1 targ v({{node}}) val={{vdd/2}} td={{t0 + k*per - 0.3*per}}n {{dir}}=1
{%- endfor %}
.endc
.end
