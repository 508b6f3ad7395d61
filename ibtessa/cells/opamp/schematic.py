"""xschem/opamp.sch and .sym from devices.DEVICES (the one writer: ibtessa.schematic).

Run:  python3 -m ibtessa.cells.opamp.schematic"""
from __future__ import annotations

from ibtessa import schematic
from ibtessa.cells.opamp.devices import CELL, DEVICES, PINS


def write(outdir=None):
    return schematic.write(CELL, DEVICES, PINS, outdir, pitch_x=240, pitch_y=200)


if __name__ == "__main__":
    print(*write())
