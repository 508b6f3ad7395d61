{#- Shared by the transconductor benches: ibn (and, if `second` names it, ibn2) from the CAB's own
    constant-gm bias cell, on its own supply vddb, so the cell's supply current excludes the bias core. -#}
{% macro ibn_from_bias(second="") -%}
* ibn from the CAB's own constant-gm bias (iout0 -> ibn; iout1 -> {{ second or "a 0.6 V dump" }}), on its own supply vddb
.include {{netlist.constant_gm_bias}}
Vddb vddb 0 {{vdd}}
XBIAS vddb 0 bias_bp1 bias_bp2 bias_bn1 bias_bn2 ibn {{ second or "bias_o1" }} constant_gm_bias
{%- if not second %}
Vbias_o1 bias_o1 0 0.6
{%- endif %}
{%- endmacro %}
