"""Devices and pins of `constant_gm_bias`: wide-swing cascode constant-gm (beta-multiplier)
bias with start-up."""
from __future__ import annotations

from ibtessa.schematic import Device

CELL = "constant_gm_bias"
PINS = [(p, "inout") for p in ("vdd", "vss", "vbp1", "vbp2", "vbn1", "vbn2", "iout0", "iout1")]

# --- sizes (um) -------------------------------------------------------------------------------
w_n_um, l_n_um, nf_n = 8.0, 2.0, 2        # M1, M3, M4, M13, M14 (M2 = m_ratio x M1)
m_ratio = 8                               # beta-multiplier ratio m (M2 W = m * w_n_um)
w_p_um, l_p_um, nf_p = 8.0, 2.0, 2        # every pfet mirror / cascode (M5..M10, M15..M18)
w_r_um, l_r_um = 1.41, 40.0               # R_B, sky130_fd_pr__res_high_po (1.41 um kit width)
w_cn_um, l_cn_um = 2.0, 4.0               # M11: vbn2 diode, (W/L) = (W/L)_n / 8
w_cp_um, l_cp_um = 8.0, 10.0              # M12: vbp2 diode, (W/L) = (W/L)_p / 5
w_su_pull_um, l_su_pull_um = 0.42, 20.0   # MS1: weak always-on pull-up of start-up node ns
w_su_sense_um, l_su_sense_um = 4.0, 1.0   # MS2: senses vbn1, pulls ns low once running
w_su_kick_um, l_su_kick_um = 1.0, 1.0     # MS3/MS4: pull vbp1/vbp2 down while ns is high
STARTUP = ("MS1", "MS2", "MS3", "MS4")    # the start-up branch (removed by faults.bias_no_startup)


def _n(name, d, g, s, w, l, nf):
    return Device(name, "nfet", dict(D=d, G=g, S=s, B="vss"), w, l, nf)


def _p(name, d, g, s, w, l, nf):
    return Device(name, "pfet", dict(D=d, G=g, S=s, B="vdd"), w, l, nf)


def devices() -> list[Device]:
    wn, ln, wp, lp, fn, fp = w_n_um, l_n_um, w_p_um, l_p_um, nf_n, nf_p
    return [
        # beta-multiplier core: branch A (nfet side diode-connected through its cascode)
        _p("M5", "x5", "vbp1", "vdd", wp, lp, fp),
        _p("M7", "vbn1", "vbp2", "x5", wp, lp, fp),
        _n("M3", "vbn1", "vbn2", "x1", wn, ln, fn),
        _n("M1", "x1", "vbn1", "vss", wn, ln, fn),
        # branch B (pfet side diode-connected through its cascode), m-times nfet with R_B
        _p("M6", "x6", "vbp1", "vdd", wp, lp, fp),
        _p("M8", "vbp1", "vbp2", "x6", wp, lp, fp),
        _n("M4", "vbp1", "vbn2", "x2", wn, ln, fn),
        _n("M2", "x2", "vbn1", "xr", wn * m_ratio, ln, fn * m_ratio),
        Device("R1", "res", dict(P="xr", M="vss", B="vss"), w_r_um, l_r_um),
        # wide-swing cascode gate for the nfets (vbn2): weak diode fed by a pfet cascode source
        _p("M9", "x9", "vbp1", "vdd", wp, lp, fp),
        _p("M10", "vbn2", "vbp2", "x9", wp, lp, fp),
        _n("M11", "vbn2", "vbn2", "vss", w_cn_um, l_cn_um, 1),
        # wide-swing cascode gate for the pfets (vbp2): weak diode fed by an nfet cascode sink
        _p("M12", "vbp2", "vbp2", "vdd", w_cp_um, l_cp_um, 1),
        _n("M13", "vbp2", "vbn2", "x13", wn, ln, fn),
        _n("M14", "x13", "vbn1", "vss", wn, ln, fn),
        # start-up: weak always-on pull-up, sensed off by vbn1; pulls vbp1/vbp2 down while off
        _p("MS1", "ns", "vss", "vdd", w_su_pull_um, l_su_pull_um, 1),
        _n("MS2", "ns", "vbn1", "vss", w_su_sense_um, l_su_sense_um, 1),
        _n("MS3", "vbp1", "ns", "vss", w_su_kick_um, l_su_kick_um, 1),
        _n("MS4", "vbp2", "ns", "vss", w_su_kick_um, l_su_kick_um, 1),
        # output branches: pfet cascode current sources, 1:1 with the core
        _p("M15", "x15", "vbp1", "vdd", wp, lp, fp),
        _p("M17", "iout0", "vbp2", "x15", wp, lp, fp),
        _p("M16", "x16", "vbp1", "vdd", wp, lp, fp),
        _p("M18", "iout1", "vbp2", "x16", wp, lp, fp),
    ]
