"""xschem/transmission_gate.sch/.sym and the sized variants transmission_gate_n<Wn>p<Wp>.sch/.sym
from devices (the one writer: ibtessa.schematic).

Run:  python3 -m ibtessa.cells.transmission_gate.schematic"""
from __future__ import annotations

from ibtessa import schematic
from ibtessa.cells.transmission_gate.devices import CELL, DEVICES, PINS, sized_cells, devices_of


def write(outdir=None):
    paths = list(schematic.write(CELL, DEVICES, PINS, outdir))
    for cell in sized_cells():
        paths += schematic.write(cell, devices_of(cell), PINS, outdir)
    return paths


if __name__ == "__main__":
    print(*write())
