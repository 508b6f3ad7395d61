"""LEF view (abstract) of a layout cell, from its GDS: MACRO with CLASS BLOCK, ORIGIN, SIZE, one
PIN per pin text (direction and use from the pin's name and the array model), its shapes on
the pin's metal, and an OBS per metal layer (met1..met5) covering what the cell draws on it
(the merged shapes, each reduced to rectangles; for a large cell, the layer's bounding box).
Readable by OpenROAD (read_lef with the sky130hd technology LEF), tests/test_lef.py.

    lef_text(gds, cell) -> str
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from ibtessa.layout import L

LEF_LAYER = {"m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4", "m5": "met5"}
POWER = {"vdd": "POWER", "vss": "GROUND"}
OUTPUTS = ("out", "oext", "dout")
MAX_OBS_RECTS = 400          # per layer; beyond this the layer's bounding box is the obstruction


def pin_direction(name: str) -> str:
    if name in POWER:
        return "INOUT"
    return "OUTPUT" if name.startswith(OUTPUTS) else "INPUT"


def _rects(region: db.Region, dbu: float):
    """The region as boxes (bounding boxes of its trapezoid decomposition: every trapezoid of a
    Manhattan layout is a rectangle)."""
    return [p.bbox().to_dtype(dbu) for p in region.decompose_trapezoids_to_region().each()]


def lef_text(gds, cell: str) -> str:
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    bb = top.dbbox()
    dbu = ly.dbu
    pins: dict[str, list[tuple[str, db.DBox]]] = {}
    for m in LEF_LAYER:
        li = ly.find_layer(*L[f"{m}pin"])
        if li is None:
            continue
        boxes = [s.dbbox() for s in top.shapes(li).each() if not s.is_text()]
        for s in top.shapes(li).each():
            if s.is_text():
                p = s.dtext.position()
                for b in boxes:
                    if b.contains(p):
                        pins.setdefault(s.text_string, []).append((m, b))
    org = db.DVector(-bb.left, -bb.bottom)
    f = lambda v: f"{v:.3f}"   # noqa: E731
    out = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
           f"MACRO {cell}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN {} 0 0 ;".format(cell),
           f"  SIZE {f(bb.width())} BY {f(bb.height())} ;", "  SYMMETRY X Y ;"]
    for name in sorted(pins):
        out += [f"  PIN {name}", f"    DIRECTION {pin_direction(name)} ;"]
        if name in POWER:
            out.append(f"    USE {POWER[name]} ;")
        else:
            out.append("    USE SIGNAL ;")
        out.append("    PORT")
        for m, b in pins[name]:
            b = b.moved(org)
            out += [f"      LAYER {LEF_LAYER[m]} ;",
                    f"        RECT {f(b.left)} {f(b.bottom)} {f(b.right)} {f(b.top)} ;"]
        out += ["    END", f"  END {name}"]
    out.append("  OBS")
    t = db.DCplxTrans(1.0, 0, False, org.x, org.y).to_itrans(dbu)
    for m, lname in LEF_LAYER.items():
        li = ly.find_layer(*L[m])
        if li is None:
            continue
        reg = db.Region(top.begin_shapes_rec(li)).merged().transformed(t)
        if reg.is_empty():
            continue
        rects = _rects(reg, dbu)
        if len(rects) > MAX_OBS_RECTS:
            rects = [reg.bbox().to_dtype(dbu)]
        out.append(f"    LAYER {lname} ;")
        out += [f"      RECT {f(r.left)} {f(r.bottom)} {f(r.right)} {f(r.top)} ;" for r in rects]
    out += ["  END", f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(out)


def write(gds, cell: str, path: Path) -> Path:
    Path(path).write_text(lef_text(gds, cell))
    return Path(path)
