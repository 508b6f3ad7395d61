"""xschem/bias_branch.sch and .sym from devices.DEVICES (the one writer: ibtessa.schematic).

Run:  python3 -m ibtessa.cells.bias_branch.schematic"""
from __future__ import annotations

from ibtessa import schematic
from ibtessa.cells.bias_branch.devices import CELL, DEVICES, PINS


def write(outdir=None):
    return schematic.write(CELL, DEVICES, PINS, outdir)


if __name__ == "__main__":
    print(*write())
