"""xschem/cap_array.sch/.sym (4 bits), cap_array_3b and cap_array_5b from devices.devices(nbits)
(the one writer: ibtessa.schematic). One unit-cap instance per unit (2^n for bit n).

Run:  python3 -m ibtessa.cells.cap_array.schematic"""
from __future__ import annotations

from ibtessa import schematic
from ibtessa.cells.cap_array.devices import NBITS_SUPPORTED, cell_name, devices, pins


def write(outdir=None):
    return [p for nb in NBITS_SUPPORTED
            for p in schematic.write(cell_name(nb), devices(nb), pins(nb), outdir)]


if __name__ == "__main__":
    print(*write())
