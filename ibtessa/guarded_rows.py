"""Row helpers of the layouts with one guard ring per device (constant_gm_bias, and the
transconductor before its compact layout): Unit (one placed device instance), dummy_of, spread,
PlacedRes (a res_high_po gencell with its end pads and body wired), GridCanvas, LBL."""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from ibtessa.layout import MCON, VIA1, Canvas, L

LBL = (70, 5)        # met3 label texts for internal nets


class GridCanvas(Canvas):
    """Canvas whose centred boxes (vias, pads) have their centre on the 5 nm grid, so that a
    0.15 um via never comes out 0.151 um from rounding its two edges separately."""

    def cbox(self, name, x, y, w, h):
        super().cbox(name, round(x / 0.005) * 0.005, round(y / 0.005) * 0.005, w, h)


@dataclass
class Unit:
    """One placed device instance (a device of multiplier m gives m units)."""
    name: str          # instance name (device name, or device_u<k>, or DUM...)
    dev: str           # device name ('' for dummies)
    kind: str          # nfet / pfet / res
    W: float
    L: float
    nf: int
    nets: dict         # up, down, gate, body (fets) / up, down, body (res)
    dummy: bool = False

    @property
    def key(self):
        return (self.kind, round(self.W / self.nf, 4), self.L, self.nf)


def dummy_of(u: Unit, tag: str) -> Unit:
    b = u.nets["body"]
    nets = {k: b for k in u.nets}
    return Unit(f"DUM{tag}", "", u.kind, u.W, u.L, u.nf, nets, dummy=True)


def spread(roles: list[tuple[str, int]]) -> list[str]:
    """Role sequence with each role's units spread evenly: targets (k + 1/2)/m, stable order."""
    items = []
    for i, (r, m) in enumerate(roles):
        items += [((k + 0.5) / m, i, r) for k in range(m)]
    return [r for _, _, r in sorted(items)]



class PlacedRes:
    """A res_high_po gencell at (x0, y0): top m1 end pad -> riser up (P), bottom pad -> riser
    down (M); body: mcons on the right side of the p-tap ring + m1 column."""

    W2 = 0.28

    def __init__(self, cv: Canvas, cell: db.Cell, x0: float, y0: float):
        self.cv, self.cell, self.x0, self.y0 = cv, cell, x0, y0
        ly = cv.ly
        cv.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x0, y0))))
        pads = sorted((s.dbbox() for s in cell.shapes(ly.layer(*L["m1"])).each()),
                      key=lambda b: b.bottom)
        self.bbox = cell.dbbox()
        self.pads = [pads[0], pads[-1]]
        li = [s.dbbox() for s in cell.shapes(ly.layer(*L["li"])).each()]
        self.ring_r = max((b for b in li if b.height() > 5 and b.width() < 0.2), key=lambda b: b.right)
        self.sd = []
        for k, p in enumerate(self.pads):  # bottom = down, top = up
            cx = x0 + p.center().x
            ys = [y0 + p.bottom + 0.25, y0 + p.top - 0.25]
            for y in ys:
                cv.cbox("via1", cx, y, VIA1, VIA1)
            cv.box("m1", cx - 0.16, y0 + p.bottom, cx + 0.16, y0 + p.top)
            self.sd.append(("down" if k == 0 else "up", cx, y0 + p.bottom, y0 + p.top))
        r = self.ring_r
        rc = x0 + (r.left + r.right) / 2
        self.bx = rc
        y = r.bottom + 0.4
        while y + 0.085 < r.top - 0.3:
            cv.cbox("mcon", rc, y0 + y, MCON, MCON)
            y += 0.4
        cv.box("m1", rc - 0.15, y0 + r.bottom + 0.25, rc + 0.15, y0 + r.top - 0.25)
        self.body_y = (y0 + r.bottom + 0.25, y0 + r.top - 0.25)

    def route_sd(self, up_track, down_track):
        for kind, x, ylo, yhi in self.sd:
            if kind == "up":
                self.cv.box("m2", x - self.W2 / 2, ylo, x + self.W2 / 2, up_track + 0.185)
                self.cv.cbox("via2", x, up_track, 0.2, 0.2)
            else:
                self.cv.box("m2", x - self.W2 / 2, down_track - 0.185, x + self.W2 / 2, yhi)
                self.cv.cbox("via2", x, down_track, 0.2, 0.2)

    def route_body(self, track):
        """Body column -> via1 at its middle -> m2 riser to the track (as PlacedMos does)."""
        cv, x = self.cv, self.bx
        ymid = (self.body_y[0] + self.body_y[1]) / 2
        cv.cbox("via1", x, ymid, VIA1, VIA1)
        cv.cbox("m1", x, ymid, 0.30, 0.32)
        lo, hi = (ymid - 0.16, track + 0.185) if track > ymid else (track - 0.185, ymid + 0.16)
        cv.box("m2", x - self.W2 / 2, lo, x + self.W2 / 2, hi)
        cv.cbox("via2", x, track, 0.2, 0.2)

    def xspan(self):
        return self.x0 + self.bbox.left, self.x0 + self.bbox.right

    def yspan(self):
        return self.y0 + self.bbox.bottom, self.y0 + self.bbox.top

