"""Devices and pins of `transmission_gate` and of its sized variants (the schematic, the layout
and LVS all read these).

`transmission_gate` is the first, full-size gate (MN 7 x 5 um, MP 10 x 5 um).
Sized variants `transmission_gate_n<Wn>p<Wp>` (Wn, Wp: total widths in um) have the same
topology, MN in fingers of FINGER_N_UM and MP in fingers of FINGER_P_UM:
  - the capacitor-array bit switches: bit k is 2^k times BIT0 (n4p12), so Ron x C_bit is the
    same for every bit (binary-weighted switches; cells/cap_array);
  - the CAB routing switch ROUTING_SWITCH (n28p60), sized for the switch_ron row (<= 2 kOhm
    worst over corners, temperature and 1.62..1.98 V). Its worst case is ss/-40 C/1.62 V in the
    dead band near Vin = 0.93 V (schematic: n12p18 4.89 kOhm, n16p24 3.65, n12p48 2.71, n24p48
    2.04, n24p60 1.78, n28p60 1.67; at 1.8 V the same gates are about 5 times lower), so the
    device widths stay close to the full-size gate's; the layout is what gets smaller.
"""
from __future__ import annotations

import re

from ibtessa.schematic import Device

CELL = "transmission_gate"

# ---- sizes (um) -------------------------------------------------------------------------------
l_sw_um = 0.15                  # main devices, minimum length
w_n_um, nf_n = 35.0, 7          # MN of transmission_gate: 7 fingers of 5 um
w_p_um, nf_p = 50.0, 10         # MP of transmission_gate: 10 fingers of 5 um
w_tie_um, l_tie_um = 0.84, 0.15 # body switches MNt1/MNt2/MPt1/MPt2
w_inv_n_um, w_inv_p_um, l_inv_um = 0.84, 1.68, 0.15  # en inverter

FINGER_N_UM, FINGER_P_UM = 4.0, 6.0   # per-finger widths of the sized variants
BIT0_UM = (4.0, 12.0)                 # (Wn, Wp) of the bit-0 switch of the capacitor arrays
ROUTING_UM = (28.0, 60.0)             # (Wn, Wp) of the CAB routing switch

PINS = [("a", "inout"), ("b", "inout"), ("en", "in"), ("vdd", "inout"), ("vss", "inout")]


def _m(name, kind, d, g, s, b, w, l, nf=1):
    return Device(name, kind, dict(D=d, G=g, S=s, B=b), w, l, nf)


def gate_devices(wn_um: float, nfn: int, wp_um: float, nfp: int) -> list[Device]:
    """The eight devices of a transmission gate with main devices MN (wn_um total, nfn fingers)
    and MP (wp_um, nfp fingers)."""
    return [
        _m("MN", "nfet", "a", "en", "b", "pb", wn_um, l_sw_um, nfn),
        _m("MP", "pfet", "a", "en_b", "b", "nb", wp_um, l_sw_um, nfp),
        _m("MNt1", "nfet", "pb", "en", "b", "vss", w_tie_um, l_tie_um),
        _m("MNt2", "nfet", "pb", "en_b", "vss", "vss", w_tie_um, l_tie_um),
        _m("MPt1", "pfet", "nb", "en_b", "b", "vdd", w_tie_um, l_tie_um),
        _m("MPt2", "pfet", "nb", "en", "vdd", "vdd", w_tie_um, l_tie_um),
        _m("MIn", "nfet", "en_b", "en", "vss", "vss", w_inv_n_um, l_inv_um),
        _m("MIp", "pfet", "en_b", "en", "vdd", "vdd", w_inv_p_um, l_inv_um),
    ]


DEVICES = gate_devices(w_n_um, nf_n, w_p_um, nf_p)


def sized_cell(wn_um: float, wp_um: float) -> str:
    return f"{CELL}_n{wn_um:g}p{wp_um:g}"


def widths_of(cell: str) -> tuple[float, float]:
    """(Wn, Wp) in um of a sized gate, from its name."""
    m = re.fullmatch(rf"{CELL}_n([0-9.]+)p([0-9.]+)", cell)
    if not m:
        raise ValueError(f"{cell} is not a sized transmission gate")
    return float(m[1]), float(m[2])


def sized_devices(wn_um: float, wp_um: float) -> list[Device]:
    nfn, nfp = round(wn_um / FINGER_N_UM), round(wp_um / FINGER_P_UM)
    if nfn * FINGER_N_UM != wn_um or nfp * FINGER_P_UM != wp_um:
        raise ValueError(f"widths {wn_um:g}/{wp_um:g} um are not whole fingers of "
                         f"{FINGER_N_UM:g}/{FINGER_P_UM:g} um")
    return gate_devices(wn_um, nfn, wp_um, nfp)


def devices_of(cell: str) -> list[Device]:
    return DEVICES if cell == CELL else sized_devices(*widths_of(cell))


ROUTING_SWITCH = sized_cell(*ROUTING_UM)


def bit_switch(bit: int) -> str:
    """Capacitor-array bit switch: 2^bit times the bit-0 gate (Ron x C_bit the same for every bit)."""
    return sized_cell(BIT0_UM[0] * 2 ** bit, BIT0_UM[1] * 2 ** bit)


def sized_cells() -> list[str]:
    """Every sized variant the project uses: bit switches of the 3..5-bit arrays, routing switch."""
    return sorted({bit_switch(b) for b in range(5)} | {ROUTING_SWITCH}, key=widths_of)
