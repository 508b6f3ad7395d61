"""Devices and pins of `transmission_gate` (the schematic, the layout and LVS all read these)."""
from __future__ import annotations

from ibtessa.schematic import Device

CELL = "transmission_gate"

# ---- sizes (um) -------------------------------------------------------------------------------
l_sw_um = 0.15                  # main devices, minimum length
w_n_um, nf_n = 35.0, 7          # MN: 7 fingers of 5 um
w_p_um, nf_p = 50.0, 10         # MP: 10 fingers of 5 um
w_tie_um, l_tie_um = 0.84, 0.15 # body switches MNt1/MNt2/MPt1/MPt2
w_inv_n_um, w_inv_p_um, l_inv_um = 0.84, 1.68, 0.15  # en inverter

PINS = [("a", "inout"), ("b", "inout"), ("en", "in"), ("vdd", "inout"), ("vss", "inout")]


def _m(name, kind, d, g, s, b, w, l, nf=1):
    return Device(name, kind, dict(D=d, G=g, S=s, B=b), w, l, nf)


DEVICES = [
    _m("MN", "nfet", "a", "en", "b", "pb", w_n_um, l_sw_um, nf_n),
    _m("MP", "pfet", "a", "en_b", "b", "nb", w_p_um, l_sw_um, nf_p),
    _m("MNt1", "nfet", "pb", "en", "b", "vss", w_tie_um, l_tie_um),
    _m("MNt2", "nfet", "pb", "en_b", "vss", "vss", w_tie_um, l_tie_um),
    _m("MPt1", "pfet", "nb", "en_b", "b", "vdd", w_tie_um, l_tie_um),
    _m("MPt2", "pfet", "nb", "en", "vdd", "vdd", w_tie_um, l_tie_um),
    _m("MIn", "nfet", "en_b", "en", "vss", "vss", w_inv_n_um, l_inv_um),
    _m("MIp", "pfet", "en_b", "en", "vdd", "vdd", w_inv_p_um, l_inv_um),
]
