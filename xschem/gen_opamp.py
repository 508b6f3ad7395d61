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

HDR = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
# pin offsets (x, y) relative to the instance origin, rotation 0
OFFS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
}
SYM = {
    "nfet": "sky130_fd_pr/nfet_01v8.sym",
    "pfet": "sky130_fd_pr/pfet_01v8.sym",
    "res": "sky130_fd_pr/res_high_po_0p35.sym",
    "cap": "sky130_fd_pr/cap_mim_m3_1.sym",
}


def attrs(d: dict) -> str:
    k = d["kind"]
    if k in ("nfet", "pfet"):
        return (f"name={d['name']} L={d['L']} W={d['W']} nf={d.get('nf', 1)} mult=1 "
                f"model={k}_01v8 spiceprefix=X")
    if k == "res":
        return f"name={d['name']} L={d['L']} model=res_high_po_0p35 mult=1 spiceprefix=X"
    if k == "cap":
        return f"name={d['name']} model=cap_mim_m3_1 W={d['W']} L={d['L']} MF=1 spiceprefix=X"
    raise ValueError(k)


def sch() -> str:
    out = [HDR]
    lab = 0
    for i, d in enumerate(DEVICES):
        x, y = 240 * (i % 8), 200 * (i // 8)
        out.append(f"C {{{SYM[d['kind']]}}} {x} {y} 0 0 {{{attrs(d)}}}\n")
        for pin, net in d["pins"].items():
            dx, dy = OFFS[d["kind"]][pin]
            lab += 1
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{lab} sig_type=std_logic lab={net}}}\n")
    y0 = 200 * (len(DEVICES) // 8 + 2)
    for i, (p, dirn) in enumerate(PINS):
        sym = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[dirn]
        out.append(f"C {{{sym}}} {120 * i} {y0} 0 0 {{name=p{i + 1} lab={p}}}\n")
    return "".join(out)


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
