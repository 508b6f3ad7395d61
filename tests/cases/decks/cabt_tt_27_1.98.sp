* cab_tiled_dc: supply current of the CAB as tiled (cab_m3_c4, the compiler's cell with its three
* transconductors, op-amp, capacitor arrays, switches and routing logic) with its four bias-tree
* branches (on the CAB's supply VDDC), fed by one constant_gm_bias core on its own supply VDDB
* (the core is once per array; reported apart). Configurations (DC bit levels), per case:
*   worst: vctrl 1.8 V, capn0 capp0 kma0 kma1 kma2 kmb0 kmb1 kmb2 kmc0 kmc1 kmc2 sw_b sw_fb sw_in sw_out
*   only_a: vctrl 1.8 V, capn0 capp0 kma0 kma1 kma2 kmb0 kmb1 kmb2 kmc0 kmc1 kmc2 sw_in sw_out
*   all_off: vctrl 1.8 V, 
* Inputs A and B at vcm (0.9 V); outputs loaded by nothing but the output switches.
* Reports icab_<case>_ua (CAB + its bias-tree branches) and ibias_core_ua.
.lib <PDK_ROOT>/sky130A/libs.tech/combined/sky130.lib.spice tt
.include <ROOT>/build/cab_tiled/m3_c4/opamp.spice
.include <ROOT>/build/cab_tiled/m3_c4/transmission_gate.spice
.include <ROOT>/build/cab_tiled/m3_c4/constant_gm_bias.spice
.include <ROOT>/build/cab_tiled/m3_c4/bias_branch.spice
.include <ROOT>/build/cab_tiled/m3_c4/transmission_gate_n28p60.spice
.include <ROOT>/build/cab_tiled/m3_c4/transmission_gate_n4p12.spice
.include <ROOT>/build/cab_tiled/m3_c4/transmission_gate_n8p24.spice
.include <ROOT>/build/cab_tiled/m3_c4/transmission_gate_n16p48.spice
.include <ROOT>/build/cab_tiled/m3_c4/transmission_gate_n32p96.spice
.include <ROOT>/build/cab_tiled/m3_c4/cap_array.spice
.include <ROOT>/build/cab_tiled/m3_c4/transconductor.spice
.include <ROOT>/build/cab_tiled/m3_c4/cab_m3_c4.spice
.include <ROOT>/build/cab_tiled/m3_c4/bias_tree_4.spice
.temp 27.0
VDDC vddc 0 1.98
VDDB vddb 0 1.98
VCM vcm 0 0.9
XBIAS vddb 0 vbp1 vbp2 vbn1 vbn2 vddb vddb constant_gm_bias
XTREE vddc 0 vbp1 vbp2 ibn_a ibn_b ibn_c ibn_o bias_tree_4
VCT vctrl 0 1.8
VB_kma0 cfg_kma0 0 1.98
VB_kma1 cfg_kma1 0 1.98
VB_kma2 cfg_kma2 0 1.98
VB_kmb0 cfg_kmb0 0 1.98
VB_kmb1 cfg_kmb1 0 1.98
VB_kmb2 cfg_kmb2 0 1.98
VB_kmc0 cfg_kmc0 0 1.98
VB_kmc1 cfg_kmc1 0 1.98
VB_kmc2 cfg_kmc2 0 1.98
VB_capp0 cfg_capp0 0 1.98
VB_capp1 cfg_capp1 0 0
VB_capp2 cfg_capp2 0 0
VB_capp3 cfg_capp3 0 0
VB_capn0 cfg_capn0 0 1.98
VB_capn1 cfg_capn1 0 0
VB_capn2 cfg_capn2 0 0
VB_capn3 cfg_capn3 0 0
VB_sw_in cfg_sw_in 0 1.98
VB_sw_fb cfg_sw_fb 0 1.98
VB_sw_out cfg_sw_out 0 1.98
VB_sw_b cfg_sw_b 0 1.98
VB_sw_bx cfg_sw_bx 0 0
VB_rst cfg_rst 0 0

XCAB vddc 0 vcm vctrl ibn_a ibn_b ibn_c ibn_o vcm vcm vcm vcm out_p out_n oext_p oext_n cfg_kma0 cfg_kma1 cfg_kma2 cfg_kmb0 cfg_kmb1 cfg_kmb2 cfg_kmc0 cfg_kmc1 cfg_kmc2 cfg_capp0 cfg_capp1 cfg_capp2 cfg_capp3 cfg_capn0 cfg_capn1 cfg_capn2 cfg_capn3 cfg_sw_in cfg_sw_fb cfg_sw_out cfg_sw_b cfg_sw_bx cfg_rst cab_m3_c4
.control

alter VCT dc = 1.8
alter VB_kma0 dc = 1.98
alter VB_kma1 dc = 1.98
alter VB_kma2 dc = 1.98
alter VB_kmb0 dc = 1.98
alter VB_kmb1 dc = 1.98
alter VB_kmb2 dc = 1.98
alter VB_kmc0 dc = 1.98
alter VB_kmc1 dc = 1.98
alter VB_kmc2 dc = 1.98
alter VB_capp0 dc = 1.98
alter VB_capp1 dc = 0
alter VB_capp2 dc = 0
alter VB_capp3 dc = 0
alter VB_capn0 dc = 1.98
alter VB_capn1 dc = 0
alter VB_capn2 dc = 0
alter VB_capn3 dc = 0
alter VB_sw_in dc = 1.98
alter VB_sw_fb dc = 1.98
alter VB_sw_out dc = 1.98
alter VB_sw_b dc = 1.98
alter VB_sw_bx dc = 0
alter VB_rst dc = 0

op
let icab = -1e6*i(VDDC)
echo "MEAS icab_worst_ua $&icab"
let vocm = 0.5*(v(out_p)+v(out_n))
echo "MEAS vocm_worst_v $&vocm"

alter VCT dc = 1.8
alter VB_kma0 dc = 1.98
alter VB_kma1 dc = 1.98
alter VB_kma2 dc = 1.98
alter VB_kmb0 dc = 1.98
alter VB_kmb1 dc = 1.98
alter VB_kmb2 dc = 1.98
alter VB_kmc0 dc = 1.98
alter VB_kmc1 dc = 1.98
alter VB_kmc2 dc = 1.98
alter VB_capp0 dc = 1.98
alter VB_capp1 dc = 0
alter VB_capp2 dc = 0
alter VB_capp3 dc = 0
alter VB_capn0 dc = 1.98
alter VB_capn1 dc = 0
alter VB_capn2 dc = 0
alter VB_capn3 dc = 0
alter VB_sw_in dc = 1.98
alter VB_sw_fb dc = 0
alter VB_sw_out dc = 1.98
alter VB_sw_b dc = 0
alter VB_sw_bx dc = 0
alter VB_rst dc = 0

op
let icab = -1e6*i(VDDC)
echo "MEAS icab_only_a_ua $&icab"
let vocm = 0.5*(v(out_p)+v(out_n))
echo "MEAS vocm_only_a_v $&vocm"

alter VCT dc = 1.8
alter VB_kma0 dc = 0
alter VB_kma1 dc = 0
alter VB_kma2 dc = 0
alter VB_kmb0 dc = 0
alter VB_kmb1 dc = 0
alter VB_kmb2 dc = 0
alter VB_kmc0 dc = 0
alter VB_kmc1 dc = 0
alter VB_kmc2 dc = 0
alter VB_capp0 dc = 0
alter VB_capp1 dc = 0
alter VB_capp2 dc = 0
alter VB_capp3 dc = 0
alter VB_capn0 dc = 0
alter VB_capn1 dc = 0
alter VB_capn2 dc = 0
alter VB_capn3 dc = 0
alter VB_sw_in dc = 0
alter VB_sw_fb dc = 0
alter VB_sw_out dc = 0
alter VB_sw_b dc = 0
alter VB_sw_bx dc = 0
alter VB_rst dc = 0

op
let icab = -1e6*i(VDDC)
echo "MEAS icab_all_off_ua $&icab"
let vocm = 0.5*(v(out_p)+v(out_n))
echo "MEAS vocm_all_off_v $&vocm"

let ib = -1e6*i(VDDB)
echo "MEAS ibias_core_ua $&ib"
quit
.endc
.end
