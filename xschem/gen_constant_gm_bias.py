"""Generate xschem/constant_gm_bias.sch (+ .sym): wide-swing cascode constant-gm (beta-multiplier)
bias with start-up. Every device pin gets a lab_pin with its net name (no wires).

Run: python3 xschem/gen_constant_gm_bias.py   (sizes come from ibtessa.cells.bias)
"""
from __future__ import annotations

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from ibtessa.cells import bias as B  # noqa: E402

CELL = "constant_gm_bias"
PINS = ["vdd", "vss", "vbp1", "vbp2", "vbn1", "vbn2", "iout0", "iout1"]

# pin points relative to the symbol origin
PT = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
}
SYM = {"nfet": "sky130_fd_pr/nfet_01v8.sym", "pfet": "sky130_fd_pr/pfet_01v8.sym",
       "res": "sky130_fd_pr/res_high_po.sym"}


def devices():
    wn, ln, wp, lp = B.w_n_um, B.l_n_um, B.w_p_um, B.l_p_um
    fn, fp = B.nf_n, B.nf_p
    n = lambda name, d, g, s, w, l, nf: ("nfet", name, dict(D=d, G=g, S=s, B="vss"), w, l, nf)
    p = lambda name, d, g, s, w, l, nf: ("pfet", name, dict(D=d, G=g, S=s, B="vdd"), w, l, nf)
    return [
        # beta-multiplier core: branch A (nfet side diode-connected through its cascode)
        p("M5", "x5", "vbp1", "vdd", wp, lp, fp),
        p("M7", "vbn1", "vbp2", "x5", wp, lp, fp),
        n("M3", "vbn1", "vbn2", "x1", wn, ln, fn),
        n("M1", "x1", "vbn1", "vss", wn, ln, fn),
        # branch B (pfet side diode-connected through its cascode), m-times nfet with R_B
        p("M6", "x6", "vbp1", "vdd", wp, lp, fp),
        p("M8", "vbp1", "vbp2", "x6", wp, lp, fp),
        n("M4", "vbp1", "vbn2", "x2", wn, ln, fn),
        n("M2", "x2", "vbn1", "xr", wn * B.m_ratio, ln, fn * B.m_ratio),
        ("res", "R1", dict(P="xr", M="vss", B="vss"), B.w_r_um, B.l_r_um, 1),
        # wide-swing cascode gate for the nfets (vbn2): weak diode fed by a pfet cascode source
        p("M9", "x9", "vbp1", "vdd", wp, lp, fp),
        p("M10", "vbn2", "vbp2", "x9", wp, lp, fp),
        n("M11", "vbn2", "vbn2", "vss", B.w_cn_um, B.l_cn_um, 1),
        # wide-swing cascode gate for the pfets (vbp2): weak diode fed by an nfet cascode sink
        p("M12", "vbp2", "vbp2", "vdd", B.w_cp_um, B.l_cp_um, 1),
        n("M13", "vbp2", "vbn2", "x13", wn, ln, fn),
        n("M14", "x13", "vbn1", "vss", wn, ln, fn),
        # start-up: weak always-on pull-up, sensed off by vbn1; pulls vbp1/vbp2 down while off
        p("MS1", "ns", "vss", "vdd", B.w_su_pull_um, B.l_su_pull_um, 1),
        n("MS2", "ns", "vbn1", "vss", B.w_su_sense_um, B.l_su_sense_um, 1),
        n("MS3", "vbp1", "ns", "vss", B.w_su_kick_um, B.l_su_kick_um, 1),
        n("MS4", "vbp2", "ns", "vss", B.w_su_kick_um, B.l_su_kick_um, 1),
        # output branches: pfet cascode current sources, 1:1 with the core
        p("M15", "x15", "vbp1", "vdd", wp, lp, fp),
        p("M17", "iout0", "vbp2", "x15", wp, lp, fp),
        p("M16", "x16", "vbp1", "vdd", wp, lp, fp),
        p("M18", "iout1", "vbp2", "x16", wp, lp, fp),
    ]


def fmt(v):
    return f"{v:g}"


def sch_text() -> str:
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for i, pin in enumerate(PINS):
        out.append(f"C {{iopin.sym}} {-400} {i * 40} 0 0 {{name=p{i + 1} lab={pin}}}")
    for k, (typ, name, nets, w, l, nf) in enumerate(devices()):
        x, y = 300 * (k % 6), 300 * (k // 6)
        if typ == "res":
            attrs = f"name={name} W={fmt(w)} L={fmt(l)} model=res_high_po spiceprefix=X mult=1"
        else:
            model = "nfet_01v8" if typ == "nfet" else "pfet_01v8"
            attrs = (f"name={name} W={fmt(w)} L={fmt(l)} nf={nf} mult=1 model={model} spiceprefix=X")
        out.append(f"C {{{SYM[typ]}}} {x} {y} 0 0 {{{attrs}}}")
        for pin, (dx, dy) in PT[typ].items():
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l_{name}_{pin} lab={nets[pin]}}}")
    return "\n".join(out) + "\n"


def sym_text() -> str:
    h = 20 * len(PINS) + 20
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           "V {}", "S {}", "E {}",
           f"L 4 -100 -20 100 -20 {{}}", f"L 4 -100 {h} 100 {h} {{}}",
           f"L 4 -100 -20 -100 {h} {{}}", f"L 4 100 -20 100 {h} {{}}",
           f"T {{@symname}} -80 {h + 5} 0 0 0.25 0.25 {{}}", f"T {{@name}} -80 -40 0 0 0.25 0.25 {{}}"]
    for i, pin in enumerate(PINS):
        y = 20 * i
        out.append(f"L 7 -120 {y} -100 {y} {{}}")
        out.append(f"B 5 -122.5 {y - 2.5} -117.5 {y + 2.5} {{name={pin} dir=inout}}")
        out.append(f"T {{{pin}}} -95 {y - 6} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    (HERE / f"{CELL}.sch").write_text(sch_text())
    (HERE / f"{CELL}.sym").write_text(sym_text())
    print(f"wrote {HERE / CELL}.sch/.sym")
