#!/usr/bin/env python3
"""Generate xschem/opamp.sch and xschem/opamp.sym (two-stage fully differential Miller op-amp
with double-differential-pair CMFB). Device sizes come from ibtessa/cells/opamp.py (SIZES).

Run:  python3 xschem/gen_opamp.py
"""
from __future__ import annotations

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from ibtessa.cells.opamp import DEVICES, PINS  # noqa: E402

from ibtessa.schematic import place  # noqa: E402


def sch() -> str:
    return place(DEVICES, pins=PINS, pitch_x=240, pitch_y=200)


def sym() -> str:
    n = len(PINS)
    h = 20 * ((n + 1) // 2) + 20
    out = ['v {xschem version=3.4.7 file_version=1.2}\n',
           'G {}\nK {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n',
           'V {}\nS {}\nE {}\n',
           f'P 4 5 -80 -{h} 80 -{h} 80 {h} -80 {h} -80 -{h} {{}}\n',
           'T {@symname} -40 -10 0 0 0.3 0.3 {}\nT {@name} 60 -' + str(h + 20) + ' 0 0 0.2 0.2 {}\n']
    left = [p for p in PINS if p[1] != "out"]
    right = [p for p in PINS if p[1] == "out"]
    for side, plist, x in (("l", left, -100), ("r", right, 100)):
        for j, (p, dirn) in enumerate(plist):
            y = -h + 20 + 20 * j
            out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={dirn}}}\n")
            xe = -80 if x < 0 else 80
            out.append(f"L 4 {x} {y} {xe} {y} {{}}\n")
            tx = -75 if x < 0 else 75
            out.append(f"T {{{p}}} {tx} {y - 6} 0 {0 if x < 0 else 1} 0.15 0.15 {{}}\n")
    return "".join(out)


if __name__ == "__main__":
    (HERE / "opamp.sch").write_text(sch())
    (HERE / "opamp.sym").write_text(sym())
    print("wrote", HERE / "opamp.sch", HERE / "opamp.sym")
