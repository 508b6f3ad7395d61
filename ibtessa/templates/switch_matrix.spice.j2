{#- switch matrix: one transmission-gate pair per matrix scan bit; `switches` rows are
    (bit, destination, source, destination net stem, source net stem) -#}
{% from "_spice.j2" import tg %}
* {{ a.matrix }}: switch matrix, one transmission-gate pair per scan bit (generated)
* bit: destination <- source
.subckt {{ a.matrix }} {{ pins|join(" ") }}
{% for name, dest, src, dn, sn in switches %}
* {{ name }}: {{ dest }} <- {{ src }}
{% for pol in ("p", "n") %}
{{ tg(name ~ pol, sn ~ "_" ~ pol, dn ~ "_" ~ pol, name) }}
{% endfor %}
{% endfor %}
.ends {{ a.matrix }}
