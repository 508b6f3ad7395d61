"""Devices and pins of the capacitor arrays `cap_array` (4 bits), `cap_array_3b`, `cap_array_5b`."""
from __future__ import annotations

from ibtessa.schematic import Device, Instance

# ---- sizes ------------------------------------------------------------------------------------
# Unit cap: C = ca * (W + dw)^2, ca = 2.0 fF/um^2, dw = 0.15 um (nominal); ll cap corner
# ca = 1.78 fF/um^2, dw = 0.055 um. W = L = 12.3 um: 310 fF nominal, 272 fF in ll, so that
# C(15) >= 4.0 pF even in the low-cap corner (11.5 um would give 3.56 pF in ll).
unit_w_um = unit_l_um = 12.3
NBITS_DEFAULT = 4
NBITS_SUPPORTED = (3, 4, 5)


def cell_name(nbits: int = NBITS_DEFAULT) -> str:
    if nbits not in NBITS_SUPPORTED:
        raise ValueError(f"cap bits must be one of {NBITS_SUPPORTED}, got {nbits}")
    return "cap_array" if nbits == NBITS_DEFAULT else f"cap_array_{nbits}b"


def bits_of(cell: str) -> int:
    return {cell_name(n): n for n in NBITS_SUPPORTED}[cell]


def pins(nbits: int = NBITS_DEFAULT):
    return ([("a", "inout"), ("b", "inout")] + [(f"b{i}", "in") for i in range(nbits)]
            + [("vdd", "inout"), ("vss", "inout")])


def devices(nbits: int = NBITS_DEFAULT) -> list:
    """Unit caps (kit devices), then one bit switch per bit: transmission_gate sized 2^n times
    the bit-0 gate (transmission_gate.devices.bit_switch), so Ron x C_bit is the same for every
    bit and the zero 1/(2 pi Ron C) of a switch in series with its capacitor does not depend
    on the code."""
    from ibtessa.cells.transmission_gate.devices import PINS as TG_PINS, bit_switch
    caps, tgs = [], []
    for n in range(nbits):
        for k in range(2 ** n):
            caps.append(Device(f"C{n}_{k}", "cap", dict(c0="a", c1=f"x{n}"), unit_w_um, unit_l_um))
        tgs.append(Instance(f"XS{n}", bit_switch(n),
                            dict(a=f"x{n}", b="b", en=f"b{n}", vdd="vdd", vss="vss"), TG_PINS))
    return caps + tgs


def unit_cap_fF(ca_fF_um2: float = 2.0, dw_um: float = 0.15) -> float:
    return ca_fF_um2 * (unit_w_um + dw_um) * (unit_l_um + dw_um)
