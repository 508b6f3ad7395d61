"""xschem/transconductor.sch and .sym (3 mirror bits) from devices.devices() (the one writer:
ibtessa.schematic); other mirror-bit counts write `transconductor_m<bits>`.

Run:  python3 -m ibtessa.cells.transconductor.schematic [mirror_bits]"""
from __future__ import annotations

import sys

from ibtessa import schematic
from ibtessa.cells.transconductor.devices import MIRROR_BITS, cell_name, devices, pins


def pin_dirs(bits: int = MIRROR_BITS) -> list[tuple[str, str]]:
    return [(p, "out" if p in ("outp", "outn") else "inout" if p in ("vdd", "vss") else "in")
            for p in pins(bits)]


def write(outdir=None, bits: int = MIRROR_BITS):
    return schematic.write(cell_name(bits), devices(bits), pin_dirs(bits), outdir, cols=12,
                           pitch_x=200, pitch_y=200)


if __name__ == "__main__":
    print(*write(bits=int(sys.argv[1]) if len(sys.argv) > 1 else MIRROR_BITS))
