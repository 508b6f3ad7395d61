{#- one bias_branch (PMOS cascode current source) per ibn pin, gates on vbp1/vbp2 of the constant_gm_bias -#}
* {{ a.bias_tree }}: {{ a.n_ibn }} bias_branch cells (PMOS cascode, W={{ w|num }} L={{ l|num }} nf={{ nf }}) on vbp1/vbp2 of the constant_gm_bias, one per ibn pin
.subckt {{ a.bias_tree }} vdd vss vbp1 vbp2 {{ outs|join(" ") }}
{% for k in range(a.n_ibn) %}
XB{{ k }} vdd vss vbp1 vbp2 i{{ k }} bias_branch
{% endfor %}
.ends {{ a.bias_tree }}
