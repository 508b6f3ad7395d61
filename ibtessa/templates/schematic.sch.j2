v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
{% for it in items %}
C {{ '{' ~ it.symbol ~ '}' }} {{ it.x }} {{ it.y }} 0 0 {{ '{' ~ it.attrs ~ '}' }}
{% for x, y, n, net in it.labels %}
C {lab_pin.sym} {{ x }} {{ y }} 0 0 {{ '{' }}name=l{{ n }} sig_type=std_logic lab={{ net }}{{ '}' }}
{% endfor %}
{% endfor %}
{% for p in ports %}
C {{ '{' ~ p.symbol ~ '}' }} {{ p.x }} {{ p.y }} 0 0 {{ '{' }}name=p{{ loop.index }} lab={{ p.name }}{{ '}' }}
{% endfor %}
