* opamp_op: operating point of the op-amp in unity-gain differential feedback (outp -> inn,
* outn -> inp; the same bias as opamp_loopgain: vcm = {{vcm}} V, 10 uA into ibn, {{cload}} F per
* output), and gm, gds, id of the devices the hand analysis' gain and CMRR equations use
* (ibtessa.hand: opamp rows).
{{lib}}
.include {{netlist.opamp}}
.temp {{temp}}
VDD vdd 0 {{vdd}}
VCM vcm 0 {{vcm}}
IB vdd ibn dc 10u
XOA vdd 0 outn outp vcm ibn outp outn opamp
CLP outp 0 {{cload}}
CLN outn 0 {{cload}}
.control
op
{% for dev, kind in devices %}
echo "MEAS gm_{{dev}} $&@m.xoa.x{{dev}}.msky130_fd_pr__{{kind}}_01v8[gm]"
echo "MEAS gds_{{dev}} $&@m.xoa.x{{dev}}.msky130_fd_pr__{{kind}}_01v8[gds]"
echo "MEAS id_{{dev}} $&@m.xoa.x{{dev}}.msky130_fd_pr__{{kind}}_01v8[id]"
{% endfor %}
.endc
.end
