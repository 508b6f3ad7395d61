"""Shared layout helpers (each block's layout.py uses them): Magic sky130 device generators (batch) and klayout.db placement/wiring.

Device cells come from Magic's PDK generators (magic/gencells.tcl, `magic::gencell ...`),
written as GDS into build/layout/gen/ and copied into a klayout.db Layout. Wiring uses
li1/met1/met2/met3 with the sky130 via rules below. Pins are met3 (or met2) pin shapes
(datatype 16) with a text on the same pin layer: the sky130A Magic tech maps texts on
`MET3PIN 70/16` to ports ("labels MET3PIN port" in its cifinput section).
"""
from __future__ import annotations

import hashlib
import json
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ibtessa import BUILD, ROOT
from ibtessa.tools import PDK_ROOT, ToolMissing, require_tool, run_magic  # noqa: F401 (re-exported)

MAGIC_DIR = ROOT / "magic"
LAYOUT_BUILD = BUILD / "layout"

L = dict(
    nwell=(64, 20), dnwell=(64, 18), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44),
    li=(67, 20), mcon=(67, 44), m1=(68, 20), via1=(68, 44), m2=(69, 20), via2=(69, 44),
    m3=(70, 20), via3=(70, 44), m4=(71, 20), via4=(71, 44), m5=(72, 20), capm=(89, 44),
    nsdm=(93, 44), psdm=(94, 20),
    m1pin=(68, 16), m2pin=(69, 16), m3pin=(70, 16), m4pin=(71, 16), m5pin=(72, 16),
)

# via rules (um): size, lower-metal enclosure (all / one pair of sides), upper enclosure
VIA1 = 0.15          # m1 enc 0.055 / 0.085 ; m2 enc 0.055 / 0.085
VIA2 = 0.20          # m2 enc 0.040 / 0.085 ; m3 enc 0.065
VIA3 = 0.20          # m3 enc 0.060 / 0.090 ; m4 enc 0.065
MCON = 0.17          # li enc 0 ; m1 enc 0.03 / 0.06


def gencells(specs: dict[str, tuple[str, dict]], outdir: Path | None = None) -> dict[str, Path]:
    """specs: name -> (gencell proc e.g. 'sky130::sky130_fd_pr__nfet_01v8', {param: value}).
    Magic mosfet 'w' is PER FINGER. Returns name -> GDS path. Cached by parameter hash."""
    outdir = Path(outdir or LAYOUT_BUILD / "gen")
    outdir.mkdir(parents=True, exist_ok=True)
    todo, paths = {}, {}
    for name, (gen, params) in specs.items():
        line = f"{gen} " + " ".join(f"{k} {v}" for k, v in params.items())
        h = hashlib.sha1(line.encode()).hexdigest()[:10]
        fname = f"{name}_{h}"
        paths[name] = outdir / f"{fname}.gds"
        if not paths[name].exists():
            todo[fname] = line
    if todo:
        spec = outdir / "spec_todo.txt"
        spec.write_text("".join(f"{n} {l}\n" for n, l in todo.items()))
        run_magic(MAGIC_DIR / "gencells.tcl", dict(GENSPEC=spec, GENOUT=outdir), cwd=outdir)
    for n, p in paths.items():
        if not p.exists():
            raise RuntimeError(f"Magic generator did not write {p}")
    return paths


# ---------------------------------------------------------------- klayout helpers
class Canvas:
    """A klayout.db cell with paint helpers in um."""

    def __init__(self, ly: db.Layout, cell: db.Cell):
        self.ly, self.cell = ly, cell
        self._li = {}

    def layer(self, name):
        if name not in self._li:
            self._li[name] = self.ly.layer(*L[name])
        return self._li[name]

    def box(self, name, x1, y1, x2, y2):
        if x2 < x1:
            x1, x2 = x2, x1
        if y2 < y1:
            y1, y2 = y2, y1
        self.cell.shapes(self.layer(name)).insert(db.DBox(x1, y1, x2, y2))

    def cbox(self, name, x, y, w, h):
        self.box(name, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def label(self, pinlayer, text, x, y, w=0.4, h=0.4):
        """Pin shape + text on the pin layer (Magic reads texts on <metal>PIN as ports)."""
        self.cbox(pinlayer, x, y, w, h)
        self.cell.shapes(self.layer(pinlayer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    # vias: pads sized for the sky130 enclosure rules (square pads, 0.085 all round)
    def via1(self, x, y):
        self.cbox("via1", x, y, VIA1, VIA1)
        self.cbox("m1", x, y, 0.32, 0.32)
        self.cbox("m2", x, y, 0.32, 0.32)

    def via2(self, x, y):
        self.cbox("via2", x, y, VIA2, VIA2)
        self.cbox("m2", x, y, 0.37, 0.37)
        self.cbox("m3", x, y, 0.33, 0.33)

    def via3(self, x, y):
        self.cbox("via3", x, y, VIA3, VIA3)
        self.cbox("m3", x, y, 0.38, 0.38)
        self.cbox("m4", x, y, 0.33, 0.33)

    def mcon(self, x, y):
        self.cbox("mcon", x, y, MCON, MCON)
        self.cbox("li", x, y, MCON, MCON)
        self.cbox("m1", x, y, 0.29, 0.29)


def import_cell(ly: db.Layout, gds: Path) -> db.Cell:
    """Copy the (single) generated child cell of a Magic gencell GDS into ly; reuse if present."""
    src = db.Layout()
    src.read(str(gds))
    top = src.top_cell()
    child = src.cell(next(iter(top.each_child_cell())))
    if ly.has_cell(child.name):
        return ly.cell(child.name)
    new = ly.create_cell(child.name)
    new.copy_tree(child)
    return new


@dataclass
class Mos:
    """Geometry of a Magic-generated mosfet (guard ring on), from its GDS shapes (device coords)."""
    cell: db.Cell
    stripes: list = field(default_factory=list)    # m1 S/D stripes (DBox), left to right
    top_pads: list = field(default_factory=list)   # m1 gate pads above the diffusion
    bot_pads: list = field(default_factory=list)
    ring_l: db.DBox | None = None                  # li guard-ring left / right sides
    ring_r: db.DBox | None = None
    bbox: db.DBox | None = None

    @classmethod
    def of(cls, ly: db.Layout, cell: db.Cell) -> "Mos":
        m = cls(cell)
        diff = cell.dbbox_per_layer(ly.layer(*L["diff"]))
        for s in cell.shapes(ly.layer(*L["m1"])).each():
            b = s.dbbox()
            if b.bottom >= diff.top - 1e-6:
                m.top_pads.append(b)
            elif b.top <= diff.bottom + 1e-6:
                m.bot_pads.append(b)
            else:
                m.stripes.append(b)
        li = [s.dbbox() for s in cell.shapes(ly.layer(*L["li"])).each()]
        sides = [b for b in li if b.height() > diff.height() + 0.3 and b.width() < 0.2]
        m.ring_l = min(sides, key=lambda b: b.left)
        m.ring_r = max(sides, key=lambda b: b.right)
        m.stripes.sort(key=lambda b: b.left)
        m.top_pads.sort(key=lambda b: b.left)
        m.bot_pads.sort(key=lambda b: b.left)
        m.bbox = cell.dbbox()
        return m


class PlacedMos:
    """A mosfet instance at (x0, y0) with its terminal wiring:
    stripes alternate; `up` stripes (odd index) get via1s on their upper half and an m2 riser that
    goes UP, `down` stripes (even index) on their lower half with an m2 riser going DOWN.
    Gate: m1 bars over the top and bottom gate pads, joined by an m1 column over the left side
    of the guard ring. Body: mcons on the right side of the guard ring + m1 column.
    Risers (m2, 0.28 wide) run to y targets set later with `riser(...)`."""

    W2 = 0.28  # m2 riser width

    def __init__(self, cv: Canvas, mos: Mos, x0: float, y0: float, name: str = ""):
        self.cv, self.m, self.x0, self.y0, self.name = cv, mos, x0, y0, name
        cv.cell.insert(db.DCellInstArray(mos.cell.cell_index(), db.DTrans(db.DVector(x0, y0))))
        self.risers = []
        self._wire()

    def X(self, x):
        return x + self.x0

    def Y(self, y):
        return y + self.y0

    def _wire(self):
        cv, m = self.cv, self.m
        # S/D stripes: via1 columns on half the stripe
        self.sd = []  # (kind 'up'/'down', x, y_end_of_pad)
        for k, s in enumerate(m.stripes):
            up = (k % 2 == 1)
            cx = (s.left + s.right) / 2
            h = s.height()
            if up:
                lo, hi = s.center().y + 0.05, s.top - 0.1
            else:
                lo, hi = s.bottom + 0.1, s.center().y - 0.05
            n = max(1, int((hi - lo - VIA1) / 0.45) + 1)
            if hi - lo < VIA1 + 0.17:  # small device: one via at the half-stripe centre
                ys = [(lo + hi) / 2]
            else:
                pitch = (hi - lo - VIA1) / max(1, n - 1) if n > 1 else 0
                ys = [lo + VIA1 / 2 + i * pitch for i in range(n)]
            for y in ys:
                cv.cbox("via1", self.X(cx), self.Y(y), VIA1, VIA1)
            # m1 widened to 0.26 around the vias (0.055 side, 0.085 end enclosure)
            cv.box("m1", self.X(cx - 0.13), self.Y(min(ys) - 0.16), self.X(cx + 0.13), self.Y(max(ys) + 0.16))
            self.sd.append(("up" if up else "down", self.X(cx), self.Y(min(ys) - 0.16), self.Y(max(ys) + 0.16)))
        # gate: bars over pads + left column over ring_l
        lc = (m.ring_l.left + m.ring_l.right) / 2
        self.gx = self.X(lc)
        ys = []
        for pads in (m.top_pads, m.bot_pads):
            if not pads:
                continue
            y1, y2 = pads[0].bottom, pads[0].top
            cv.box("m1", self.X(lc - 0.15), self.Y(y1), self.X(pads[-1].right), self.Y(y2))
            ys += [y1, y2]
        cv.box("m1", self.X(lc - 0.15), self.Y(min(ys)), self.X(lc + 0.15), self.Y(max(ys)))
        self.gate_y = (self.Y(min(ys)), self.Y(max(ys)))
        # body: mcons along ring_r, m1 column
        rc = (m.ring_r.left + m.ring_r.right) / 2
        self.bx = self.X(rc)
        r = m.ring_r
        y = r.bottom + 0.3
        while y + 0.085 < r.top - 0.2:
            cv.cbox("mcon", self.X(rc), self.Y(y), MCON, MCON)
            y += 0.4
        cv.box("m1", self.X(rc - 0.15), self.Y(r.bottom + 0.15), self.X(rc + 0.15), self.Y(r.top - 0.15))
        self.body_y = (self.Y(r.bottom + 0.15), self.Y(r.top - 0.15))

    def _riser(self, x, y_from, y_to, via1_at=None):
        cv = self.cv
        if via1_at is not None:
            cv.cbox("via1", x, via1_at, VIA1, VIA1)
        cv.box("m2", x - self.W2 / 2, y_from, x + self.W2 / 2, y_to)

    def route_sd(self, up_track: float, down_track: float, via: str = "via2"):
        """Run S/D m2 risers to y = up_track (up stripes) / down_track (down stripes),
        ending with a via2 there (m3 tracks) or a via1 (via="via1": m1 tracks)."""
        vs = VIA2 if via == "via2" else VIA1
        for kind, x, ylo, yhi in self.sd:
            if kind == "up":
                self.cv.box("m2", x - self.W2 / 2, ylo, x + self.W2 / 2, up_track + 0.185)
                self.cv.cbox(via, x, up_track, vs, vs)
            else:
                self.cv.box("m2", x - self.W2 / 2, down_track - 0.185, x + self.W2 / 2, yhi)
                self.cv.cbox(via, x, down_track, vs, vs)

    def route_gate(self, track: float, via: str = "via2"):
        self._route_col(self.gx, self.gate_y, track, via)

    def route_body(self, track: float, via: str = "via2"):
        self._route_col(self.bx, self.body_y, track, via)

    def _route_col(self, x, yr, track, via="via2"):
        cv = self.cv
        ymid = (yr[0] + yr[1]) / 2
        cv.cbox("via1", x, ymid, VIA1, VIA1)
        cv.cbox("m1", x, ymid, 0.30, 0.32)
        if track > ymid:
            cv.box("m2", x - self.W2 / 2, ymid - 0.16, x + self.W2 / 2, track + 0.185)
        else:
            cv.box("m2", x - self.W2 / 2, track - 0.185, x + self.W2 / 2, ymid + 0.16)
        vs = VIA2 if via == "via2" else VIA1
        cv.cbox(via, x, track, vs, vs)

    def xspan(self):
        b = self.m.bbox
        return self.X(b.left), self.X(b.right)

    def yspan(self):
        b = self.m.bbox
        return self.Y(b.bottom), self.Y(b.top)


def write_gds(ly: db.Layout, path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path
