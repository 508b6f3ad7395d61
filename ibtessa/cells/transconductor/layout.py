"""Layout of `transconductor` (and `transconductor_m<bits>`), generated FROM the device list
(ibtessa.cells.transconductor.devices: devices(bits), pins(bits)): every W/L/nf/m is read from
there, devices are grouped into rows by the role their name gives, so a revised device list
gives a revised layout without touching this file.

Rows (bottom to top), by name:
  nmir   ^M[DO]\\d...     output NMOS mirror array (diodes MD*, units MO*, binary MO*_n x 2^n)
  nmisc  other nfets      followers FA*, sinks SA*, bias MB/MNP, trim ST*, CMFB C*, MS*/NSR,
         and res_high_po  offset resistors ROF* (RES_ROW; p-tap ringed like the nfets)
  quad   ^M[1-4]$         cross-coupled input quad, inside the guard rings, under the shield
  pmisc  other pfets      tail MTAIL, MPB, PM*, PT*, PR*, PC, PSR
  pload  ^ML\\d...        output PMOS load array (ML*, ML*_n x 2^n)
  sw     ^(IV|TN|TP|PD|PU) mirror-bit switches, inverters, pull-downs/ups
Every device is one Magic sky130 gencell (guard ring on: p-tap ring for nfets and resistors,
n-tap ring for pfets, tied to the device's body net); a device with m > 1 is m unit instances.

Matching:
  * matched rows (quad, nmir, pload) are common-centroid and interdigitated: the two halves of
    the differential circuit (names with digit 1 <-> 2, and M3 <-> M4) sit point-symmetric about
    the row centre, alternating sides along the row; units of each role (MO1_2 x 4, ...) are
    spread evenly along the half row (targets (k + 1/2)/m). The quad comes out ABBA:
    M1 M4 M3 M2 (A = M1, M2 on s1/s2; B = M3, M4 on gb1/gb2).
  * other rows: each pair (X1, X2) mirror-symmetric about the row centre, singles in the middle;
    they wrap at the width of the widest matched row (cell widths from the generated cells).
  * every row has a dummy at each end: a copy of the end device (same cell), all terminals tied
    to that device's body net (vss, vdd, or vx for the quad). They are not in the schematic:
    LVS drops layout devices whose terminals all sit on one net (ibtessa.signoff.lvs
    drop_tied_dummies, stated there), as it drops shorted MiM dummies.
Quad protection: a p+ substrate tap ring (vss) around the quad row, inside an n-well ring with
an n+ tap ring (vdd); a grounded met4 shield over the quad, its rings and its gate-track band,
and met3 vss tracks between and beside the gate-net tracks (s1, gb1, gb2, s2).

Routing (as the transmission gate): each row has a band of met3 tracks above (drain stripes and
gates) and below (source stripes and bodies); every stripe, gate and body goes to its track by
an m2 riser + via2. Tracks run right to one met4 trunk per net (via3); pins are met4 pin shapes
with texts (71/16) on the trunks of pins(bits). Internal nets carry met3 texts (70/5).

Run: python3 -m ibtessa.cells.transconductor.layout [bits]  -> build/layout/<cell>.gds (+ .json)
"""
from __future__ import annotations

import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ibtessa.layout import (LAYOUT_BUILD, MCON, VIA1, Canvas, L, Mos, PlacedMos, gencells,
                            import_cell, write_gds)

GAP = 1.6            # between device bounding boxes (um): n-well spacing 1.27 with margin
TRACK_W, TRACK_P = 0.4, 0.7     # met3 tracks
TRUNK_W, TRUNK_P = 0.45, 0.9     # met4 trunks
BAND_GAP = 1.0       # device bbox -> first track
ROW_GAP = 1.2        # band -> band of the next row
MAX_ROW_W = 110.0    # misc rows wrap beyond this width (estimate, no cell widths known)
WRAP = 1.0           # with cell widths: misc rows wrap at WRAP x the widest matched row
# guard rings around the quad (um)
PT_GAP, PT_W = 0.6, 0.45           # quad bbox -> p-tap ring, p-tap width
NW_GAP, NW_W, NT_W = 0.7, 1.5, 0.45  # p-tap ring -> n-well ring, n-well ring width, n-tap width
LBL = (70, 5)        # met3 label texts for internal nets

RES_ROW = "nmisc"    # row of the offset resistors: beside the nfets (measured: 143.7 x 212.4 um
                     # against 145.7 x 232.0 um in a row of their own)
ROW_ORDER = ["nmir", "nmisc", "res", "quad", "pmisc", "pload", "sw"]
MATCHED = {"nmir", "pload", "quad"}


def role(d) -> str:
    n = d.name
    if d.kind == "res":
        return RES_ROW
    if re.match(r"^M[1-4]$", n):
        return "quad"
    if re.match(r"^M[DO]\d", n):
        return "nmir"
    if re.match(r"^ML\d", n):
        return "pload"
    if re.match(r"^(IV|TN|TP|PD|PU)", n):
        return "sw"
    return "nmisc" if d.kind == "nfet" else "pmisc"


def partner(name: str, names: set) -> str | None:
    """Mirror partner: first digit 1<->2 (or 3<->4) if such a device exists."""
    m = re.search(r"\d", name)
    if not m:
        return None
    sw = {"1": "2", "2": "1", "3": "4", "4": "3"}.get(m.group())
    if not sw:
        return None
    p = name[:m.start()] + sw + name[m.end():]
    return p if p in names else None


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


def units_of(d) -> list[Unit]:
    p = d.pins
    if d.kind == "res":
        nets = dict(up=p["P"], down=p["M"], body=p["B"])
        W, nf = float(d.W), 1
    else:
        nets = dict(up=p["D"], down=p["S"], gate=p["G"], body=p["B"])
        W, nf = float(d.W), int(d.nf)
    m = int(d.m or 1)
    return [Unit(d.name if m == 1 else f"{d.name}_u{k}", d.name, d.kind, W, float(d.L), nf,
                 dict(nets)) for k in range(m)]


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


def arrange_matched(devs: list) -> list[Unit]:
    """Common-centroid interdigitated row: the unit for role r at position p of the left half
    comes from side p%2 of r's pair; the mirrored position gets the other side."""
    names = {d.name for d in devs}
    byname = {d.name: d for d in devs}
    pairs, seen, singles = [], set(), []
    for d in devs:
        if d.name in seen:
            continue
        p = partner(d.name, names)
        if p and p not in seen:
            pairs.append((d.name, p))
            seen |= {d.name, p}
        else:
            singles.append(d.name)
            seen.add(d.name)
    pool = {n: units_of(byname[n]) for n in names}
    seq = spread([(a, len(pool[a])) for a, _ in pairs])
    sides = {a: (a, b) for a, b in pairs}
    left, right = [], []
    for k, r in enumerate(seq):
        a, b = sides[r]
        first, second = (a, b) if k % 2 == 0 else (b, a)
        left.append(pool[first].pop(0))
        right.append(pool[second].pop(0))
    mid = [u for n in singles for u in pool[n]]
    return left + mid + right[::-1]


def arrange_symmetric(devs: list, width=None, max_w: float = MAX_ROW_W) -> list[list[Unit]]:
    """Pairs mirror-symmetric about the row centre, singles in the middle; wrapped into rows
    no wider than max_w (device widths from width(unit), or an estimate)."""
    names = {d.name for d in devs}
    byname = {d.name: d for d in devs}
    groups, seen = [], set()
    for d in devs:
        if d.name in seen:
            continue
        p = partner(d.name, names)
        if p and p not in seen:
            groups.append(("pair", d.name, p))
            seen |= {d.name, p}
        else:
            groups.append(("single", d.name, None))
            seen.add(d.name)

    def est(n):
        d = byname[n]
        if width is not None:
            return sum(width(u) + GAP for u in units_of(d))
        if d.kind == "res":
            return int(d.m or 1) * (1.9 + GAP)
        nf = int(d.nf)
        return int(d.m or 1) * (nf * (float(d.L) + 0.9) + 1.6 + GAP)

    rows, cur, w = [], [], 2 * 6.0
    for g in groups:
        gw = est(g[1]) + (est(g[2]) if g[2] else 0)
        if cur and w + gw > max_w:
            rows.append(cur)
            cur, w = [], 2 * 6.0
        cur.append(g)
        w += gw
    if cur:
        rows.append(cur)
    out = []
    for gs in rows:
        left = [u for g in gs if g[0] == "pair" for u in units_of(byname[g[1]])]
        mid = [u for g in gs if g[0] == "single" for u in units_of(byname[g[1]])]
        right = [u for g in reversed(gs) if g[0] == "pair" for u in units_of(byname[g[2]])]
        out.append(left + mid + right)
    return out


def plan(devs, width=None) -> list[tuple[str, list[Unit]]]:
    """[(row kind, units left to right incl. the end dummies)], bottom row first.
    width(unit) -> um (the generated cell's width): misc rows then wrap at the width of the
    widest matched row (at least MAX_ROW_W / 2), else at MAX_ROW_W by an estimate."""
    by = {}
    for d in devs:
        by.setdefault(role(d), []).append(d)
    max_w = MAX_ROW_W
    matched = {r: arrange_matched(by[r]) for r in ROW_ORDER if r in by and r in MATCHED}
    if width is not None and matched:
        max_w = WRAP * max(MAX_ROW_W / 2, max(sum(width(u) + GAP for u in us) + 2 * (width(us[0]) + GAP)
                                              for us in matched.values()))
    rows = []
    for r in ROW_ORDER:
        if r not in by:
            continue
        lists = [matched[r]] if r in MATCHED else arrange_symmetric(by[r], width, max_w)
        for k, us in enumerate(lists):
            tag = f"_{r}{k}"
            rows.append((r, [dummy_of(us[0], tag + "L")] + us + [dummy_of(us[-1], tag + "R")]))
    return rows


# ------------------------------------------------------------------ resistor geometry/wiring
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


def gen_specs(rows) -> dict:
    specs = {}
    for _, us in rows:
        for u in us:
            k = "_".join(str(x).replace(".", "p") for x in u.key)
            if k in specs:
                continue
            if u.kind == "res":
                specs[k] = ("sky130::sky130_fd_pr__res_high_po_0p35",
                            dict(w=f"{u.W:g}", l=f"{u.L:g}", guard=1))
            else:
                specs[k] = ("sky130::sky130_fd_pr__%s_01v8" % u.kind,
                            dict(w=f"{u.W / u.nf:g}", l=f"{u.L:g}", nf=u.nf, guard=1, full_metal=1))
    return specs


def ukey(u):
    return "_".join(str(x).replace(".", "p") for x in u.key)


def band_order(nets: list[str], shielded: set) -> list[str]:
    """Track order of a band; each shielded net gets vss tracks on both sides."""
    plain = sorted(n for n in nets if n not in shielded)
    sh = [n for n in nets if n in shielded]
    if not sh:
        return plain
    out = ["vss"]
    for n in sh:
        out += [n, "vss"]
    return out + [n for n in plain if n != "vss"]


def build(bits: int | None = None, out: Path | None = None, name: str | None = None,
          devs=None, move: dict | None = None) -> Path:
    """Generate, place and wire; write GDS (+ .json meta). devs: a device list to use instead of
    devices(bits) (tests); move: {unit name: (dx, dy)} planted-fault offset (um)."""
    from ibtessa.cells.transconductor import devices as tdev
    bits = tdev.MIRROR_BITS if bits is None else bits
    name = name or tdev.cell_name(bits)
    out = Path(out or LAYOUT_BUILD / f"{name}.gds")
    devs = devs if devs is not None else tdev.devices(bits)
    pins = tdev.pins(bits)
    gds = gencells(gen_specs(plan(devs)))   # the cells do not depend on the arrangement
    widths = {}
    for k, g in gds.items():
        src = db.Layout()
        src.read(str(g))
        widths[k] = src.top_cell().dbbox().width()
    rows = plan(devs, width=lambda u: widths[ukey(u)])

    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    cv = GridCanvas(ly, top)
    cells, mos = {}, {}
    for k, p in gds.items():
        cells[k] = import_cell(ly, p)
        if not k.startswith("res"):
            mos[k] = Mos.of(ly, cells[k])

    quad_nets = set()
    for r, us in rows:
        if r == "quad":
            quad_nets = {u.nets["gate"] for u in us if not u.dummy}
    shield_nets = quad_nets - {"vx"}

    placed, bands, y = {}, [], 0.0
    ring_box = None
    meta_rows = []
    for r, us in rows:
        # bands: bottom (down stripes, bodies), top (up stripes, gates)
        bot = sorted({u.nets["down"] for u in us} | {u.nets["body"] for u in us})
        topn = sorted({u.nets["up"] for u in us} | {u.nets.get("gate", u.nets["up"]) for u in us})
        if r == "quad":
            bot = sorted(set(bot) | {"vss", "vdd"})
            topn = band_order(topn + ["vss"], shield_nets)
        bot_y = {}
        for i, n in enumerate(bot):
            bot_y[n] = y + TRACK_W / 2 + i * TRACK_P
        y_dev = y + len(bot) * TRACK_P + BAND_GAP
        # geometry of the row
        geos = []
        for u in us:
            c = cells[ukey(u)]
            geos.append(c.dbbox())
        margin = 0.0
        if r == "quad":
            margin = PT_GAP + PT_W + NW_GAP + NW_W
        y_dev += margin
        hmax = max(g.height() for g in geos)
        x = margin
        prs = []
        for u, g in zip(us, geos):
            x0 = x - g.left
            y0 = y_dev - g.bottom
            dx, dy = (move or {}).get(u.name, (0.0, 0.0))
            if u.kind == "res":
                p = PlacedRes(cv, cells[ukey(u)], x0 + dx, y0 + dy)
            else:
                p = PlacedMos(cv, mos[ukey(u)], x0 + dx, y0 + dy, u.name)
            placed[u.name] = p
            prs.append((u, p))
            x = x0 + g.right + GAP
        row_box = db.DBox(margin, y_dev, x - GAP, y_dev + hmax)
        y_top = y_dev + hmax + margin + BAND_GAP
        top_y = {}
        order = topn
        for i, n in enumerate(order):
            top_y.setdefault(n, [])
            top_y[n].append(y_top + TRACK_W / 2 + i * TRACK_P)
        # route
        for u, p in prs:
            up = top_y[u.nets["up"]][0]
            dn = bot_y[u.nets["down"]]
            p.route_sd(up, dn)
            if u.kind != "res":
                p.route_gate(top_y[u.nets["gate"]][0])
            p.route_body(bot_y[u.nets["body"]])
        xs = {}
        for u, p in prs:
            for kind, xx, _, _ in p.sd:
                if kind == "up":
                    xs.setdefault(("t", u.nets["up"]), []).append(xx)
                else:
                    xs.setdefault(("b", u.nets["down"]), []).append(xx)
            if u.kind != "res":
                xs.setdefault(("t", u.nets["gate"]), []).append(p.gx)
            xs.setdefault(("b", u.nets["body"]), []).append(p.bx)
        band = dict(row=r, box=row_box, tracks=[])
        for n, yy in bot_y.items():
            band["tracks"].append((n, yy, xs.get(("b", n), [])))
        for n, ys in top_y.items():
            for k, yy in enumerate(ys):
                band["tracks"].append((n, yy, xs.get(("t", n), []) if k == 0 else []))
        if r == "quad":
            ring_box = row_box
            band["shield_y"] = (y - 0.3, y_top + len(order) * TRACK_P)
            band["gate_band"] = (y_top, y_top + len(order) * TRACK_P)
            # ring ties: p-tap ring -> vss, n-tap ring -> vdd (risers down to the bottom band)
            band["ties"] = []
        bands.append(band)
        meta_rows.append(dict(row=r, units=[u.name for u in us],
                              origins={u.name: [p.x0, p.y0] for u, p in prs}))
        y = y_top + len(order) * TRACK_P + ROW_GAP

    # ---- guard rings around the quad row
    q = ring_box
    pt_in = q.enlarged(PT_GAP, PT_GAP)
    pt_out = pt_in.enlarged(PT_W, PT_W)
    nw_in = pt_out.enlarged(NW_GAP, NW_GAP)
    nw_out = nw_in.enlarged(NW_W, NW_W)
    nt_mid = nw_in.enlarged(NW_W / 2, NW_W / 2)
    nt_in, nt_out = nt_mid.enlarged(-NT_W / 2, -NT_W / 2), nt_mid.enlarged(NT_W / 2, NT_W / 2)

    def ring(layer, inner, outer):
        rr = db.Region(outer.to_itype(ly.dbu)) - db.Region(inner.to_itype(ly.dbu))
        top.shapes(cv.layer(layer)).insert(rr)

    def licons(inner, outer):
        """licon column/row along the middle of a ring, 0.5 um pitch, corners skipped."""
        mid_l, mid_r = (inner.left + outer.left) / 2, (inner.right + outer.right) / 2
        mid_b, mid_t = (inner.bottom + outer.bottom) / 2, (inner.top + outer.top) / 2
        yy = outer.bottom + 0.6
        while yy < outer.top - 0.6:
            cv.cbox("licon", mid_l, yy, 0.17, 0.17)
            cv.cbox("licon", mid_r, yy, 0.17, 0.17)
            yy += 0.5
        xx = outer.left + 0.6
        while xx < outer.right - 0.6:
            cv.cbox("licon", xx, mid_b, 0.17, 0.17)
            cv.cbox("licon", xx, mid_t, 0.17, 0.17)
            xx += 0.5

    ring("tap", pt_in, pt_out)
    ring("psdm", pt_in.enlarged(0.125, 0.125), pt_out.enlarged(0.125, 0.125))
    ring("li", pt_in, pt_out)
    licons(pt_in, pt_out)
    ring("nwell", nw_in, nw_out)
    ring("tap", nt_in, nt_out)
    ring("nsdm", nt_in.enlarged(0.125, 0.125), nt_out.enlarged(0.125, 0.125))
    ring("li", nt_in, nt_out)
    licons(nt_in, nt_out)
    qb = next(b for b in bands if b["row"] == "quad")
    ties = {}
    for net, inner, outer in (("vss", pt_in, pt_out), ("vdd", nt_in, nt_out)):
        tx = (inner.left + outer.left) / 2
        ty = (inner.bottom + outer.bottom) / 2
        cv.cbox("mcon", tx, ty, MCON, MCON)
        cv.cbox("m1", tx, ty, 0.32, 0.32)
        cv.cbox("via1", tx, ty, VIA1, VIA1)
        yt = next(yy for n, yy, _ in qb["tracks"] if n == net)
        cv.box("m2", tx - 0.14, yt - 0.185, tx + 0.14, ty + 0.16)
        cv.cbox("via2", tx, yt, 0.2, 0.2)
        ties[net] = tx
    for i, (n, yy, xl) in enumerate(qb["tracks"]):
        if n in ties and not xl:
            qb["tracks"][i] = (n, yy, [ties[n]])
        elif n in ties:
            xl.append(ties[n])

    # ---- trunks
    x_right = max(max(b["box"].right for b in bands), nw_out.right) + 2.0
    nets_bands = {}
    for bi, b in enumerate(bands):
        for n, yy, xl in b["tracks"]:
            nets_bands.setdefault(n, set()).add(bi)
    trunk_nets = [n for n in pins if n in nets_bands or True]
    trunk_nets += sorted(n for n, s in nets_bands.items()
                         if n not in pins and (len(s) > 1 or
                                               sum(1 for b in bands for t in b["tracks"] if t[0] == n) > 1))
    trunk_x = {n: x_right + TRUNK_W / 2 + i * TRUNK_P for i, n in enumerate(trunk_nets)}
    ys_net = {}
    x_shield_l = nw_out.left - 0.5
    for b in bands:
        for n, yy, xl in b["tracks"]:
            if n in trunk_x:
                x1 = min(xl) - 0.3 if xl else (x_shield_l if b["row"] == "quad" else trunk_x[n] - 1)
                x2 = trunk_x[n] + 0.3
                cv.cbox("via3", trunk_x[n], yy, 0.2, 0.2)
                ys_net.setdefault(n, []).append(yy)
            else:
                x1, x2 = min(xl) - 0.3, max(xl) + 0.3
            if b["row"] == "quad" and n == "vss":
                x1 = min(x1, x_shield_l)
            cv.box("m3", x1, yy - TRACK_W / 2, x2, yy + TRACK_W / 2)
            if n not in pins:
                top.shapes(ly.layer(*LBL)).insert(db.DText(n, db.DTrans(db.DVector(x1 + 0.2, yy))))
    y_hi = max(yy for b in bands for _, yy, _ in b["tracks"]) + 1.0
    y_lo = min(yy for b in bands for _, yy, _ in b["tracks"]) - 1.0
    for n, tx in trunk_x.items():
        ys = ys_net.get(n, [])
        ya = min(ys) - 0.3 if ys else y_hi - 2
        if n in pins:
            yb = y_hi
        else:
            yb = max(ys) + 0.3
        cv.box("m4", tx - TRUNK_W / 2, ya, tx + TRUNK_W / 2, yb)
        if n in pins:
            cv.label("m4pin", n, tx, yb - 0.4, TRUNK_W, 0.6)

    # ---- shield: met4 over the quad, its rings and its bands, tied to vss by via3s
    sy1, sy2 = qb["shield_y"]
    sh = db.DBox(x_shield_l, sy1, x_right - 0.6, sy2)
    cv.box("m4", sh.left, sh.bottom, sh.right, sh.top)
    for n, yy, xl in qb["tracks"]:
        if n == "vss":
            cv.cbox("via3", x_shield_l + 0.4, yy, 0.2, 0.2)

    path = write_gds(ly, out)
    quad = next(us for r, us in rows if r == "quad")
    meta = dict(cell=name, bbox=[top.dbbox().left, top.dbbox().bottom, top.dbbox().right,
                                 top.dbbox().top],
                rows=meta_rows,
                quad=dict(units=[u.name for u in quad],
                          a_nets=sorted({u.nets["gate"] for u in quad if not u.dummy
                                         and u.dev in ("M1", "M2")}),
                          b_nets=sorted({u.nets["gate"] for u in quad if not u.dummy
                                         and u.dev in ("M3", "M4")}),
                          gate_nets=sorted(shield_nets),
                          ptap_ring=[pt_out.left, pt_out.bottom, pt_out.right, pt_out.top],
                          nwell_ring=[nw_out.left, nw_out.bottom, nw_out.right, nw_out.top],
                          shield=[sh.left, sh.bottom, sh.right, sh.top],
                          track_pitch=TRACK_P,
                          gate_band=[qb["gate_band"][0], qb["gate_band"][1]]))
    path.with_suffix(".json").write_text(json.dumps(meta, indent=1))
    return path


def build_cell(cell: str) -> tuple[Path, str]:
    from ibtessa.cells.transconductor import devices as tdev
    for b in range(1, 6):
        if tdev.cell_name(b) == cell:
            return build(b), cell
    raise SystemExit(f"unknown transconductor cell {cell}")


if __name__ == "__main__":
    b = int(sys.argv[1]) if len(sys.argv) > 1 else None
    for r, us in plan(__import__("ibtessa.cells.transconductor.devices", fromlist=["x"]).devices(
            b if b else 3)):
        print(r, " ".join(u.name for u in us))
    print(build(b))
