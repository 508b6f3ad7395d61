"""Devices and pins of `opamp`, and its small-signal hand equations."""
from __future__ import annotations

import math

from ibtessa.schematic import Device

CELL = "opamp"

# ---- sizes (um) -------------------------------------------------------------------------------
w_bias_um, l_bias_um, nf_bias = 4.6, 2.0, 2  # MB0 diode, ~2.9 uA (bias-tree branch, W=2 cascode; rev 4: 9.2 nf 4 at 5.8 uA)
w_tail_um, l_tail_um, nf_tail = 32.0, 2.0, 16  # MT, 2x MB0 -> 20 uA
w_in_um, l_in_um, nf_in = 20.0, 0.5, 4   # M1/M2
w_ld_um, w_lc_um, l_l_um = 6.0, 4.5, 0.5 # M3d/M4d diode (4 fingers), M3c/M4c cross-coupled (3)
nf_ld, nf_lc = 4, 3
w_cs_um, l_cs_um, nf_cs = 18.0, 0.5, 12  # M5/M6: second stage at its phase-margin need (rev 4, issue 13)
w_ls_um, l_ls_um, nf_ls = 12.0, 1.0, 6  # M7/M8 second-stage NMOS loads, 6 x M18
w_cmd_um, l_cmd_um = 2.0, 1.0            # M18 CMFB NMOS diode (vcmfb), 5 uA
w_ctail_um = 4.0                          # MTA/MTB CMFB tails (l_tail_um), ~2.5 uA each
w_cin_um, l_cin_um = 4.0, 0.5            # M9..M12 CMFB pairs
w_cp_um, l_cp_um = 2.0, 0.5              # M15/M16/M17 CMFB PMOS diodes/mirror
cc_w_um, cc_l_um = 13.0, 19.0           # Miller MiM cap per side 13 x 19 um (rev 5; 19 x 19 = 0.73 pF measured)
w_su_um, l_su_um = 1.0, 2.0            # MS1/MS2 start-up sinks on o1n/o1p (~1 uA each)
rz_l_um = 16.0                           # nulling resistor res_high_po_0p35 length (rev 5; rev 4: 14.5, ~15.5 kOhm; 18 and 22 break the layout's DRC)

PINS = [("vdd", "inout"), ("vss", "inout"), ("inp", "in"), ("inn", "in"), ("vcm", "in"),
        ("ibn", "in"), ("outp", "out"), ("outn", "out")]


def _m(name, kind, d, g, s, w, l, nf=1, b=None):
    b = b or ("vss" if kind == "nfet" else "vdd")
    return Device(name, kind, dict(D=d, G=g, S=s, B=b), w, l, nf)


def _devices():
    n, p = "nfet", "pfet"
    dv = [
        _m("MB0", n, "ibn", "ibn", "vss", w_bias_um, l_bias_um, nf_bias),
        _m("MT", n, "tail", "ibn", "vss", w_tail_um, l_tail_um, nf_tail),
        _m("M1", n, "o1n", "inp", "tail", w_in_um, l_in_um, nf_in),
        _m("M2", n, "o1p", "inn", "tail", w_in_um, l_in_um, nf_in),
        _m("M3d", p, "o1n", "o1n", "vdd", w_ld_um, l_l_um, nf_ld),
        _m("M3c", p, "o1n", "o1p", "vdd", w_lc_um, l_l_um, nf_lc),
        _m("M4d", p, "o1p", "o1p", "vdd", w_ld_um, l_l_um, nf_ld),
        _m("M4c", p, "o1p", "o1n", "vdd", w_lc_um, l_l_um, nf_lc),
        _m("M5", p, "outp", "o1n", "vdd", w_cs_um, l_cs_um, nf_cs),
        _m("M6", p, "outn", "o1p", "vdd", w_cs_um, l_cs_um, nf_cs),
        _m("MS1", n, "o1n", "ibn", "vss", w_su_um, l_su_um),
        _m("MS2", n, "o1p", "ibn", "vss", w_su_um, l_su_um),
        _m("M7", n, "outp", "vcmfb", "vss", w_ls_um, l_ls_um, nf_ls),
        _m("M8", n, "outn", "vcmfb", "vss", w_ls_um, l_ls_um, nf_ls),
        _m("MTA", n, "ta", "ibn", "vss", w_ctail_um, l_tail_um, 4),
        _m("MTB", n, "tb", "ibn", "vss", w_ctail_um, l_tail_um, 4),
        _m("M9", n, "cx", "outp", "ta", w_cin_um, l_cin_um),
        _m("M10", n, "cy", "vcm", "ta", w_cin_um, l_cin_um),
        _m("M11", n, "cy", "vcm", "tb", w_cin_um, l_cin_um),
        _m("M12", n, "cx", "outn", "tb", w_cin_um, l_cin_um),
        _m("M15", p, "cx", "cx", "vdd", w_cp_um, l_cp_um),
        _m("M16", p, "cy", "cy", "vdd", w_cp_um, l_cp_um),
        _m("M17", p, "vcmfb", "cx", "vdd", w_cp_um, l_cp_um),
        _m("M18", n, "vcmfb", "vcmfb", "vss", w_cmd_um, l_cmd_um),
        Device("RZ1", "res", dict(P="o1n", M="zp", B="vss"), None, rz_l_um),
        Device("RZ2", "res", dict(P="o1p", M="zn", B="vss"), None, rz_l_um),
        Device("CC1", "cap", dict(c0="outp", c1="zp"), cc_w_um, cc_l_um),
        Device("CC2", "cap", dict(c0="outn", c1="zn"), cc_w_um, cc_l_um),
    ]
    return dv


DEVICES = _devices()



def hand_analysis(gm1, gds1, gm3d, gm3c, gds3, gm5, gds5, gds7, cc_f, rz_ohm, c1_f, cl_f):
    """Small-signal hand equations of this op-amp (SI units in, dict out).
    A1 = gm1 / (gm3d - gm3c + gds1 + gds3)   (diode minus cross-coupled load conductance)
    A2 = gm5 / (gds5 + gds7)
    GBW = gm1 / (2 pi Cc);  zero fz = 1 / (2 pi Cc (Rz - 1/gm5)) (LHP when Rz > 1/gm5)
    p2 ~ gm5 Cc / (2 pi (C1 CL + Cc (C1 + CL)));  p3 ~ 1 / (2 pi Rz C1)"""
    a1 = gm1 / (gm3d - gm3c + gds1 + gds3)
    a2 = gm5 / (gds5 + gds7)
    return dict(
        a1_dB=20 * math.log10(a1), a2_dB=20 * math.log10(a2), a0_dB=20 * math.log10(a1 * a2),
        gbw_MHz=gm1 / (2 * math.pi * cc_f) / 1e6,
        fz_MHz=1 / (2 * math.pi * cc_f * (rz_ohm - 1 / gm5)) / 1e6,
        p2_MHz=gm5 * cc_f / (2 * math.pi * (c1_f * cl_f + cc_f * (c1_f + cl_f))) / 1e6,
        p3_MHz=1 / (2 * math.pi * rz_ohm * c1_f) / 1e6,
    )
