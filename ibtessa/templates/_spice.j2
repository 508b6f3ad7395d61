{#- SPICE line macros shared by the array netlist templates -#}
{% macro fet(name, kind, d, g, s, b, w, l, nf=1, m=1) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ kind }}_01v8 L={{ l|num }} W={{ w|num }} nf={{ nf }} m={{ m }}
{%- endmacro %}
{% macro tg(name, x, y, en) -%}
X{{ name }} {{ x }} {{ y }} {{ en }} vdd vss transmission_gate
{%- endmacro %}
