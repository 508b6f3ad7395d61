v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -100 80 -100 80 {{ h - 100 }} -80 {{ h - 100 }} -80 -100 {}
T {@symname} -60 -120 0 0 0.25 0.25 {}
T {@name} 40 -120 0 0 0.2 0.2 {}
{% for name, dirn, x, y in pins %}
B 5 {{ x - 2.5 }} {{ y - 2.5 }} {{ x + 2.5 }} {{ y + 2.5 }} {{ '{' }}name={{ name }} dir={{ dirn }}{{ '}' }}
L 4 -100 {{ y }} -80 {{ y }} {}
T {{ '{' ~ name ~ '}' }} -75 {{ y - 6 }} 0 0 0.15 0.15 {}
{% endfor %}
