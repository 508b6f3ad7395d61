"""Devices and pins of `bias_branch`: PMOS cascode current source (MS on vbp1, MC on vbp2),
the same devices as the constant_gm_bias's own iout mirrors (M15/M17) at a quarter width."""
from __future__ import annotations

from ibtessa.schematic import Device

CELL = "bias_branch"
# vss: the p-substrate under the branch (its layout's p-tap ring); no device terminal is on it
PINS = [(p, "inout") for p in ("vdd", "vss", "vbp1", "vbp2", "iout")]

w_um, l_um, nf = 2.0, 2.0, 1   # ~2.9 uA per ibn pin (rev 5: half of rev 4's W=4 nf=2, ~5.8 uA, same 2 um fingers; the ibn diodes halved with it)

DEVICES = [
    Device("MS", "pfet", dict(D="x", G="vbp1", S="vdd", B="vdd"), w_um, l_um, nf),
    Device("MC", "pfet", dict(D="iout", G="vbp2", S="x", B="vdd"), w_um, l_um, nf),
]


def devices() -> list[Device]:
    return list(DEVICES)
