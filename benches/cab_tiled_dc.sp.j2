* cab_tiled_dc: supply current of the CAB as tiled ({{ cab }}, the compiler's cell with its three
* transconductors, op-amp, capacitor arrays, switches and routing logic) with its four bias-tree
* branches (on the CAB's supply VDDC), fed by one constant_gm_bias core on its own supply VDDB
* (the core is once per array; reported apart). Configurations (DC bit levels), per case:
{% for name, bits, vctrl in cases %}*   {{ name }}: vctrl {{ vctrl }} V, {{ bits|dictsort|selectattr(1)|map(attribute=0)|join(" ") }}
{% endfor %}* Inputs A and B at vcm (0.9 V); outputs loaded by nothing but the output switches.
* Reports icab_<case>_ua (CAB + its bias-tree branches) and ibias_core_ua.
{{lib}}
{% for p in includes %}.include {{ p }}
{% endfor %}{% if extracted is defined and extracted %}* extracted netlist: nodes held only by parasitic capacitors get a 1 TOhm shunt (numerical aid)
.option rshunt=1e12
{% endif %}.temp {{temp}}
VDDC vddc 0 {{vdd}}
VDDB vddb 0 {{vdd}}
VCM vcm 0 0.9
XBIAS vddb 0 vbp1 vbp2 vbn1 vbn2 vddb vddb constant_gm_bias
XTREE vddc 0 vbp1 vbp2 ibn_a ibn_b ibn_c ibn_o {{ tree }}
VCT vctrl 0 {{ cases[0][2] }}
{% for b in bit_names %}VB_{{ b }} cfg_{{ b }} 0 {{ vdd if cases[0][1][b] else 0 }}
{% endfor %}
XCAB vddc 0 vcm vctrl ibn_a ibn_b ibn_c ibn_o vcm vcm vcm vcm out_p out_n oext_p oext_n {% for b in bit_names %}cfg_{{ b }} {% endfor %}{{ cab }}
.control
{% for name, bits, vctrl in cases %}
alter VCT dc = {{ vctrl }}
{% for b in bit_names %}alter VB_{{ b }} dc = {{ vdd if bits[b] else 0 }}
{% endfor %}
op
let icab = -1e6*i(VDDC)
echo "MEAS icab_{{ name }}_ua $&icab"
let vocm = 0.5*(v(out_p)+v(out_n))
echo "MEAS vocm_{{ name }}_v $&vocm"
{% endfor %}
let ib = -1e6*i(VDDB)
echo "MEAS ibias_core_ua $&ib"
quit
.endc
.end
