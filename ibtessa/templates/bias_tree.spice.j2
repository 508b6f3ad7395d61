{#- one PMOS cascode current source per ibn pin, gates on vbp1/vbp2 of the constant_gm_bias -#}
{% from "_spice.j2" import fet %}
* {{ a.bias_tree }}: {{ a.n_ibn }} PMOS cascode current sources (W={{ w|num }} L={{ l|num }} nf={{ nf }}) on vbp1/vbp2 of the constant_gm_bias, one per ibn pin
.subckt {{ a.bias_tree }} vdd vbp1 vbp2 {{ outs|join(" ") }}
{% for k in range(a.n_ibn) %}
{{ fet("MS" ~ k, "pfet", "x" ~ k, "vbp1", "vdd", "vdd", w, l, nf) }}
{{ fet("MC" ~ k, "pfet", "i" ~ k, "vbp2", "x" ~ k, "vdd", w, l, nf) }}
{% endfor %}
.ends {{ a.bias_tree }}
