{#- CAB subcircuit: see the ibtessa/compiler/array.py docstring for the topology -#}
{% from "_spice.j2" import fet %}
* {{ a.cab }}: configurable analog block (see ibtessa/compiler/array.py docstring), generated
.subckt {{ a.cab }} {{ pins|join(" ") }}
{# three transconductors, each with its own KM bits; its enable pin (en: the routing bit that
   uses it) powers it down when off (ibn input opened, tail, mirrors and CMFB off) #}
{% for g, en, en_b in gms %}
XG{{ g|upper }} vdd vss g{{ g }}_p g{{ g }}_n xp xn vctrl ibn_{{ g }} vcm {{ en }} {{ km[g]|join(" ") }} {{ a.gm_cell }}
{% endfor %}
{# op-amp: outp is in phase with inp (cells/opamp), so the caps out_p -> xn and out_n -> xp
    close NEGATIVE feedback only with inn = xn and inp = xp #}
XOA vdd vss xp xn vcm ibn_o out_p out_n opamp
XCP out_p xn {{ capp|join(" ") }} vdd vss {{ a.cap_cell }}
XCN out_n xp {{ capn|join(" ") }} vdd vss {{ a.cap_cell }}
{# routing: transmission gates sized for the switch_ron row (a b en vdd vss) #}
XSINP ina_p ga_p sw_in vdd vss {{ routing_switch }}
XSINN ina_n ga_n sw_in vdd vss {{ routing_switch }}
XTAP ga_p vcm sw_in_b vdd vss {{ routing_switch }}
XTAN ga_n vcm sw_in_b vdd vss {{ routing_switch }}
XSBP inb_p gb_p sw_b vdd vss {{ routing_switch }}
XSBN inb_n gb_n sw_b vdd vss {{ routing_switch }}
XSBXP inb_p gb_n sw_bx vdd vss {{ routing_switch }}
XSBXN inb_n gb_p sw_bx vdd vss {{ routing_switch }}
XTBP gb_p vcm b_off vdd vss {{ routing_switch }}
XTBN gb_n vcm b_off vdd vss {{ routing_switch }}
XSFBP out_n gc_p sw_fb vdd vss {{ routing_switch }}
XSFBN out_p gc_n sw_fb vdd vss {{ routing_switch }}
XTCP gc_p vcm sw_fb_b vdd vss {{ routing_switch }}
XTCN gc_n vcm sw_fb_b vdd vss {{ routing_switch }}
XSOP out_p oext_p sw_out vdd vss {{ routing_switch }}
XSON out_n oext_n sw_out vdd vss {{ routing_switch }}
{# integrator reset: op-amp in unity feedback (each output to its virtual-ground input) #}
XRSTP out_p xn rst vdd vss {{ routing_switch }}
XRSTN out_n xp rst vdd vss {{ routing_switch }}
{# inverters: sw_in_b, sw_fb_b; b_on = NOT b_off #}
{% for s in ("sw_in", "sw_fb") %}
{{ fet("I" ~ s ~ "N", "nfet", s ~ "_b", s, "vss", "vss", w_inv_n, l_inv) }}
{{ fet("I" ~ s ~ "P", "pfet", s ~ "_b", s, "vdd", "vdd", w_inv_p, l_inv) }}
{% endfor %}
{{ fet("IBONN", "nfet", "b_on", "b_off", "vss", "vss", w_inv_n, l_inv) }}
{{ fet("IBONP", "pfet", "b_on", "b_off", "vdd", "vdd", w_inv_p, l_inv) }}
{# b_off = NOR(sw_b, sw_bx) #}
{{ fet("NORN1", "nfet", "b_off", "sw_b", "vss", "vss", w_inv_n, l_inv) }}
{{ fet("NORN2", "nfet", "b_off", "sw_bx", "vss", "vss", w_inv_n, l_inv) }}
{{ fet("NORP1", "pfet", "nor_x", "sw_b", "vdd", "vdd", 2 * w_inv_p, l_inv) }}
{{ fet("NORP2", "pfet", "b_off", "sw_bx", "nor_x", "vdd", 2 * w_inv_p, l_inv) }}
.ends {{ a.cab }}
