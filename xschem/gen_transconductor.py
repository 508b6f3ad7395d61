#!/usr/bin/env python3
"""Generate xschem/transconductor.sch (+ .sym) from the device list in ibtessa/cells/transconductor.py.

Run: python3 xschem/gen_transconductor.py [mirror_bits]   (default 3 -> cell `transconductor`;
other values write `transconductor_m<bits>`). Every device is placed on a grid with a lab_pin on each
pin point (no wires), as the project's xschem convention allows."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ibtessa.cells.transconductor import devices, pins  # noqa: E402

HERE = Path(__file__).resolve().parent
# pin points relative to the instance origin (from the kit symbols' B lines)
PINPTS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "res": {"D": (0, -30), "S": (0, 30), "B": (-20, 0)},  # res_high_po: P, M, B
}
HDR = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


def lab(x, y, net, rot=0):
    return f"C {{lab_pin.sym}} {x} {y} {rot} 0 {{name=l_{x}_{y} sig_type=std_logic lab={net}}}\n"


def write_sch(cell: str, bits: int) -> Path:
    out = [HDR]
    for i, p in enumerate(pins(bits)):
        sym = {"outp": "opin.sym", "outn": "opin.sym"}.get(p, "iopin.sym" if p in ("vdd", "vss") else "ipin.sym")
        out.append(f"C {{{sym}}} -400 {-1000 + 40 * i} 0 0 {{name=p{i} lab={p}}}\n")
    for k, d in enumerate(devices(bits)):
        name, kind, D, G, S, B, W, L, nf, m = d
        x, y = 200 * (k % 12), 200 * (k // 12)
        if kind == "res":
            out.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W={W:g} L={L:g} "
                       f"model=res_high_po spiceprefix=X mult={m}}}\n")
            for pin, net in zip("DSB", (D, S, B)):
                px, py = PINPTS[kind][pin]
                out.append(lab(x + px, y + py, net, 2))
            continue
        model = "nfet_01v8" if kind == "nfet" else "pfet_01v8"
        out.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={L:g} W={W:g} nf={nf} "
            f"mult={m} ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model={model} spiceprefix=X}}\n")
        pp = PINPTS[kind]
        for pin, net in zip("DGSB", (D, G, S, B)):
            px, py = pp[pin]
            out.append(lab(x + px, y + py, net, 2 if pin != "G" else 0))
    path = HERE / f"{cell}.sch"
    path.write_text("".join(out))
    return path


def write_sym(cell: str, bits: int) -> Path:
    ps = pins(bits)
    left = [p for p in ps if p not in ("outp", "outn", "vdd", "vss")]
    h = 20 * max(len(left), 4) + 20
    out = ["v {xschem version=3.4.7 file_version=1.2}\n",
           'G {}\nK {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\nV {}\nS {}\nE {}\n',
           f"L 4 -80 -20 80 -20 {{}}\nL 4 -80 {h} 80 {h} {{}}\nL 4 -80 -20 -80 {h} {{}}\nL 4 80 -20 80 {h} {{}}\n",
           "T {@symname} -60 -50 0 0 0.25 0.25 {}\nT {@name} -60 -70 0 0 0.25 0.25 {}\n"]

    def pin(name, x, y, d, tx):
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={d}}}\n")
        out.append(f"T {{{name}}} {tx} {y - 6} 0 0 0.15 0.15 {{}}\n")

    # pins in the subckt order of pins()
    order = {p: i for i, p in enumerate(ps)}
    li = ri = 0
    for p in ps:
        if p in left:
            pin(p, -80, 20 * li, "in", -75); li += 1
        elif p in ("outp", "outn"):
            pin(p, 80, 20 * ri, "out", 50); ri += 1
        elif p == "vdd":
            pin(p, 0, -20, "inout", 5)
        else:
            pin(p, 0, h, "inout", 5)
    path = HERE / f"{cell}.sym"
    path.write_text("".join(out))
    return path


if __name__ == "__main__":
    bits = int(sys.argv[1]) if len(sys.argv) > 1 else 3
    cell = "transconductor" if bits == 3 else f"transconductor_m{bits}"
    print(write_sch(cell, bits), write_sym(cell, bits))
