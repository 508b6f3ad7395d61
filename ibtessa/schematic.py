"""Writing xschem schematics and symbols as text: kit devices on a grid, each pin tied to its net by a
lab_pin placed exactly on the pin point (no wires), ports as ipin/opin/iopin, and box symbols.
Used by the generators in xschem/gen_*.py, which take device lists from ibtessa/cells/."""
from __future__ import annotations

HDR = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
OFFS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
}
SYM = {"nfet": "sky130_fd_pr/nfet_01v8.sym", "pfet": "sky130_fd_pr/pfet_01v8.sym",
       "res": "sky130_fd_pr/res_high_po_0p35.sym", "cap": "sky130_fd_pr/cap_mim_m3_1.sym"}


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


def sym_pin_points(pins) -> dict:
    """Pin point of each pin of a box symbol made by box_sym (relative to instance origin)."""
    return {p: (-100, -80 + 20 * i) for i, (p, _) in enumerate(pins)}


def box_sym(pins) -> str:
    h = 20 * len(pins) + 20
    out = ["v {xschem version=3.4.7 file_version=1.2}\nG {}\n"
           "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n"
           "V {}\nS {}\nE {}\n",
           f"P 4 5 -80 -100 80 -100 80 {h - 100} -80 {h - 100} -80 -100 {{}}\n",
           "T {@symname} -60 -120 0 0 0.25 0.25 {}\nT {@name} 40 -120 0 0 0.2 0.2 {}\n"]
    for p, dirn in pins:
        x, y = sym_pin_points(pins)[p]
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={dirn}}}\n"
                   f"L 4 -100 {y} -80 {y} {{}}\nT {{{p}}} -75 {y - 6} 0 0 0.15 0.15 {{}}\n")
    return "".join(out)


def place(devices, subckts=(), pins=(), cols=8, pitch_x=300, pitch_y=260) -> str:
    """devices: kit devices (dicts with kind/name/pins); subckts: (symbol, name, pinnets, sympins)."""
    out, lab = [HDR], 0
    items = list(devices) + list(subckts)
    for i, d in enumerate(items):
        x, y = pitch_x * (i % cols), pitch_y * (i // cols)
        if isinstance(d, dict):
            out.append(f"C {{{SYM[d['kind']]}}} {x} {y} 0 0 {{{attrs(d)}}}\n")
            pts = {p: OFFS[d["kind"]][p] for p in d["pins"]}
            nets = d["pins"]
        else:
            symf, name, nets, sympins = d
            out.append(f"C {{{symf}}} {x} {y} 0 0 {{name={name}}}\n")
            pts = sym_pin_points(sympins)
        for pin, net in nets.items():
            dx, dy = pts[pin]
            lab += 1
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{lab} sig_type=std_logic lab={net}}}\n")
    y0 = pitch_y * (len(items) // cols + 2)
    for i, (p, dirn) in enumerate(pins):
        sym = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[dirn]
        out.append(f"C {{{sym}}} {120 * i} {y0} 0 0 {{name=p{i + 1} lab={p}}}\n")
    return "".join(out)
