"""xschem/transmission_gate.sch and .sym from devices.DEVICES (the one writer: ibtessa.schematic).

Run:  python3 -m ibtessa.cells.transmission_gate.schematic"""
from __future__ import annotations

from ibtessa import schematic
from ibtessa.cells.transmission_gate.devices import CELL, DEVICES, PINS


def write(outdir=None):
    return schematic.write(CELL, DEVICES, PINS, outdir)


if __name__ == "__main__":
    print(*write())
