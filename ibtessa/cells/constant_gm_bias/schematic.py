"""xschem/constant_gm_bias.sch and .sym from devices.devices() (the one writer: ibtessa.schematic).

Run:  python3 -m ibtessa.cells.constant_gm_bias.schematic"""
from __future__ import annotations

from ibtessa import schematic
from ibtessa.cells.constant_gm_bias.devices import CELL, PINS, devices


def write(outdir=None):
    return schematic.write(CELL, devices(), PINS, outdir)


if __name__ == "__main__":
    print(*write())
