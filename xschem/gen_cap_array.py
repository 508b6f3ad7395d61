#!/usr/bin/env python3
"""Generate xschem/cap_array.sch/.sym (4 bits) and cap_array_3b / cap_array_5b from
ibtessa/cells/cap_array.py (unit size, pins). One unit-cap instance per unit (2^n for bit n).

Run:  python3 xschem/gen_cap_array.py
"""
from __future__ import annotations

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))
from ibtessa.schematic import box_sym, place  # noqa: E402


def main():
    from ibtessa.cells.cap_array import NBITS_SUPPORTED, cell_name, devices, pins
    for nb in NBITS_SUPPORTED:
        caps, tgs = devices(nb)
        name = cell_name(nb)
        (HERE / f"{name}.sch").write_text(place(caps, tgs, pins(nb), cols=8))
        (HERE / f"{name}.sym").write_text(box_sym(pins(nb)))


if __name__ == "__main__":
    main()
