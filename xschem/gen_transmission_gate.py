#!/usr/bin/env python3
"""Generate xschem/transmission_gate.sch and .sym from ibtessa/cells/switch.py (DEVICES, PINS).
The schematic writer is ibtessa/schematic.py.

Run:  python3 xschem/gen_transmission_gate.py
"""
from __future__ import annotations

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from ibtessa.schematic import box_sym, place  # noqa: E402


def main():
    from ibtessa.cells.switch import DEVICES, PINS
    (HERE / "transmission_gate.sch").write_text(place(DEVICES, pins=PINS))
    (HERE / "transmission_gate.sym").write_text(box_sym(PINS))


if __name__ == "__main__":
    main()
