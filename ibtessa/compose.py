"""A cell composed of signed-off blocks, placed and wired from its own netlist (BAG-style: the
netlist decides, so LVS matches by construction). Used for the CAB (ibtessa/cells/cab/layout.py)
and, through the compiler, for the array's composite cells.

compose(sch, cell, plan, leaf_gds) reads `.subckt cell` with klayout.db.Netlist: every subcircuit
instance becomes an instance of its block's layout (leaf_gds(cell name) -> GDS), and the cell's
own devices (nfets/pfets) become one generated row cell `<cell>_devices`. plan(insts) puts them
in two rows about one routing channel:
  row B (above the channel, pins facing down) and row A (below, pins facing up), each a list of
  slots left to right; the leaves of a slot stacked away from the channel;
  channel: met3 tracks (horizontal), power tracks wider; met4 columns (vertical) from each pin
  to its net's track, via3 at the track.
A pin is reached by a met4 column from the channel: a met4 pin at the leaf edge facing the
channel is extended; a met1/met2/met3 pin track gets a column and a via stack dropped onto it
(checked clear of every leaf's met4 on the way and of the metals the stack crosses); a met4 pin
on the far edge is lifted to met5 (via4) and brought down over the leaf.
Tracks are assigned by the constrained left-edge algorithm: nets whose spans do not overlap
share a track, and no column from row B meets a column from row A (vertical constraints); a
cycle is an error naming the nets. The cell's pins are met3 pin shapes with texts at the track
ends on the left/right edge.
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import klayout.db as db

from ibtessa import spiceio
from ibtessa.layout import LAYOUT_BUILD, Canvas, L, Mos, PlacedMos, gencells, import_cell, write_gds

# channel and columns (um)
TRACK_W, TRACK_S = 0.4, 0.4          # met3 tracks
POWER_W = 2.0                        # vdd / vss tracks
COL_W, COL_S = 0.4, 0.4              # met4 columns (met4 min width/space 0.3)
EDGE_GAP = 1.2                       # leaf bbox -> first/last track
STACK_GAP = 5.0                      # between stacked leaves (deep n-well to n-well 4.5)
LEAF_GAP = 5.0                       # between leaf bounding boxes in a row (deep n-well to n-well 4.5)
M5_W, M5_S = 1.6, 1.6                # met5 (met5.1 / met5.2)
VIA4, M4_ENC4, M5_ENC4 = 0.80, 0.19, 0.31  # via4 is 0.8 um square (via4.1_a/b)
SLIDE_STEPS, SLIDE_UM = 60, 0.35     # row-B slides tried against a vertical-constraint cycle
EDGE_PIN = 2.0                       # a met4 pin this close to a leaf edge is reached across it
SIDE_CLEAR = 0.6                     # 'side' pins: leaf edge -> first column
EDGE3_VIA = 0.45                     # 'edge3' pins: via3 this far outside the leaf edge
POWER = ("vdd", "vss")
GRID = 0.005                         # sky130 manufacturing grid


def snap(v: float) -> float:
    return round(v / GRID) * GRID



@dataclass
class Inst:
    name: str
    cell: str
    nets: dict                 # leaf pin -> net of the composed cell
    turn: bool = False         # set by a plan: turn the leaf so that its pin edge faces the channel

    def net(self, pin: str) -> str | None:
        """The net on a leaf pin; SPICE names compare without case (a netlist that also holds
        a kit cell with pin `A` spells every `a` so)."""
        for k, v in self.nets.items():
            if k.lower() == pin.lower():
                return v
        return None


@dataclass
class Fet:
    name: str
    kind: str                  # nfet / pfet
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    nf: int


def connectivity(sch: Path, cell: str) -> tuple[list[str], list[Inst], list[Fet]]:
    """The cell's ports, subcircuit instances and own devices, read with klayout.db.Netlist."""
    nl = spiceio.read(sch)
    c = spiceio.circuit(nl, cell)
    insts = []
    for sc in c.each_subcircuit():
        ref = sc.circuit_ref()
        nets = {}
        for p in ref.each_pin():
            n = sc.net_for_pin(p.id())
            nets[p.name()] = n.name if n is not None else None
        insts.append(Inst(sc.name, ref.name, nets))
    fets = []
    for d in c.each_device():
        model = d.device_class().name
        kind = "nfet" if "nfet" in model else "pfet" if "pfet" in model else None
        if kind is None:
            raise ValueError(f"{cell}: device {d.name} ({model}) has no layout generator in a composed cell")
        p = spiceio.params(d)
        n = spiceio.nets(d)
        nf = int(p.get("nf", 1) or 1)
        fets.append(Fet(d.name, kind, n[0], n[1], n[2], n[3], float(p["W"]), float(p["L"]), nf))
    return spiceio.ports(c), insts, fets


# ------------------------------------------------------------------ leaves
def merge_in(ly: db.Layout, gds: Path, top: str) -> db.Cell:
    """Copy cell `top` of `gds` (with its tree) into ly. A cell name already in ly must hold the
    same geometry (the same generator output); anything else is an error."""
    if ly.has_cell(top):
        return ly.cell(top)
    src = db.Layout()
    src.read(str(gds))
    if abs(src.dbu - ly.dbu) > 1e-12:
        raise RuntimeError(f"{gds.name}: database unit {src.dbu} differs from the composed cell's {ly.dbu}")
    for c in src.each_cell():
        if ly.has_cell(c.name) and c.name != top:
            mine = ly.cell(c.name)
            if mine.dbbox() != c.dbbox():
                raise RuntimeError(f"cell name clash: {c.name} differs between {gds.name} and the composed cell")
    # copy bottom-up so that children already present are reused
    mapping = {}
    tree = set(src.cell(top).called_cells()) | {src.cell(top).cell_index()}
    for ci in src.each_cell_bottom_up():
        if ci not in tree:
            continue
        c = src.cell(ci)
        if ly.has_cell(c.name):
            mapping[ci] = ly.cell(c.name).cell_index()
            continue
        new = ly.create_cell(c.name)
        mapping[ci] = new.cell_index()
        for li in src.layer_indexes():
            info = src.get_info(li)
            new.shapes(ly.layer(info.layer, info.datatype)).insert(c.shapes(li))
        for inst in c.each_inst():
            arr = inst.cell_inst.dup()
            arr.cell_index = mapping[inst.cell_index]
            new.insert(arr)
    return ly.cell(top)


@dataclass
class Access:
    """How a leaf pin is reached from the channel, in leaf coordinates."""
    pin: str
    kind: str                  # 'edge': met4 at the channel-facing edge (extended);
                               # 'edge3': met3 track end at that edge (m3 out, via3);
                               # 'side': met3 pin on a side edge (m3 out sideways, via3,
                               # a met4 column beside the leaf);
                               # 'track': met3 track (a met4 column dropped onto it);
                               # 'far': met4 at the opposite edge (lifted to met5)
    x1: float
    x2: float
    y: float                   # where the column ends on the leaf (inside the pin / track centre)
    poly: db.Region | None = None   # the track polygon (dbu), for 'track'
    layer: str = "m4"                # the pin's metal
    y_via: float = 0.0               # 'edge3': the via3 just outside the edge; 'side': the edge x
    side: str = ""                   # 'side': 'left' or 'right'


def pin_shapes(ly: db.Layout, cell: db.Cell, tr: db.DCplxTrans = db.DCplxTrans()) -> list[tuple[str, str, db.DBox]]:
    """(text, layer name, box) of the pin shapes (datatype 16) that carry a text, transformed by tr."""
    out = []
    for lname in ("m1pin", "m2pin", "m3pin", "m4pin"):
        li = ly.find_layer(*L[lname])
        if li is None:
            continue
        texts = [(s.text_string, tr.trans(s.dtext.position())) for s in cell.shapes(li).each() if s.is_text()]
        boxes = [s.dbbox().transformed(tr) for s in cell.shapes(li).each() if not s.is_text()]
        for t, p in texts:
            b = next((b for b in boxes if b.contains(p)), None)
            if b is not None:
                out.append((t, lname[:2], b))
    return out


def accesses(ly: db.Layout, cell: db.Cell, facing: str, t: db.DCplxTrans = db.DCplxTrans()) -> dict[str, list[Access]]:
    """pin -> ways in from the channel; facing 'down': the channel is below the leaf (the leaf
    seen through t, its orientation in the composition)."""
    bb = cell.dbbox().transformed(t)
    metal = {}
    out: dict[str, list[Access]] = {}
    down = facing == "down"
    for name, layer, b in pin_shapes(ly, cell, t):
        near_gap = (b.bottom - bb.bottom) if down else (bb.top - b.top)
        far_gap = (bb.top - b.top) if down else (b.bottom - bb.bottom)
        if layer == "m4" and near_gap < EDGE_PIN:
            acc = Access(name, "edge", b.left, b.right, (b.top if down else b.bottom))
        elif layer == "m4" and far_gap < EDGE_PIN:
            acc = Access(name, "far", b.left, b.right, (b.bottom if down else b.top))
        elif layer in ("m1", "m2", "m3"):
            if layer not in metal:
                metal[layer] = db.Region(cell.begin_shapes_rec(ly.layer(*L[layer]))).transformed(
                    t.to_itrans(ly.dbu)).merged()
            c = db.Point(round(b.center().x / ly.dbu), round(b.center().y / ly.dbu))
            poly = db.Region([p for p in metal[layer].each() if p.inside(c)])
            if poly.is_empty():
                raise ValueError(f"{cell.name}: pin {name} has no {layer} under its text")
            tb = poly.bbox().to_dtype(ly.dbu)
            if layer == "m3" and near_gap < 1.0 and (tb.width() < 1.5 or tb.height() > 4 * tb.width()):
                # the end of a track that runs to the facing edge (a composed cell's pin):
                # out past the edge in m3, via3, then the met4 column
                edge = bb.bottom if down else bb.top
                acc = Access(name, "edge3", b.left, b.right, b.center().y, poly, layer,
                             y_via=edge - EDGE3_VIA if down else edge + EDGE3_VIA)
            elif layer == "m3" and tb.width() < 1.5 + b.width() and _side_clear(metal[layer], poly, b, bb, ly.dbu):
                # a met3 pin with a clear met3 path to a side edge: out past that edge in m3,
                # via3, and a met4 column beside the leaf down (up) to the channel
                side = _side_clear(metal[layer], poly, b, bb, ly.dbu)
                acc = Access(name, "side", b.left, b.right, b.center().y, poly, layer,
                             y_via=bb.left if side == "left" else bb.right, side=side)
            else:
                acc = Access(name, "track", tb.left, tb.right, b.center().y, poly, layer)
        else:
            raise ValueError(f"{cell.name}: pin {name} on {layer} cannot be reached from the channel")
        out.setdefault(name, []).append(acc)
    for name, accs in out.items():   # a pin reachable from the channel side needs no met5 lift
        if any(a.kind != "far" for a in accs):
            out[name] = [a for a in accs if a.kind != "far"]
    return out


def _side_clear(m3: db.Region, poly: db.Region, b: db.DBox, bb: db.DBox, dbu: float) -> str:
    """'left' or 'right' when nothing of the leaf's met3 but the pin's own shape lies between the
    pin and that edge of the leaf (within the met3 spacing of the stub); the nearer side first;
    '' when neither is clear."""
    others = m3 - poly
    y1, y2 = b.center().y - 0.2 - 0.3, b.center().y + 0.2 + 0.3
    for side in sorted(("left", "right"), key=lambda sd: (b.left - bb.left) if sd == "left" else (bb.right - b.right)):
        x1, x2 = (bb.left - 0.1, b.left) if side == "left" else (b.right, bb.right + 0.1)
        if others.interacting(db.Region(db.DBox(x1, y1, x2, y2).to_itype(dbu))).is_empty():
            return side
    return ""


# a met4 column drops onto a pin track through a via stack; the landing pads of each via
# (um: square pad on the lower metal, on the upper metal)
# (a met3 pad between two vias is 0.5 um square: met3 minimum area 0.24 um2, met3.6)
VIA_STACK = {"m3": [("via3", 0.20, 0.38, 0.38)],
             "m2": [("via3", 0.20, 0.50, 0.38), ("via2", 0.20, 0.37, 0.50)],
             "m1": [("via3", 0.20, 0.50, 0.38), ("via2", 0.20, 0.37, 0.50), ("via1", 0.15, 0.32, 0.37)]}
LOWER = {"via3": "m3", "via2": "m2", "via1": "m1"}
UPPER = {"via3": "m4", "via2": "m3", "via1": "m2"}
METAL_S = {"m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3}


def drop(cv: Canvas, x: float, y: float, layer: str):
    """The via stack from a met4 column down to a `layer` track at (x, y)."""
    for via, size, lo, hi in VIA_STACK[layer]:
        cv.cbox(via, x, y, size, size)
        cv.cbox(LOWER[via], x, y, lo, lo)
        cv.cbox(UPPER[via], x, y, hi, hi)


# ------------------------------------------------------------------ the cell's own devices
def device_row_cell(ly: db.Layout, name: str, fets: list[Fet]) -> db.Cell:
    """A row of Magic gencells (guard rings on) with a met3 track per net above (drains, gates)
    and below (sources, bodies); every track spans the cell, with a pin text, so that the parent
    drops a met4 column onto it anywhere (a composed cell's few own devices, e.g. the CAB's
    routing logic)."""
    specs = {f.name: ("sky130::sky130_fd_pr__%s_01v8" % f.kind,
                      dict(w=f"{f.w / f.nf:g}", l=f"{f.l:g}", nf=f.nf, guard=1, full_metal=1))
             for f in fets}
    gds = gencells(specs)
    top = ly.create_cell(name)
    cv = Canvas(ly, top)
    placed, x = {}, 0.0
    for f in fets:
        m = Mos.of(ly, import_cell(ly, gds[f.name]))
        x0 = x - m.bbox.left
        placed[f.name] = PlacedMos(cv, m, x0, 0.0, f.name)
        x = x0 + m.bbox.right + 1.6
    rails = set(POWER)
    plan = {}
    for f in fets:
        # the rail (or the source) goes down, the other S/D net up
        down, up = (f.s, f.d) if f.s in rails or f.d not in rails else (f.d, f.s)
        plan[f.name] = (up, down)
    above = []
    for f in fets:
        for n in (plan[f.name][0], f.g):
            if n not in above:
                above.append(n)
    below = []
    for f in fets:
        for n in (plan[f.name][1], f.b):
            if n not in below:
                below.append(n)
    ytop = max(p.yspan()[1] for p in placed.values()) + 1.0
    ybot = min(p.yspan()[0] for p in placed.values()) - 1.0
    tracks_up, tracks_dn = {}, {}
    y = ytop
    for n in above:
        tracks_up[n] = y + TRACK_W / 2
        y += TRACK_W + 0.45
    y = ybot
    for n in below:
        w = 0.6 if n in rails else TRACK_W
        tracks_dn[n] = (y - w / 2, w)
        y -= w + 0.45
    for f in fets:
        p = placed[f.name]
        up, down = plan[f.name]
        p.route_sd(tracks_up[up], tracks_dn[down][0])
        p.route_gate(tracks_up[f.g])
        p.route_body(tracks_dn[f.b][0])
    x1 = min(p.xspan()[0] for p in placed.values()) - 0.5
    x2 = max(p.xspan()[1] for p in placed.values()) + 0.5
    for n, yc in tracks_up.items():
        cv.box("m3", x1, yc - TRACK_W / 2, x2, yc + TRACK_W / 2)
        cv.label("m3pin", n, x1 + 0.3, yc, 0.4, TRACK_W)
    for n, (yc, w) in tracks_dn.items():
        cv.box("m3", x1, yc - w / 2, x2, yc + w / 2)
        cv.label("m3pin", n, x1 + 0.3, yc, 0.4, w)
    return top


# ------------------------------------------------------------------ channel routing
@dataclass
class Placed:
    inst: Inst
    cell: db.Cell
    dx: float
    rel: float = 0.0           # y offset from the channel edge (row B: up from the channel's
                               # top; row A: down from its bottom), so dy = rel (+ channel height)
    dy: float = 0.0
    acc: dict = field(default_factory=dict)
    t: db.DCplxTrans = field(default_factory=db.DCplxTrans)   # the leaf's orientation

    @property
    def bbox(self) -> db.DBox:
        return self.cell.dbbox().transformed(self.t)


@dataclass
class Column:
    """A met4 column from a leaf pin to its net's channel track."""
    net: str
    x1: float                  # x in the composed cell
    x2: float
    leaf: Placed
    y_leaf: float              # leaf y where it ends on the leaf
    side: str                  # 'B' (leaf above the channel) or 'A' (below)
    kind: str                  # Access kind
    layer: str = "m4"          # the pin's metal ('track': the via stack goes down to it)
    pin_y: float = 0.0         # 'edge3': leaf y of the pin (the m3 stub runs from it to the via)

    @property
    def y_abs(self) -> float:
        return self.y_leaf + self.leaf.dy


def vertical_constraints(nets: list[str], cols: list[Column]) -> dict[str, set]:
    """net -> nets whose tracks must lie below its own: a row-B column (coming down to its
    track) that shares x with a row-A column (coming up to its own) must end above it."""
    below = {n: set() for n in nets}
    a_cols = [c for c in cols if c.side == "A"]
    for cb in (c for c in cols if c.side == "B"):
        for ca in a_cols:
            if ca.net != cb.net and ca.x1 - COL_S < cb.x2 and cb.x1 - COL_S < ca.x2:
                below[cb.net].add(ca.net)
    return below


def assign_tracks(spans: dict[str, tuple[float, float]], below: dict[str, set]) -> list[list[str]]:
    """Constrained left-edge channel routing: tracks from the bottom up, each filled left to right
    with nets whose spans do not overlap and whose lower neighbours (vertical constraints) are
    already placed; power nets get a track of their own. A cycle is an error naming the nets."""
    tracks, placed, left = [], set(), set(spans)
    while left:
        ready = sorted((n for n in left if below[n] <= placed), key=lambda n: (spans[n][0], n))
        if not ready:
            raise RuntimeError(f"channel: vertical constraints form a cycle among {sorted(left)}")
        power = [n for n in ready if n in POWER]
        if power:
            row = [power[0]]
        else:
            row, hi = [], -1e9
            for n in ready:
                if spans[n][0] > hi + TRACK_S:
                    row.append(n)
                    hi = spans[n][1]
        tracks.append(row)
        placed |= set(row)
        left -= set(row)
    return tracks


def pin_edge_of(ly: db.Layout, cell: db.Cell) -> str | None:
    """The edge a leaf's pins sit on ('top', 'bottom', 'left', 'right'), by vote of its met4 pins
    near an edge and its met3 track ends that run to an edge; None when its pins are tracks
    across it (reachable from either side) or do not agree."""
    bb = cell.dbbox()
    m3 = None
    votes = {}
    for name, layer, b in pin_shapes(ly, cell):
        gaps = dict(top=bb.top - b.top, bottom=b.bottom - bb.bottom, left=b.left - bb.left,
                    right=bb.right - b.right)
        e = min(gaps, key=gaps.get)
        if layer == "m4" and gaps[e] < EDGE_PIN:
            votes[e] = votes.get(e, 0) + 1
        elif layer == "m3" and gaps[e] < 1.0:
            if m3 is None:
                m3 = db.Region(cell.begin_shapes_rec(ly.layer(*L["m3"]))).merged()
            c = db.Point(round(b.center().x / ly.dbu), round(b.center().y / ly.dbu))
            tb = db.Region([q for q in m3.each() if q.inside(c)]).bbox().to_dtype(ly.dbu)
            across = tb.width() if e in ("top", "bottom") else tb.height()
            if across < 1.5:
                votes[e] = votes.get(e, 0) + 1
    if not votes:
        return None
    e = max(votes, key=votes.get)
    return e if votes[e] * 2 > sum(votes.values()) else None


# rotation (degrees, counter-clockwise) that turns a pin edge to face up
TURN_UP = dict(top=0.0, left=270.0, bottom=180.0, right=90.0)


def orientation(ly: db.Layout, cell: db.Cell, facing: str, base: db.DCplxTrans) -> db.DCplxTrans:
    """The leaf's orientation in the composition: its pin edge turned towards the channel
    (facing 'up' for row A, 'down' for row B), after the composition's own turn `base`."""
    e = pin_edge_of(ly, cell)
    if e is None:
        return base
    turned = db.DCplxTrans(1.0, TURN_UP[e] + (180.0 if facing == "down" else 0.0), False, 0, 0)
    # base turns the whole composition; undo it for the leaf's own edge
    return turned if base.angle == 0 else base * db.DCplxTrans(1.0, -base.angle, False, 0, 0) * turned


def place_row(leaf_cells, slots, facing, acc_of, orient_of) -> list[Placed]:
    """Slots left to right; the leaves of a slot stacked away from the channel (the first at
    the channel's edge). rel: the leaf's y offset against the channel edge; orient_of(cell
    name, facing) -> the leaf's orientation."""
    x, out = 0.0, []
    for slot in slots:
        h, w = 0.0, 0.0
        for i in slot:
            c = leaf_cells[i.cell]
            t = orient_of(i.cell, facing)
            bb = c.dbbox().transformed(t)
            acc = acc_of(i.cell, facing)
            pads = {sd: sum(1 for a in acc.values() for x in a if x.kind == "side" and x.side == sd)
                    * (COL_W + COL_S) for sd in ("left", "right")}
            rel = (h - bb.bottom) if facing == "down" else (-h - bb.top)
            out.append(Placed(i, c, snap(x + pads["left"] - bb.left), snap(rel), 0.0, acc, t))
            h = snap(h + bb.height() + STACK_GAP)
            w = max(w, bb.width() + pads["left"] + pads["right"])
        x = snap(x + w + LEAF_GAP)
    return out


def columns(ly: db.Layout, pa: list[Placed], pb: list[Placed]) -> list[Column]:
    """Every pin access as a met4 column (x fixed for edge and far pins; for a met3 track the
    first x along it that clashes with no other column and crosses no met4 of any leaf on its
    way from the channel, leaves stacked below it included). Works in coordinates relative to
    the channel edge (Placed.rel), before the channel's height is known."""
    cols, taken = [], []
    dbu = ly.dbu

    def clash(x1, x2):
        return any(x1 - COL_S < t2 and t1 - COL_S < x2 for t1, t2 in taken)

    obst = {}       # (side, metal) -> the leaves' shapes, channel-relative coordinates
    for side, row in (("A", pa), ("B", pb)):
        for metal in ("m2", "m3", "m4"):
            r = db.Region()
            for p in row:
                t = (db.DCplxTrans(1.0, 0, False, p.dx, p.rel) * p.t).to_itrans(dbu)
                r += db.Region(p.cell.begin_shapes_rec(ly.layer(*L[metal]))).transformed(t)
            obst[side, metal] = r.merged()
    every = [(side, p, pin, ac) for side, row in (("A", pa), ("B", pb)) for p in row
             for pin, accs in p.acc.items() for ac in accs if p.inst.net(pin)]
    for side, p, pin, ac in every:          # fixed columns first
        if ac.kind == "edge":
            cols.append(Column(p.inst.net(pin), ac.x1 + p.dx, ac.x2 + p.dx, p, ac.y, side, "edge"))
        elif ac.kind == "edge3":
            xc = snap((ac.x1 + ac.x2) / 2 + p.dx)
            cols.append(Column(p.inst.net(pin), xc - COL_W / 2, xc + COL_W / 2, p, ac.y_via, side,
                               "edge3", "m3", ac.y))
        elif ac.kind == "far":
            xc, w = snap((ac.x1 + ac.x2) / 2 + p.dx), VIA4 + 2 * M4_ENC4
            cols.append(Column(p.inst.net(pin), xc - w / 2, xc + w / 2, p, ac.y, side, "far"))
        else:
            continue
        taken.append((cols[-1].x1, cols[-1].x2))
    for side, p, pin, ac in every:       # side pins: the nearest free x outside the leaf
        if ac.kind != "side":
            continue
        step = -0.05 if ac.side == "left" else 0.05
        x = snap(ac.y_via + p.dx + (-SIDE_CLEAR - COL_W if ac.side == "left" else SIDE_CLEAR))
        while clash(x, x + COL_W):
            x = snap(x + step)
        cols.append(Column(p.inst.net(pin), x, x + COL_W, p, ac.y, side, "side", "m3",
                           (ac.x1 + ac.x2) / 2))
        taken.append((x, x + COL_W))
    for side, p, pin, ac in every:
        if ac.kind != "track":
            continue
        y = ac.y + p.rel                   # the track, relative to the channel edge
        x = snap(ac.x1 + p.dx + 0.3)
        while x + COL_W <= ac.x2 + p.dx - 0.3:
            xc = x + COL_W / 2
            y_lo, y_hi = (-0.1, y + 0.5) if side == "B" else (y - 0.5, 0.1)
            probe = db.Region(db.DBox(x - COL_S, y_lo, x + COL_W + COL_S, y_hi).to_itype(dbu))
            ok = not clash(x, x + COL_W) and obst[side, "m4"].interacting(probe).is_empty()
            for via, _, lo, hi in VIA_STACK[ac.layer]:
                if not ok:
                    break
                low = LOWER[via]
                padl = db.DBox(xc - p.dx - lo / 2, ac.y - lo / 2, xc - p.dx + lo / 2, ac.y + lo / 2)
                if low == ac.layer:      # the landing pad lies on the pin's own track
                    ok = (db.Region(padl.to_itype(dbu)) - ac.poly).is_empty()
                else:                    # a pad on a metal between: clear of the leaves' shapes
                    sp = METAL_S[low]
                    padc = db.DBox(xc - lo / 2 - sp, y - lo / 2 - sp, xc + lo / 2 + sp, y + lo / 2 + sp)
                    ok = obst[side, low].interacting(db.Region(padc.to_itype(dbu))).is_empty()
            if ok:
                break
            x = snap(x + 0.05)
        else:
            raise RuntimeError(f"{p.inst.name}: no free column onto pin {pin}")
        cols.append(Column(p.inst.net(pin), x, x + COL_W, p, ac.y, side, "track", ac.layer))
        taken.append((cols[-1].x1, cols[-1].x2))
    return cols


def barycentre_order(slots_b: list[list[Inst]], pa: list[Placed]) -> list[list[Inst]]:
    """Row-B slots sorted by the mean x of the row-A leaves they share nets with (shorter
    tracks); slots that share none keep their order after the others."""
    xs = {}
    for p in pa:
        for n in set(p.inst.nets.values()) - set(POWER) - {None}:
            xs.setdefault(n, []).append(p.dx + p.bbox.center().x)

    def key(k_slot):
        k, slot = k_slot
        v = [x for i in slot for n in set(i.nets.values()) if n in xs for x in xs[n]]
        return (0, sum(v) / len(v), k) if v else (1, 0.0, k)
    return [slot for _, slot in sorted(enumerate(slots_b), key=key)]


def compose(sch: Path, cell: str, plan: Callable, leaf_gds: Callable[[str], Path],
            out: Path | None = None, vertical: bool = False, pin_edge: str = "nearest") -> tuple[Path, str]:
    """Lay out `.subckt cell` of netlist `sch`: plan(insts, sizes) -> (row A slots, row B slots),
    lists of lists of Inst (the cell's own devices come as one more Inst, `<cell>_devices`;
    sizes: leaf cell name -> (width, height) as drawn, before any turn); leaf_gds(name)
    -> the GDS of a subcircuit's layout (top cell = name). Returns (gds, cell); writes a .json
    beside the GDS (size, channel, tracks, columns, rows; in the composition's frame).
    vertical: the channel runs vertically (the composition is made turned by 90 degrees, the
    leaves upright in the result): row B lies right of the channel and faces it with its leaves'
    left edges, row A left of it with their right edges; the cell's pins come out at the ends of
    the channel (top/bottom). pin_edge: 'nearest', 'left' or 'right' (in the composition's
    frame) end of the track where each pin of the cell is put."""
    ports, insts, fets = connectivity(sch, cell)
    ly = db.Layout()
    ly.dbu = 0.001
    frame = ly.create_cell(f"{cell}$frame")     # the composition, turned back at the end
    top = frame
    cv = Canvas(ly, top)
    orient = db.DCplxTrans(1.0, 90.0, False, 0, 0) if vertical else db.DCplxTrans()
    leaf_cells = {}
    for i in insts:
        if i.cell not in leaf_cells:
            leaf_cells[i.cell] = merge_in(ly, leaf_gds(i.cell), i.cell)
    if fets:
        dev = Inst(f"{cell}_devices", f"{cell}_devices", {n: n for f in fets for n in (f.d, f.g, f.s, f.b)})
        leaf_cells[dev.cell] = device_row_cell(ly, dev.cell, fets)
        insts = insts + [dev]
    sizes = {n: (c.dbbox().width(), c.dbbox().height()) for n, c in leaf_cells.items()}
    row_a, row_b = plan(insts, sizes)
    placed = [i.name for slot in row_a + row_b for i in slot]
    if sorted(placed) != sorted(i.name for i in insts):
        raise ValueError(f"{cell}: the floorplan places {sorted(placed)}, the netlist holds "
                         f"{sorted(i.name for i in insts)}")
    cache = {}

    turned = {i.cell for slot in row_a + row_b for i in slot if i.turn}

    def orient_of(cell_name, facing):
        if cell_name not in turned:
            return orient
        return orientation(ly, leaf_cells[cell_name], facing, orient)

    def acc_of(cell_name, facing):
        if (cell_name, facing) not in cache:
            cache[cell_name, facing] = accesses(ly, leaf_cells[cell_name], facing,
                                                orient_of(cell_name, facing))
        return cache[cell_name, facing]

    pa = place_row(leaf_cells, row_a, "up", acc_of, orient_of)
    pb = place_row(leaf_cells, barycentre_order(row_b, pa), "down", acc_of, orient_of)
    wa = max((p.dx + p.bbox.right for p in pa), default=0.0)
    wb = max((p.dx + p.bbox.right for p in pb), default=0.0)
    for p in (pa if wa < wb else pb):       # centre the narrower row
        p.dx = snap(p.dx + abs(wb - wa) / 2)
    # a cycle of vertical constraints (columns from both rows crossing each other's tracks):
    # slide row B along the channel until there is none
    for k in range(SLIDE_STEPS + 1):
        cols = columns(ly, pa, pb)
        nets = sorted({c.net for c in cols} | set(ports))
        x_left = snap(min([p.dx + p.bbox.left for p in pa + pb] + [c.x1 for c in cols]) - 2.0)
        x_right = snap(max([p.dx + p.bbox.right for p in pa + pb] + [c.x2 for c in cols]) + 2.0)
        spans, pin_side = {}, {}
        for n in nets:
            xs = [x for c in cols if c.net == n for x in (c.x1, c.x2)]
            x1, x2 = (min(xs) - 0.3, max(xs) + 0.3) if xs else (x_left, x_right)
            if n in ports:      # a pin of the cell: the track runs on to the nearer edge
                pin_side[n] = pin_edge if pin_edge != "nearest" else (
                    "left" if (x1 + x2) / 2 - x_left < x_right - (x1 + x2) / 2 else "right")
                x1, x2 = (x_left, x2) if pin_side[n] == "left" else (x1, x_right)
            spans[n] = (snap(x1), snap(x2))
        try:
            tracks = assign_tracks(spans, vertical_constraints(nets, cols))
            break
        except RuntimeError:
            if k == SLIDE_STEPS:
                raise
            for p in pb:
                p.dx = snap(p.dx + SLIDE_UM)
    widths = {n: (POWER_W if n in POWER else TRACK_W) for n in nets}
    y, ty = EDGE_GAP, {}
    for row in tracks:
        w = max(widths[n] for n in row)
        for n in row:
            ty[n] = snap(y + w / 2)
        y += w + TRACK_S
    ch_h = snap(y - TRACK_S + EDGE_GAP)
    for p in pa:                        # row A hangs below y = 0, row B stands on y = ch_h
        p.dy = p.rel
    for p in pb:
        p.dy = snap(ch_h + p.rel)
    for p in pa + pb:
        top.insert(db.DCellInstArray(p.cell.cell_index(), db.DCplxTrans(1.0, 0, False, p.dx, p.dy) * p.t))

    track_vias: dict[str, list[float]] = {}

    def track_via(net, x, y):
        """via3 onto the net's track, once: a column of the same net from the other row that
        meets the track within a pad's width lands on the via already there; one closer than
        the met4 spacing is bridged to it in met4 where both reach the track."""
        near = [v for v in track_vias.get(net, []) if abs(x - v) < COL_W + COL_S]
        for v in near:
            cv.box("m4", min(x, v) - COL_W / 2, y - 0.2, max(x, v) + COL_W / 2, y + 0.2)
        if any(abs(x - v) < 0.35 for v in near):
            return
        track_vias.setdefault(net, []).append(x)
        cv.via3(x, y)

    for c in cols:
        yt = ty[c.net]
        xc = snap((c.x1 + c.x2) / 2)
        if c.kind == "far":
            far_route(cv, xc, c.y_abs, c.side, yt, ch_h)
            continue
        if c.kind == "side":         # m3 from the pin out sideways to the via3, column from there
            x_pin = c.pin_y + c.leaf.dx
            cv.box("m3", min(x_pin, xc), c.y_abs - 0.2, max(x_pin, xc), c.y_abs + 0.2)
            drop(cv, xc, c.y_abs, "m3")
            y1, y2 = sorted((c.y_abs, yt))
            cv.box("m4", c.x1, y1 - 0.2, c.x2, y2 + 0.2)
            track_via(c.net, xc, yt)
            continue
        if c.kind == "edge3":        # m3 from the pin's track end out to the via3
            y_pin = c.pin_y + c.leaf.dy
            cv.box("m3", xc - 0.2, min(y_pin, c.y_abs), xc + 0.2, max(y_pin, c.y_abs))
            drop(cv, xc, c.y_abs, "m3")
        y1, y2 = sorted((c.y_abs, yt))
        cv.box("m4", c.x1, y1 - (0.2 if y1 == yt else 0), c.x2, y2 + (0.2 if y2 == yt else 0))
        track_via(c.net, xc, yt)
        if c.kind == "track":
            drop(cv, xc, c.y_abs, c.layer)
    for n in nets:
        (x1, x2), w = spans[n], widths[n]
        cv.box("m3", x1, ty[n] - w / 2, x2, ty[n] + w / 2)
        if n in pin_side:
            cv.label("m3pin", n, x1 + 0.3 if pin_side[n] == "left" else x2 - 0.3, ty[n], 0.4, min(w, 0.4))

    final = ly.create_cell(cell)
    back = db.DCplxTrans(1.0, 270.0, False, 0, 0) if vertical else db.DCplxTrans()
    ib = back.to_itrans(ly.dbu)
    for li in ly.layer_indexes():
        final.shapes(li).insert(frame.shapes(li), ib)
    for inst in frame.each_inst():
        final.insert(db.DCellInstArray(inst.cell_index, back * inst.dcplx_trans))
    frame.delete()
    out = Path(out or LAYOUT_BUILD / f"{cell}.gds")
    write_gds(ly, out)
    bb = final.dbbox()
    meta = dict(cell=cell, frame="vertical" if vertical else "horizontal",
                bbox=[bb.left, bb.bottom, bb.right, bb.top], width_um=bb.width(),
                height_um=bb.height(), channel_um=ch_h, n_tracks=len(tracks), tracks=ty,
                track_w=widths, spans=spans,
                columns={n: sorted(snap((c.x1 + c.x2) / 2) for c in cols if c.net == n) for n in nets},
                rows=dict(A=[(p.inst.name, p.inst.cell, p.dx, p.dy) for p in pa],
                          B=[(p.inst.name, p.inst.cell, p.dx, p.dy) for p in pb]))
    out.with_suffix(".json").write_text(json.dumps(meta, indent=1))
    return out, cell



def far_route(cv: Canvas, xc: float, y_pin: float, side: str, yt: float, ch_h: float):
    """A met4 pin on the leaf's far edge: m4 out past the edge, via4, met5 back over the leaf to
    the channel, via4, m4 to the track, via3."""
    up = side == "B"                  # leaf above the channel: its far edge is its top
    pad = VIA4 + 2 * M4_ENC4
    m5 = max(M5_W, VIA4 + 2 * M5_ENC4)
    y_pad = y_pin + (1.5 + pad / 2) * (1 if up else -1)
    cv.box("m4", xc - 0.2, min(y_pin, y_pad), xc + 0.2, max(y_pin, y_pad))
    cv.cbox("m4", xc, y_pad, pad, pad)
    cv.cbox("via4", xc, y_pad, VIA4, VIA4)
    y_land = (ch_h - EDGE_GAP / 2 - pad / 2) if up else (EDGE_GAP / 2 + pad / 2)
    cv.box("m5", xc - m5 / 2, min(y_pad, y_land) - m5 / 2, xc + m5 / 2, max(y_pad, y_land) + m5 / 2)
    cv.cbox("m4", xc, y_land, pad, pad)
    cv.cbox("via4", xc, y_land, VIA4, VIA4)
    cv.box("m4", xc - COL_W / 2, min(y_land, yt) - 0.2, xc + COL_W / 2, max(y_land, yt) + 0.2)
    cv.via3(xc, yt)


