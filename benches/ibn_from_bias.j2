{#- Shared by the transconductor benches: ibn (and, if `second` names it, ibn2) from the CAB's own
    constant-gm bias cell through bias-tree branches as tiled (PMOS cascode W=2 L=2 nf=2 on vbp1/vbp2,
    ~2.9 uA each), all on their own supply vddb, so the cell's supply current excludes bias core and branch. -#}
{% macro ibn_from_bias(second="") -%}
* ibn from the CAB's constant-gm bias through a bias-tree branch (-> ibn{{ "; a second branch -> " ~ second if second else "" }}), on its own supply vddb
.include {{netlist.constant_gm_bias}}
Vddb vddb 0 {{vdd}}
XBIAS vddb 0 bias_bp1 bias_bp2 bias_bn1 bias_bn2 vddb vddb constant_gm_bias
XBRS1 bias_x1 bias_bp1 vddb vddb sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 m=1
XBRC1 ibn bias_bp2 bias_x1 vddb sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 m=1
{%- if second %}
XBRS2 bias_x2 bias_bp1 vddb vddb sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 m=1
XBRC2 {{ second }} bias_bp2 bias_x2 vddb sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 m=1
{%- endif %}
{%- endmacro %}
