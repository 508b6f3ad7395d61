"""Compact layout of `transconductor` (and `transconductor_m<bits>`), generated FROM the device
list (ibtessa.cells.transconductor.devices: devices(bits), pins(bits)): every W/L/nf/m is read
from there, so a revised device list gives a revised layout without touching this file.

Devices are Magic sky130 gencells with the guard ring off (ibtessa.layout.gencells); the rings
are drawn per row. A device is FOLDED into units of its own finger width and length with at most
MAX_UF[group] fingers each (MTAIL nf=60 -> 12 units of 5 fingers in four rows); a device of
multiplier m gives m such sets. Magic extracts one device per finger and the kit's netgen setup
($PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl) merges parallel fets with `w add`, `l
critical` and deletes nf/mult, so the units compare as the schematic's total W and L: the
schematic is unchanged, LVS matches by construction.

Groups (by name; the wide pfets by finger width):
  quad    M1..M4         cross-coupled input quad: ABBA (M1 M4 M3 M2) with end dummies, in an
                         n-well (vx) with its n-tap ring, inside a p+ tap ring (vss), inside an
                         n-well ring with an n+ tap (vdd); a grounded met4 shield over it; its
                         gate tracks each between two vss tracks. Top of the cell.
  nmir    MD*, MO*, MS*, NSR   output NMOS mirror array and the I0 sinks with their diode,
                         interdigitated (binary units spread), ROTATED (fingers horizontal)
  nmisc   other nfets    bias MB/MNP, followers FA/SA, trim ST*, CMFB C*
  res     ROF*           offset resistors: a stack of rotated res_high_po, ABBA (1D 2D 2U 1U)
                         between two dummy resistors, side 2 the mirror image of side 1
  nsw/psw mirror-bit switches, inverters, pull-downs/ups and the enable (IV TN TP PD PU EN),
          nfets / pfets, placed bit by bit (not matched: the nets of one bit stay local)
  pmisc   PT*, PC        trim mirror, CMFB diode
  pload   ML*            output PMOS load array, interdigitated
  tail    MTAIL          folded into rows of units
  pwpair / pwdiode / pwide   pfets with fingers wider than ROT_WF, ROTATED: PM1/PM2 (pair),
          MPB (diode), PSR
Rows (FLOOR, bottom to top) hold groups nested symmetrically (outer group halves left and right
of the inner one); a group wider than MAX_ROW_W is split over several rows. Every group except
the rotated wide pfets and the resistor stack has a dummy at each end (one-finger copy of the end
unit, all terminals on the row's ring; LVS drops such tied dummies, ibtessa.signoff.lvs).
Differential partners (names with digit 1 <-> 2) sit mirror-symmetric about the cell's vertical
axis; matched groups are interdigitated (spread).

Wiring: a p-tap ring (nfet rows) or an n-tap ring in an n-well (pfet rows) around each row,
with an m1 rail on its bottom and sides; stacked rows of one well share a ring side. Sources on
the body net land on the rail. The met3 tracks run INSIDE the ring, over the devices: source
tracks low, drain and gate tracks above them (m2 risers from the stripes, m1 straps from the
gate bars); units with short gates (L < OVER_MIN_L, whose gate straps may only go up) are raised
between the two. Tracks are packed (nets whose spans do not overlap share a track). Nets in more
than one row and pins get a vertical met4 trunk, differential nets on mirror positions; vss and
vdd trunks run over the side rails of the widest rings. Pins are met4 pin shapes with texts
(71/16) at the BOTTOM edge of the cell (trunk ends); internal nets carry met3 texts (70/5).

Run: python3 -m ibtessa.cells.transconductor.layout [bits] [--png]
     -> build/layout/<cell>.gds (+ .json), with --png reports/img/transconductor_layout.png
"""
from __future__ import annotations

import json
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ibtessa.cells.opamp.layout import (RING_W, Band, Fet, draw_drops, draw_ring, g5,
                                        riser, snap, snapshot, spread, unit_nf)
from ibtessa.guarded_rows import LBL, GridCanvas, PlacedRes, Unit, dummy_of  # noqa: F401 (constant_gm_bias)
from ibtessa.layout import LAYOUT_BUILD, MCON, VIA1, VIA2, VIA3, L, gencells, import_cell, write_gds

ROT_WF = 10.0        # fingers wider than this (um) are drawn rotated
MAX_ROW_W = 67.0     # diffusion width of a row's units (um, dummies apart); wider groups are split
MAX_UF = {"tail": 5, "nmir": 4, "nmisc": 2, "pload": 1, "pmisc": 1, "nsw": 1, "psw": 1,
          "quad": 2, "pwide": 64, "pwpair": 64, "pwdiode": 64}
ROTATED = {"nmir"}   # and every device with fingers wider than ROT_WF
MATCHED = {"nmir", "pload", "quad"}
# groups without end dummies: not matched rows (one device each: the tail, the rotated wide
# pfets) or with dummies of their own (the resistor stack); every other group keeps them
NO_DUMMY = {"pwide", "pwpair", "pwdiode", "res", "tail"}
SWITCHES = {"nsw", "psw"}   # placed bit by bit, not mirror-symmetric
FLOOR = [["nsw", "res"], ["nmisc"], ["nmir"], ["psw", "pwdiode"], ["pwpair"], ["pmisc", "pload"],
         ["tail"], ["pwide"]]

DIFF_GAP = 0.42      # diffusion to diffusion between units
RING_CLR = 0.2       # unit bounding box (implant) to the inner edge of its row's tap ring
ROT_GAP = 0.3        # extra room beside a rotated unit (its gate pads and strap)
RES_GAP = 1.0        # resistor stack to the next unit
NW_ENC = 0.25        # n-well beyond an n-tap ring
NW_SP = 0.35         # n-well edge to the p-tap ring of an nfet row (nwell to p+ tap 0.13)
NW_NW = 1.27         # n-well to n-well of another net
TRACK_W, TRACK_P = 0.34, 0.64       # met3 tracks
TRACK_SEP = 0.45     # end to end of two nets on one track
SUP_W = 0.45         # met4 supply trunks
SUP_CLR = 0.75       # supply trunk to the next trunk, centre to centre (met4 spacing 0.3)
TRUNK_W, TRUNK_P = 0.40, 0.85       # met4 trunks
RISER_W = 0.28       # m2 risers: as wide as the via pads on them (no notches)
RISER_STEP = 5.0     # um between the risers along a rotated unit's stripes
RES_SP = 0.84        # rpm to rpm in the resistor stack
OVER_M = 0.35        # diffusion edge to the first (last) track inside a ring
OVER_MIN_L = 0.5     # shorter gates: the strap cannot run down between the stripes (unit raised)
# quad rings (um): vx n-well -> p-tap ring -> n-well ring (vdd n-tap inside)
PT_GAP = 0.3         # vx n-well to the p-tap ring
NWR_GAP = 0.55       # p-tap ring to the n-well ring (vx well to vdd well >= 1.27)
NWR_ENC = NW_ENC     # n-well ring beyond its n-tap ring (its inner edge meets the well below)
NWR_W = RING_W + 2 * NWR_ENC        # n-well ring width
SHIELD_M = 0.0       # shield beyond the n-well ring (it covers the ring's whole x span)
LICON_P = 0.5        # licon pitch along a ring side (draw_ring)

MIRROR = {"inp": "inn", "outp": "outn", "s1": "s2", "gb1": "gb2", "d1": "d2", "m1": "m2",
          "c1": "c2"}
LEFT = set(MIRROR)
MIRROR.update({v: k for k, v in list(MIRROR.items())})


# ------------------------------------------------------------------------------------ plan
@dataclass
class Piece:
    """One placed unit: `nf` fingers of device `dev` (wf x L each), or a dummy ('' dev)."""
    name: str
    dev: str
    kind: str           # nfet / pfet / res
    wf: float           # finger width (um)
    L: float
    nf: int
    nets: dict          # up (drain), down (source), gate, body
    dummy: bool = False
    rot: bool = False   # drawn rotated by 90 deg (fingers horizontal)

    @property
    def key(self) -> str:
        return f"{self.kind[0]}_{self.wf:g}_{self.L:g}_{self.nf}".replace(".", "p")


def finger_w(d) -> float:
    return float(d.W) / int(d.nf)


def group_of(d, names) -> str:
    n = d.name
    if d.kind == "res":
        return "res"
    if re.match(r"^M[1-4]$", n):
        return "quad"
    if re.match(r"^(M[DO]\d|NSR$|MS\d)", n):
        return "nmir"
    if re.match(r"^ML\d", n):
        return "pload"
    if re.match(r"^(IV|TN|TP|PD|PU|EN)", n):
        return "nsw" if d.kind == "nfet" else "psw"
    if n == "MTAIL":
        return "tail"
    if d.kind == "pfet" and finger_w(d) > ROT_WF:
        if partner(n, names):
            return "pwpair"
        return "pwdiode" if d.pins["D"] == d.pins["G"] else "pwide"
    return "pmisc" if d.kind == "pfet" else "nmisc"


def partner(name: str, names) -> str | None:
    """Mirror partner: the first digit 1 <-> 2 (3 <-> 4), if such a device exists."""
    m = re.search(r"\d", name)
    if not m:
        return None
    sw = {"1": "2", "2": "1", "3": "4", "4": "3"}.get(m.group())
    p = name[:m.start()] + sw + name[m.end():] if sw else None
    return p if p in names else None


def pieces_of(d, group: str) -> list[Piece]:
    """The units of device d: m sets of nf / nf_u units of nf_u fingers."""
    nf = int(d.nf)
    k = unit_nf(nf, MAX_UF.get(group, 2))
    nets = dict(up=d.pins["D"], down=d.pins["S"], gate=d.pins["G"], body=d.pins["B"])
    n = int(d.m or 1) * (nf // k)
    return [Piece(d.name if n == 1 else f"{d.name}_u{i}", d.name, d.kind, round(finger_w(d), 4),
                  float(d.L), k, dict(nets), rot=group in ROTATED or finger_w(d) > ROT_WF)
            for i in range(n)]


def dummy(u: Piece, tag: str) -> Piece:
    b = u.nets["body"]
    return Piece(f"DUM{tag}", "", u.kind, u.wf, u.L, 1, dict(up=b, down=b, gate=b, body=b), True,
                 u.rot)


def bit_of(name: str) -> int:
    """The mirror bit of a switch device (its trailing digit); the enable devices last."""
    m = re.search(r"(\d)$", name)
    return int(m.group(1)) if m and not name.startswith("EN") else 99


def switch_order(d):
    role = next((k for k, p in enumerate(("TN1", "PD1", "IV", "PD2", "TN2", "TP", "PU"))
                 if d.name.startswith(p)), 9)
    return bit_of(d.name), role, d.name


def arrange(devs, group: str) -> list[Piece]:
    """Pairs mirror-symmetric, interdigitated (the unit of pair r at position p of the left half
    comes from side p % 2, its mirror position from the other side); singles in the middle.
    The quad: A B B A = M1 M4 M3 M2."""
    names = {d.name for d in devs}
    pool = {d.name: pieces_of(d, group) for d in devs}
    if group == "quad":
        return [pool[n][0] for n in ("M1", "M4", "M3", "M2") if n in pool]
    if group in SWITCHES:     # by mirror bit: the nets of one bit stay local
        return [u for d in sorted(devs, key=switch_order) for u in pool[d.name]]
    pairs, singles, seen = [], [], set()
    for d in devs:
        if d.name in seen:
            continue
        p = partner(d.name, names)
        if p:
            pairs.append((d.name, p))
            seen |= {d.name, p}
        else:
            singles.append(d.name)
            seen.add(d.name)
    sides = {a: (a, b) for a, b in pairs}
    left, right = [], []
    for k, r in enumerate(spread([(a, len(pool[a])) for a, _ in pairs])):
        a, b = sides[r]
        first, second = (a, b) if k % 2 == 0 or group not in MATCHED else (b, a)
        left.append(pool[first].pop(0))
        right.append(pool[second].pop(0))
    mid = [u for n in singles for u in pool[n]]
    return left + mid + right[::-1]


def split(seq, width, max_w) -> list[list[Piece]]:
    """A symmetric sequence in rows no wider than max_w: the outer part first (the units of one
    device: in order, as many as fit)."""
    rows = []
    if len({u.dev for u in seq}) == 1:
        for u in seq:
            if not rows or sum(width(v) for v in rows[-1] + [u]) > max_w:
                rows.append([])
            rows[-1].append(u)
        return rows
    while len(seq) > 2 and sum(width(u) for u in seq) > max_w:
        n, a = len(seq), 1
        while a < n // 2 and sum(width(u) for u in seq[:a + 1] + seq[n - a - 1:]) <= max_w:
            a += 1
        rows.append(seq[:a] + seq[n - a:])
        seq = seq[a:n - a]
    rows.append(seq)
    return rows


def nest(groups) -> list[tuple[str, list[Piece]]]:
    """Outer group halves around the inner ones; each group (NO_DUMMY apart) with a dummy at
    each end; a switch group splits between two bits."""
    def dum(g, tag, us):
        if g in NO_DUMMY:
            return us
        return [dummy(us[0], f"_{tag}_L")] + us + [dummy(us[-1], f"_{tag}_R")]

    (g, us), rest = groups[0], groups[1:]
    if not rest:
        return [(g, dum(g, g, us))]
    h = len(us) // 2
    left, mid, right = us[:h], us[h:len(us) - h], us[len(us) - h:]
    if g in SWITCHES:        # split between two bits, nearest the middle
        cuts = [k for k in range(1, len(us)) if bit_of(us[k - 1].dev) != bit_of(us[k].dev)]
        h = min(cuts, key=lambda k: abs(2 * k - len(us))) if cuts else h
        left, mid, right = us[:h], [], us[h:]
    out = [(g, dum(g, g + "a", left))] if left else []
    inner = nest(rest)
    if mid:
        inner = [(g, dum(g, g + "m", mid))] + inner
    out += inner
    if right:
        out.append((g, dum(g, g + "b", right)))
    return out


def plan(devs, widths=None) -> list[list[tuple[str, list[Piece]]]]:
    """Rows bottom first, each a list of (group, units incl. dummies) segments, then the quad
    as the last row. widths: {unit key: diffusion width} (estimated without it)."""
    by = defaultdict(list)
    names = {d.name for d in devs}
    for d in devs:
        by[group_of(d, names)].append(d)
    widths = widths or {}

    def width(u):
        if u.kind == "res":
            return 30.0
        w = widths.get(u.key, u.nf * (u.L + 0.29) + 0.29)
        return (u.wf + 0.7 if u.rot else w) + DIFF_GAP

    seqs = {g: arrange(ds, g) for g, ds in by.items() if g != "res"}
    if "res" in by:
        seqs["res"] = [Piece("ROF", "", "res", 0.35, float(by["res"][0].L), 1, {})]
    rows = []
    for spec in FLOOR:
        gs = [g for g in spec if g in seqs]
        if not gs:
            continue
        if len(gs) > 1 and sum(width(u) for g in gs for u in seqs[g]) <= MAX_ROW_W:
            rows.append(nest([(g, seqs[g]) for g in gs]))
            continue
        for g in gs:        # one group, or groups too wide to share a row: a row each
            for part in split(seqs[g], width, MAX_ROW_W):
                rows.append(nest([(g, part)]))
    if "quad" in seqs:
        rows.append(nest([("quad", seqs["quad"])]))
    return rows


def gen_specs(rows, devs) -> dict:
    specs = {}
    for row in rows:
        for _, us in row:
            for u in us + [dummy(v, "x") for v in us if v.kind != "res"]:
                if u.kind == "res":
                    continue
                specs[u.key] = ("sky130::sky130_fd_pr__%s_01v8" % u.kind,
                                dict(w=f"{u.wf:g}", l=f"{u.L:g}", nf=u.nf, guard=0, full_metal=1,
                                     botc=0))
    for d in devs:
        if d.kind == "res":
            specs[res_key(d.L)] = ("sky130::sky130_fd_pr__res_high_po_0p35",
                                   dict(w="0.35", l=f"{float(d.L):g}", guard=0))
    return specs


def res_key(length) -> str:
    return f"r_{float(length):g}".replace(".", "p")


# ------------------------------------------------------------------------------ geometry
R90 = db.DTrans(db.DTrans.R90)
R270 = db.DTrans(db.DTrans.R270)


@dataclass
class RotFet:
    """A fet cell drawn rotated by 90 deg: stripes horizontal (bottom to top), gate pads on the
    left. Boxes in the rotated cell's coordinates."""
    cell: db.Cell
    diff: db.DBox
    bbox: db.DBox
    stripes: list
    pads: list

    @classmethod
    def of(cls, f: Fet):
        t = lambda b: b.transformed(R90)
        return cls(f.cell, t(f.diff), t(f.bbox), sorted((t(s) for s in f.stripes),
                                                         key=lambda b: b.bottom),
                   sorted((t(p) for p in f.pads), key=lambda b: b.bottom))


class ResStack:
    """The offset resistors: res_high_po cells rotated (bodies horizontal) in a stack, bottom
    to top DUM 1D 2D 2U 1U DUM (A B B A per side), side 1 drawn R90 (P end left for 1U, right
    for 1D), side 2 its mirror image, so gb1/s1 are on the left, gb2/s2 on the right and m1/m2
    (the middle nodes) join by one m2 riser each in the right / left pad column."""

    ORDER = ["DUM", "ROF1D", "ROF2D", "ROF2U", "ROF1U", "DUM"]

    def __init__(self, ly, cell: db.Cell, devs):
        self.cell = cell
        self.devs = {d.name: d for d in devs if d.kind == "res"}
        body = cell.dbbox_per_layer(ly.layer(86, 20))           # rpm: the resistor's outline
        m1 = sorted((s.dbbox() for s in cell.shapes(ly.layer(*L["m1"])).each()),
                    key=lambda b: b.bottom)
        self.top_pad, self.bot_pad = m1[-1], m1[0]               # P end, M end (unrotated)
        self.len, self.h = body.height(), body.width()
        self.pitch = self.h + RES_SP
        self.diff = db.DBox(-self.len / 2, 0, self.len / 2, len(self.ORDER) * self.pitch - RES_SP)
        self.bbox = self.diff

    def rows(self):
        """(name, trans of the cell (R90 / R270 about its centre), y centre) bottom to top."""
        out = []
        for k, n in enumerate(self.ORDER):
            yc = k * self.pitch + self.h / 2
            p_left = n in ("ROF1U", "ROF2D", "DUM")    # R90 puts the P (top) end on the left
            out.append((n, R90 if p_left else R270, yc))
        return out


def place_x(row, geo) -> list:
    """[(unit, segment group, x of its diffusion's left edge)] centred on x = 0."""
    seq, x, prev = [], 0.0, None
    for g, us in row:
        for u in us:
            f = geo[u.key]
            if prev is not None:
                pf = geo[prev.key]
                if "res" in (u.kind, prev.kind):
                    gap = RES_GAP + (pf.bbox.right - pf.diff.right) + (f.diff.left - f.bbox.left)
                elif u.rot or prev.rot:
                    gap = max(DIFF_GAP, (pf.bbox.right - pf.diff.right)
                              + (f.diff.left - f.bbox.left) + ROT_GAP)
                else:
                    gap = DIFF_GAP
                x += gap
            seq.append([u, g, x])
            x += f.diff.width()
            prev = u
    shift = -x / 2
    for s in seq:
        s[2] = g5(s[2] + shift)
    return seq


# ------------------------------------------------------------------------------- wiring
class DryCanvas:
    """Draws nothing: the first pass only collects the track contacts of the bands."""

    def box(self, *a):
        pass

    cbox = mcon = box


class Tracks(Band):
    """A row's tracks of one region (sources low, drains and gates high). `gates`: nets with a
    gate contact here (their straps only go up); `other`: the row's other region, which takes
    a drain whose net has its one track there (a net with a source and a drain contact in the
    row gets one track, in the source region: the drain's m2 riser runs down to it)."""

    def __init__(self, dry=False):
        super().__init__()
        self.gates, self.other, self.dry = set(), None, dry
        if dry:
            self.y, self.contacts = defaultdict(float), defaultdict(list)

    def home(self, net) -> "Tracks":
        return self if self.dry or net in self.y else self.other


def via1_pad(cv, x, y):
    cv.cbox("via1", x, y, VIA1, VIA1)
    cv.cbox("m1", x, y, 0.32, 0.26)
    cv.cbox("m2", x, y, 0.32, 0.26)


def wire_fet(cv, u: Piece, f: Fet, x0, y0, bot: Band, topb: Band, ring_in: db.DBox,
             top_rail: bool = False) -> dict:
    """As the op-amp's wire_unit: stripes odd (drain) up, even (source) down by m2 risers (a
    source on the body net by m1 onto the ring's rail); gate bar + m1 strap up. A gate pad
    closer than 0.5 um to a drain stripe (L = 0.15, one finger) takes its strap up over the
    source stripe instead, so its via pad clears the drain riser. Dummies: stripes onto the
    rail, gate strap onto the ring."""
    X = lambda v: v + x0
    Y = lambda v: v + y0
    wires = {}
    ytop_ring = ring_in.top + RING_W / 2
    ybot_ring = ring_in.bottom - RING_W / 2
    xs = [g5(X((s.left + s.right) / 2)) for s in f.stripes]
    for k, s in enumerate(f.stripes):
        cx = xs[k]
        up = k % 2 == 1
        if u.dummy or (not up and u.nets["down"] == u.nets["body"]):
            cv.box("m1", cx - 0.115, ybot_ring - 0.145, cx + 0.115, Y(s.bottom) + 0.1)
            continue
        if up:
            lo, hi = Y(s.center().y) + 0.05, Y(s.top) - 0.1
        else:
            lo, hi = Y(s.bottom) + 0.1, Y(s.center().y) - 0.05
        n = max(1, int((hi - lo - VIA1) / 0.4) + 1)
        if hi - lo < VIA1 + 0.1:
            ys = [(lo + hi) / 2]
        else:
            p = (hi - lo - VIA1) / max(1, n - 1) if n > 1 else 0
            ys = [lo + VIA1 / 2 + i * p for i in range(n)]
        ys = [g5(v) for v in ys]
        for yy in ys:
            cv.cbox("via1", cx, yy, VIA1, VIA1)
        cv.box("m1", cx - 0.13, min(ys) - 0.16, cx + 0.13, max(ys) + 0.16)
        cv.box("m2", cx - 0.13, min(ys) - 0.16, cx + 0.13, max(ys) + 0.16)
        net = u.nets["up" if up else "down"]
        band = (topb if up else bot).home(net)
        riser(cv, cx, max(ys) if up else min(ys), band.y[net], RISER_W)
        band.drop(net, cx)
        wires.setdefault("up" if up else "down", []).append([cx, max(ys) if up else min(ys),
                                                               band.y[net]])
    p0, p1 = f.pads[0], f.pads[-1]
    gx = g5(X((p0.left + p0.right) / 2))
    bar_l, bar_r = X(p0.left), X(p1.right)
    if not u.dummy and len(xs) > 1 and abs(xs[1] - gx) < 0.5:
        gx = xs[0]
        bar_l = min(bar_l, gx - 0.13)
    cv.box("m1", bar_l, Y(p0.bottom), bar_r, Y(p0.top))
    if u.dummy:   # onto the ring: by an mcon, or onto the m1 rail of the row above
        cv.box("m1", gx - 0.13, Y(p0.bottom), gx + 0.13, ytop_ring + 0.145)
        if not top_rail:
            cv.cbox("mcon", gx, ytop_ring, MCON, MCON)
        return wires
    net = u.nets["gate"]
    topb.gates.add(net)
    yt = topb.y[net]
    cv.box("m1", gx - 0.13, min(Y(p0.bottom), yt - 0.16), gx + 0.13, max(Y(p0.top), yt + 0.16))
    cv.cbox("via1", gx, yt, VIA1, VIA1)
    topb.drop(net, gx)
    wires["gate"] = [[gx, Y(p0.bottom), yt]]
    return wires


def wire_rot(cv, u: Piece, f: RotFet, x0, y0, bot: Band, topb: Band, ring_in: db.DBox,
             top_rail: bool = False) -> dict:
    """A rotated fet: every RISER_STEP along the stripes one m2 riser up from the drain stripes
    (via1 on each) to the top band, one down from the source stripes to the ring's m1 rail (a
    source on the body net) or to the bottom band; gate pads joined by an m1 bar on the left,
    an m1 strap up to the top band. A dummy: all stripes to the rail, gate strap onto the ring."""
    X = lambda v: g5(v + x0)
    Y = lambda v: g5(v + y0)
    wires = {}
    rail_y = g5(ring_in.bottom - RING_W / 2)
    d_st = [s for k, s in enumerate(f.stripes) if k % 2 == 1]
    s_st = [s for k, s in enumerate(f.stripes) if k % 2 == 0]
    xl, xr = f.diff.left + 0.3, f.diff.right - 0.3
    n = max(1, int((xr - xl) / RISER_STEP) + 1)
    step = (xr - xl) / n
    for i in range(n):
        xd, xs = X(xl + i * step + step / 4), X(xl + i * step + 3 * step / 4)
        if n == 1 and xr - xl < 1.2:
            xd, xs = X(f.diff.left + 0.25), X(f.diff.right - 0.25)
        if u.dummy:
            ys = [Y(s.center().y) for s in f.stripes]
            for y in ys:
                via1_pad(cv, xs, y)
            via1_pad(cv, xs, rail_y)
            cv.box("m2", xs - RISER_W / 2, rail_y, xs + RISER_W / 2, max(ys))
            continue
        ys = [Y(s.center().y) for s in d_st]
        for y in ys:
            via1_pad(cv, xd, y)
        net = u.nets["up"]
        band = topb.home(net)
        cv.box("m2", xd - RISER_W / 2, min(ys + [band.y[net]]), xd + RISER_W / 2,
               max(ys + [band.y[net]]))
        band.drop(net, xd)
        wires.setdefault("up", []).append([xd, min(ys), band.y[net]])
        ys = [Y(s.center().y) for s in s_st]
        for y in ys:
            via1_pad(cv, xs, y)
        if u.nets["down"] == u.nets["body"]:
            via1_pad(cv, xs, rail_y)
            cv.box("m2", xs - RISER_W / 2, rail_y, xs + RISER_W / 2, max(ys))
        else:
            net = u.nets["down"]
            cv.box("m2", xs - RISER_W / 2, bot.y[net], xs + RISER_W / 2, max(ys))
            bot.drop(net, xs)
    # gate: m1 bar over the pads, strap up
    p0, p1 = f.pads[0], f.pads[-1]
    gx = X((p0.left + p0.right) / 2)
    cv.box("m1", X(p0.left), Y(p0.bottom), X(p0.right), Y(p1.top))
    ytop_ring = ring_in.top + RING_W / 2
    if u.dummy:
        cv.box("m1", gx - 0.13, Y(p0.bottom), gx + 0.13, ytop_ring + 0.145)
        if not top_rail:
            cv.cbox("mcon", gx, ytop_ring, MCON, MCON)
        return wires
    net = u.nets["gate"]
    topb.gates.add(net)
    yt = topb.y[net]
    cv.box("m1", gx - 0.13, min(Y(p0.bottom), yt - 0.16), gx + 0.13, max(Y(p1.top), yt + 0.16))
    cv.cbox("via1", gx, yt, VIA1, VIA1)
    topb.drop(net, gx)
    wires["gate"] = [[gx, Y(p0.bottom), yt]]
    return wires


def wire_res(cv, st: ResStack, x0, y0, bot: Band, topb: Band, ring_in: db.DBox,
             top_rail: bool = False) -> dict:
    """Resistor stack: the outer end pads of the lower two resistors to the source tracks, of
    the upper two to the drain/gate tracks; 1U.M-1D.P (m1) and 2U.M-2D.P (m2) by one m2 riser each;
    dummies: end pads by m1 onto the ring (bottom rail / top side)."""
    pads = {}       # name -> {'P': (x_left, x_right, y), 'M': ...}
    for n, tr, yc in st.rows():
        d = {}
        for term, pad in (("P", st.top_pad), ("M", st.bot_pad)):
            b = pad.transformed(tr)
            d[term] = (g5(x0 + b.left), g5(x0 + b.right), g5(y0 + yc))
        pads.setdefault(n, []).append(d)
    devs = st.devs
    wires = {}

    def riser(x, y_pad, band, net):
        band = band.home(net)
        via1_pad(cv, x, y_pad)
        cv.box("m2", x - RISER_W / 2, min(y_pad, band.y[net]), x + RISER_W / 2,
               max(y_pad, band.y[net]))
        band.drop(net, x)
        wires.setdefault(net, []).append([x, y_pad, band.y[net]])

    # three riser columns per pad column: outer (the lower resistor's end), middle (the upper
    # one's), inner (the middle node), so that risers may run either way past the other pads
    inner = lambda p: p[0] + 0.3 if p[0] > x0 else p[1] - 0.3
    outer = lambda p: p[1] - 0.3 if p[0] > x0 else p[0] + 0.3
    middle = lambda p: g5((p[0] + p[1]) / 2)
    for lower, upper in (("ROF1D", "ROF1U"), ("ROF2D", "ROF2U")):
        if lower not in devs or upper not in devs:
            continue
        lo, up = pads[lower][0], pads[upper][0]
        riser(outer(lo["M"]), lo["M"][2], bot, devs[lower].pins["M"])
        riser(middle(up["P"]), up["P"][2], topb, devs[upper].pins["P"])
        # middle node: one riser from the upper M pad to the lower P pad (same pad column)
        x = inner(up["M"])
        via1_pad(cv, x, up["M"][2])
        via1_pad(cv, x, lo["P"][2])
        cv.box("m2", x - RISER_W / 2, lo["P"][2], x + RISER_W / 2, up["M"][2])
    ytop_ring, ybot_ring = ring_in.top + RING_W / 2, ring_in.bottom - RING_W / 2
    for k, d in enumerate(pads["DUM"]):
        for term in ("P", "M"):
            xa, xb, y = d[term]
            x = g5((xa + xb) / 2)
            if k == 0:
                cv.box("m1", x - 0.13, ybot_ring, x + 0.13, y + 0.13)
            else:
                cv.box("m1", x - 0.13, y - 0.13, x + 0.13, ytop_ring + 0.145)
                if not top_rail:
                    cv.cbox("mcon", x, ytop_ring, MCON, MCON)
    return wires


# ------------------------------------------------------------------------------ trunks
def assign_trunks(nets, bands, kmax, kmin_of, fixed) -> dict:
    """x of the met4 trunks: fixed ones (vss/vdd over the ring sides), a differential net and
    its mirror on (x, -x), any other net on the free slot that adds the least track length.
    kmin_of(net): the smallest |slot| the net may use (nets of the shielded quad stay outside
    the shield)."""
    def cost(n, x):
        c = 0.0
        for b in bands:
            xs = b.contacts.get(n)
            if xs:
                c += max(0, min(xs) - x) + max(0, x - max(xs))
        return c

    X = lambda k: g5(k * TRUNK_P)
    slots = {n: xs for n, xs in fixed.items() if n in nets}
    free = {k for k in range(-kmax, kmax + 1)
            if all(abs(X(k) - x) >= SUP_CLR for xs in slots.values() for x in xs)}
    for n in sorted(nets, key=lambda n: (n not in MIRROR, n)):
        if n in slots:
            continue
        if n in MIRROR and MIRROR[n] in nets:
            a = n if n in LEFT else MIRROR[n]
            cand = [k for k in free if k < 0 and -k in free and -k >= kmin_of(a)]
            k = min(cand, key=lambda k: cost(a, X(k)) + cost(MIRROR[a], X(-k)) + 0.01 * abs(k))
            free -= {k, -k}
            slots[a], slots[MIRROR[a]] = [X(k)], [X(-k)]
        else:
            cand = [k for k in free if abs(k) >= kmin_of(n)]
            k = min(cand, key=lambda k: cost(n, X(k)) + 0.01 * abs(k))
            free.discard(k)
            slots[n] = [X(k)]
    return slots


def track_span(xs) -> tuple[float, float]:
    """x extent of a met3 track through contacts xs: 0.3 um beyond them, at least 0.8 um long
    (met3 minimum area 0.24 um2)."""
    lo, hi = min(xs) - 0.3, max(xs) + 0.3
    grow = max(0.0, 0.8 - (hi - lo)) / 2
    return g5(lo - grow), g5(hi + grow)


def quad_tracks(band: Band, slots: dict, gates: set) -> dict:
    """Track index per net of the quad's band: the gate nets packed, every gate track between
    two vss tracks (vss, g, vss, g, ..., vss), then the other nets packed. The vss indices are
    the even ones up to 2 x the number of gate tracks."""
    def sub(nets):
        b = Band()
        b.contacts = {n: band.contacts[n] for n in nets}
        return pack(b, slots)
    g = sub([n for n in band.contacts if n in gates])
    o = sub([n for n in band.contacts if n not in gates and n != "vss"])
    ng = max(g.values()) + 1 if g else 0
    idx = {n: 1 + 2 * i for n, i in g.items()}
    idx.update({n: 2 * ng + 1 + i for n, i in o.items()})
    idx["vss"] = 2 * ng
    return idx


def pack(band: Band, slots: dict) -> dict:
    """Track index per net (left-edge packing of the nets' x spans, trunks included)."""
    spans = {}
    for n, xs in band.contacts.items():
        xs = list(xs) + (slots.get(n, []) if n in slots else [])
        if xs:
            spans[n] = track_span(xs)
    ends, idx = [], {}
    for n in sorted(spans, key=lambda n: spans[n]):
        lo, hi = spans[n]
        for t, e in enumerate(ends):
            if e + TRACK_SEP <= lo:
                ends[t], idx[n] = hi, t
                break
        else:
            ends.append(hi)
            idx[n] = len(ends) - 1
    return idx


# ------------------------------------------------------------------------------- build
def build(bits: int | None = None, out: Path | None = None, name: str | None = None,
          devs=None) -> Path:
    """Generate, place and wire; write GDS + JSON meta. devs: a device list to use instead of
    devices(bits) (tests)."""
    from ibtessa.cells.transconductor import devices as tdev
    bits = tdev.MIRROR_BITS if bits is None else bits
    name = name or tdev.cell_name(bits)
    out = Path(out or LAYOUT_BUILD / f"{name}.gds")
    devs = list(devs if devs is not None else tdev.devices(bits))
    pins = tdev.pins(bits)

    # the plan depends on the cell widths: plan, generate, re-plan until every cell exists
    widths = None
    for _ in range(4):
        rows = plan(devs, widths)
        gds = gencells(gen_specs(rows, devs))
        new = {}
        for k, p in gds.items():
            if k[:2] in ("n_", "p_"):
                src = db.Layout()
                src.read(str(p))
                c = src.cell(next(iter(src.top_cell().each_child_cell())))
                new[k] = c.dbbox_per_layer(src.layer(*L["diff"])).width()
        if new == widths:
            break
        widths = new
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    cv = GridCanvas(ly, top)
    cells = {k: import_cell(ly, p) for k, p in gds.items()}
    fets = {k: Fet.of(ly, c) for k, c in cells.items() if k[:2] in ("n_", "p_")}
    geo = {}
    for row in rows:
        for _, us in row:
            for u in us:
                if u.kind == "res":
                    geo[u.key] = ResStack(ly, cells[res_key(u.L)], devs)
                else:
                    geo[u.key] = RotFet.of(fets[u.key]) if u.rot else fets[u.key]

    def insert(u, x0, y0):
        g = geo[u.key]
        if u.kind == "res":
            for _, tr, yc in g.rows():
                t = db.DTrans(db.DVector(x0, g5(y0 + yc))) * tr
                top.insert(db.DCellInstArray(g.cell.cell_index(), t))
            return
        t = db.DTrans(db.DVector(x0, y0)) * (R90 if u.rot else db.DTrans())
        top.insert(db.DCellInstArray(g.cell.cell_index(), t))

    def wire(c, u, x0, y0, bot, topb, ring_in, top_rail=False):
        g = geo[u.key]
        if u.kind == "res":
            return wire_res(c, g, x0, y0, bot, topb, ring_in, top_rail)
        if u.rot:
            return wire_rot(c, u, g, x0, y0, bot, topb, ring_in, top_rail)
        return wire_fet(c, u, g, x0, y0, bot, topb, ring_in, top_rail)

    # ---- pass 1 (x only): placement and the contacts of every band
    xs_rows = [place_x(row, geo) for row in rows]
    nq = len(rows) - 1 if rows and rows[-1][0][0] == "quad" else len(rows)
    dry_bands = []
    for ri, seq in enumerate(xs_rows):
        bot, topb = Tracks(dry=True), Tracks(dry=True)
        fake = db.DBox(-1, 0, 1, 1)
        for u, g, xd in seq:
            wire(DryCanvas(), u, g5(xd - geo[u.key].diff.left), 0.0, bot, topb, fake)
        if ri == nq:     # the quad: vss tracks, its ring ties
            topb.contacts.setdefault("vss", []).append(0.0)
        for n in set(bot.contacts) & set(topb.contacts) - topb.gates:   # one track, low
            bot.contacts[n] += topb.contacts.pop(n)
        dry_bands += [bot, topb]
    quad_nets = set(dry_bands[-1].contacts) | {"vx", "vss", "vdd"} if nq < len(rows) else set()
    quad_gates = {u.nets["gate"] for u, *_ in xs_rows[nq] if not u.dummy} if quad_nets else set()
    nb_of = defaultdict(set)
    for bi, b in enumerate(dry_bands):
        for n in b.contacts:
            nb_of[n].add(bi)
    tnets = [n for n in pins] + sorted(n for n, s in nb_of.items() if len(s) > 1 and n not in pins)
    if quad_nets:
        tnets += [n for n in ("vx",) if n not in tnets]
    kinds = [("pfet" if ri == nq else next(u.kind for u, *_ in seq if u.kind != "res"),
              next(u.nets["body"] for u, *_ in seq if u.kind != "res"))
             for ri, seq in enumerate(xs_rows)]
    shared = [ri > 0 and kinds[ri] == kinds[ri - 1] for ri in range(len(rows))]

    def extent(ri):
        seq = xs_rows[ri]
        return (min(xd - (geo[u.key].diff.left - geo[u.key].bbox.left) for u, _, xd in seq),
                max(xd + geo[u.key].diff.width() + geo[u.key].bbox.right - geo[u.key].diff.right
                    for u, _, xd in seq))
    ext = [extent(ri) for ri in range(len(rows))]
    for ri in range(len(rows)):      # a block of rows sharing ring sides: one x extent
        if shared[ri]:
            j = ri
            while j > 0 and shared[j]:
                j -= 1
            blk = range(j, ri + 1)
            lo, hi = min(ext[k][0] for k in blk), max(ext[k][1] for k in blk)
            for k in blk:
                ext[k] = (lo, hi)

    # the quad's outer n-tap ring sits on the top side of the ring below (one tap strip): its
    # extent is widened so that the licons of both rings fall on one 0.5 um grid
    to_nt = RING_CLR + RING_W + NW_ENC + PT_GAP + RING_W + NWR_GAP + NWR_ENC + RING_W
    q_half = 0.0
    if quad_nets:
        if nq > 0:
            below_left = g5(ext[nq - 1][0] - RING_CLR) - RING_W
            d = (g5(ext[nq][0]) - to_nt - below_left) % LICON_P
            ext[nq] = (ext[nq][0] - d, ext[nq][1] + d)
        q_half = max(abs(ext[nq][0]), abs(ext[nq][1])) + to_nt + NWR_ENC + SHIELD_M
    # vss / vdd trunks over the side rails of the widest ring of their net
    sup = {}
    for ri in range(len(rows)):
        if ri != nq:
            x = g5(max(abs(ext[ri][0]), abs(ext[ri][1])) + RING_CLR + RING_W / 2)
            sup[kinds[ri][1]] = max(sup.get(kinds[ri][1], 0.0), x)
    kq = math.ceil((q_half + 0.4 + TRUNK_W / 2) / TRUNK_P - 1e-6)   # met4.5b: 0.4 to the shield
    if quad_nets:     # outside the quad's shield, apart from each other
        for n in sup:
            sup[n] = max(sup[n], q_half + 0.4 + SUP_W / 2)
        if "vss" in sup and "vdd" in sup and abs(sup["vss"] - sup["vdd"]) < SUP_CLR:
            sup["vss"] = sup["vdd"] + SUP_CLR
    # room for the quad's own trunks between the shield and the supplies (one side holds one
    # net of each differential pair and every other net); else the supplies move out
    qn = [n for n in tnets if n in quad_nets and n not in sup]
    need = len({min(n, MIRROR.get(n, n)) for n in qn})
    while True:
        kmax = int(max(sup.values()) / TRUNK_P)
        free = [k for k in range(kq, kmax + 1)
                if all(abs(k * TRUNK_P - x) >= SUP_CLR for x in sup.values())]
        if len(free) >= need:
            break
        sup = {n: x + TRUNK_P for n, x in sup.items()}
    sup = {n: [-g5(x), g5(x)] for n, x in sup.items() if n in ("vss", "vdd")}
    slots = assign_trunks(tnets, dry_bands, kmax, lambda n: kq if n in quad_nets else 0, sup)

    # ---- track index of each net in each row (packed; the quad's gate tracks between vss)
    idx = []
    for ri, seq in enumerate(xs_rows):
        if ri == nq:
            idx.append((pack(dry_bands[2 * ri], slots), quad_tracks(dry_bands[2 * ri + 1], slots,
                                                                    quad_gates)))
            continue
        idx.append((pack(dry_bands[2 * ri], slots), pack(dry_bands[2 * ri + 1], slots)))
    # ---- pass 2: rows bottom to top. Inside each ring: source tracks low, drain and gate
    # tracks above them; units with short gates (their gate straps may only go up) are raised
    # between the two
    bands, placed, rings, meta_rows, nwells = [], [], [], [], []
    y, prev_kind, quad, ring_in = 0.0, None, None, None
    for ri, (row, seq) in enumerate(zip(rows, xs_rows)):
        is_quad = ri == nq
        kind, body = kinds[ri]
        bot, topb = Tracks(), Tracks()
        bot.other, topb.other = topb, bot
        idx_b, idx_t = idx[ri]
        nbt = max(idx_b.values()) + 1 if idx_b else 0
        ntt = max(idx_t.values()) + 1 if idx_t else 0
        if is_quad and nwells:   # its outer n-tap ring on the top side of the ring below
            y = ring_in.top - NW_ENC - NWR_ENC
        elif kind == "pfet" and prev_kind == "nfet":
            y += NW_SP
        # the quad: vx n-well, p-tap ring, n-well ring outside the row's n-tap ring
        margin = NW_ENC + PT_GAP + RING_W + NWR_GAP + NWR_W if is_quad else 0.0
        if shared[ri]:
            y_ring_bot = ring_in.top
        else:
            y_ring_bot = y + margin + (NW_ENC if kind == "pfet" else 0)
        below = max(geo[u.key].diff.bottom - geo[u.key].bbox.bottom for u, *_ in seq)
        y_diff = g5(y_ring_bot + RING_W + RING_CLR + below)
        y_src = y_diff + OVER_M
        y_tracks = y_src + nbt * TRACK_P
        small = [u for u, *_ in seq if u.kind != "res" and u.L < OVER_MIN_L]
        lift = {}       # unit -> raise of its diffusion
        if small:
            rise = g5(nbt * TRACK_P + (OVER_M if nbt else 0))
            lift = {id(u): rise for u in small}
            y_tracks = max(y_tracks, y_diff + rise + 0.3 + max(
                geo[u.key].bbox.top - geo[u.key].diff.bottom for u in small))
        for n, i in idx_b.items():
            bot.y[n] = g5(y_src + TRACK_W / 2 + i * TRACK_P)
            bot.contacts[n] = []
        for n, i in idx_t.items():
            topb.y[n] = g5(y_tracks + TRACK_W / 2 + i * TRACK_P)
            topb.contacts[n] = []
        above = max([geo[u.key].bbox.top - geo[u.key].diff.bottom + lift.get(id(u), 0.0)
                     for u, *_ in seq] + [y_tracks + ntt * TRACK_P + OVER_M - y_diff])
        ring_in = snap(db.DBox(ext[ri][0] - RING_CLR, y_ring_bot + RING_W, ext[ri][1] + RING_CLR,
                               y_diff + above + RING_CLR))
        draw_ring(cv, ly, top, kind, ring_in)
        rings.append((kind, ring_in, body, ri))
        if kind == "pfet":
            nw = ring_in.enlarged(RING_W + NW_ENC, RING_W + NW_ENC)
            if nwells and not is_quad and nw.bottom - nwells[-1].top < NW_NW:
                cv.box("nwell", nw.left, nwells[-1].top - 0.1, nw.right, nw.bottom + 0.1)
                cv.box("nwell", nwells[-1].left, nwells[-1].top - 0.1, nwells[-1].right,
                       nw.bottom + 0.1)
            cv.box("nwell", nw.left, nw.bottom, nw.right, nw.top)
            if not is_quad:
                nwells.append(nw)
        # implant over each run of fets (not over the resistor stack)
        runs, cur = [], []
        for u, g, xd in seq:
            if u.kind == "res":
                runs.append(cur)
                cur = []
                continue
            cur.append((u, xd))
        runs.append(cur)
        for run in runs:
            hull = db.DBox()
            for u, xd in run:
                f = geo[u.key]
                hull += f.bbox.moved(db.DVector(xd - f.diff.left,
                                                y_diff + lift.get(id(u), 0.0) - f.diff.bottom))
            if not hull.empty():
                cv.box("nsdm" if kind == "nfet" else "psdm", hull.left, hull.bottom, hull.right,
                       hull.top)
        origins = {}
        for u, g, xd in seq:
            f = geo[u.key]
            x0, y0 = g5(xd - f.diff.left), g5(y_diff + lift.get(id(u), 0.0) - f.diff.bottom)
            insert(u, x0, y0)
            origins[u.name] = [x0, y0]
            top_rail = ri + 1 < len(rows) and shared[ri + 1]
            placed.append((u, x0, y0, ri, g, wire(cv, u, x0, y0, bot, topb, ring_in, top_rail)))
        bands += [bot, topb]
        meta_rows.append(dict(row=ri, kind=kind, groups=[g for g, _ in row],
                              units=[u.name for u, *_ in seq], origins=origins,
                              ring=box_list(ring_in), source_tracks=nbt, drain_gate_tracks=ntt,
                              shares_ring_below=shared[ri]))
        if is_quad:
            quad = draw_quad_rings(cv, ly, top, ring_in, y_tracks, slots, ntt, idx_t["vss"])
            if nwells:        # one vdd well with the row below
                nw = quad["nwell"]
                cv.box("nwell", nw.left, nwells[-1].top - 0.1, nw.right, nw.bottom + 0.1)
        else:
            ring_ties_outward(cv, ring_in, slots.get(body, []), g5(ring_in.bottom - RING_W / 2))
        y = ring_in.top + RING_W      # the next row: NW_SP above, or the quad's rule
        if kind == "pfet" and ri + 1 < len(rows) and kinds[ri + 1][0] == "nfet":
            y = max(y, ring_in.top + RING_W + NW_ENC + NW_SP)
        prev_kind = kind

    # ---- trunks, tracks
    y_bot = 0.0      # the bottom edge: pin trunk ends
    for n, xl in slots.items():
        ys = [b.y[n] for b in bands if n in b.y]
        if quad and n in quad["ties"]:
            ys.append(quad["ties"][n])
        for b in bands:
            if n in b.y:
                for x in xl:
                    cv.cbox("via3", x, b.y[n], VIA3, VIA3)
                    b.contacts[n].append(x)
        ys += [g5(r[1].bottom - RING_W / 2) for r in rings
               if r[2] == n and not (quad and r[3] == nq)]
        if not ys and n not in pins:
            continue
        lo = y_bot if n in pins else min(ys) - 0.3
        hi = max(ys) + 0.3 if ys else lo + 1.0
        w = SUP_W if n in ("vss", "vdd") else TRUNK_W
        for x in xl:
            cv.box("m4", x - w / 2, lo, x + w / 2, hi)
        if n in pins:
            cv.label("m4pin", n, xl[0], lo + 0.4, w, 0.8)
    for b in bands:
        draw_drops(cv, b)
    labelled = set()
    for b in bands:
        for n, yy in b.y.items():
            xl = b.contacts[n]
            if not xl:
                continue
            x1, x2 = track_span(xl)
            cv.box("m3", x1, yy - TRACK_W / 2, x2, yy + TRACK_W / 2)
            if n not in pins and n not in labelled:
                top.shapes(ly.layer(*LBL)).insert(db.DText(n, db.DTrans(db.DVector(g5(x1 + 0.2), yy))))
                labelled.add(n)
    if quad:
        draw_shield(cv, quad, slots)

    for c in cells.values():      # generated cells the plan did not use
        if c.parent_cells() == 0:
            ly.delete_cell(c.cell_index())
    path = write_gds(ly, out)
    bb = top.dbbox()
    meta = dict(cell=name, bbox=[bb.left, bb.bottom, bb.right, bb.top], rows=meta_rows,
                trunks=slots,
                units={u.name: dict(dev=u.dev, x0=x0, y0=y0, nf=u.nf, wf=u.wf, L=u.L, rot=u.rot,
                                    row=ri, group=g, dummy=u.dummy, nets=u.nets, wires=w)
                       for u, x0, y0, ri, g, w in placed})
    if quad:
        qu = [u for u, *_ in xs_rows[nq]]
        meta["quad"] = dict(units=[u.name for u in qu],
                            a_nets=sorted({u.nets["gate"] for u in qu if u.dev in ("M1", "M2")}),
                            b_nets=sorted({u.nets["gate"] for u in qu if u.dev in ("M3", "M4")}),
                            gate_nets=sorted({u.nets["gate"] for u in qu if not u.dummy}),
                            ptap_ring=box_list(quad["ptap"]), nwell_ring=box_list(quad["nwell"]),
                            shield=box_list(quad["shield"]), track_pitch=TRACK_P,
                            gate_band=list(quad["band"]))
    path.with_suffix(".json").write_text(json.dumps(meta, indent=1))
    return path


def box_list(b: db.DBox) -> list:
    return [b.left, b.bottom, b.right, b.top]


def draw_quad_rings(cv, ly, top, ring_in: db.DBox, y_band: float, slots: dict, ntracks: int,
                    vss_top: int) -> dict:
    """Around the quad row's n-tap ring (vx): its n-well, a p-tap ring (vss), an n-well ring with
    an n+ tap ring (vdd). Ties: each ring's side rails by m3 straps out to the trunks of its net,
    at its bottom corners (below the tracks, which run inside the vx ring over the quad). The vss
    tracks of the gate band span the shield."""
    nw_vx = ring_in.enlarged(RING_W + NW_ENC, RING_W + NW_ENC)
    cv.box("nwell", nw_vx.left, nw_vx.bottom, nw_vx.right, nw_vx.top)
    pt_in = nw_vx.enlarged(PT_GAP, PT_GAP)
    draw_ring(cv, ly, top, "nfet", pt_in)
    pt_out = pt_in.enlarged(RING_W, RING_W)
    nt_in = pt_out.enlarged(NWR_GAP + NWR_ENC, NWR_GAP + NWR_ENC)
    draw_ring(cv, ly, top, "pfet", nt_in)
    nw_in, nw_out = pt_out.enlarged(NWR_GAP, NWR_GAP), pt_out.enlarged(NWR_GAP + NWR_W, NWR_GAP + NWR_W)
    ring = db.Region(nw_out.to_itype(ly.dbu)) - db.Region(nw_in.to_itype(ly.dbu))
    top.shapes(cv.layer("nwell")).insert(ring)
    ties = {}
    for net, inner in (("vx", ring_in), ("vss", pt_in), ("vdd", nt_in)):
        yt = g5(inner.bottom - RING_W / 2)      # at the bottom corners, below every track
        ring_ties_outward(cv, inner, slots.get(net, []), yt)
        ties[net] = yt
    y_end = y_band + ntracks * TRACK_P
    shield = db.DBox(nw_out.left - SHIELD_M, nw_out.bottom - 0.3, nw_out.right + SHIELD_M,
                     max(y_end, nw_out.top) + 0.3)
    # vss tracks: the even indices 0 .. vss_top (quad_tracks), between and beside the gate tracks
    vss_ys = [g5(y_band + TRACK_W / 2 + i * TRACK_P) for i in range(0, vss_top + 1, 2)]
    return dict(ptap=pt_out, nwell=nw_out, shield=shield, band=(y_band, y_end), vss_ys=vss_ys,
                ties=ties)


def ring_ties_outward(cv, inner: db.DBox, trunk_xs, yt):
    """Via stacks on both side rails of a ring at height yt, m3 straps out to the trunks on
    each side (a trunk on the left takes the left strap)."""
    for side, xx in ((-1, inner.left - RING_W / 2), (1, inner.right + RING_W / 2)):
        xs = [x for x in trunk_xs if (x - xx) * side > -0.01]
        if not xs:
            continue
        cv.cbox("via1", xx, yt, VIA1, VIA1)
        cv.cbox("m2", xx, yt, 0.32, 0.37)
        cv.cbox("via2", xx, yt, VIA2, VIA2)
        end = max(xs, key=abs)
        ends = [xx, end] + ([xx - side * 0.5] if abs(end - xx) < 0.5 else [])  # met3 area
        cv.box("m3", min(ends) - 0.2, yt - 0.2, max(ends) + 0.2, yt + 0.2)
        for xt in xs:
            cv.cbox("via3", xt, yt, VIA3, VIA3)


def draw_shield(cv, q: dict, slots: dict):
    """Grounded met4 over the quad, its rings and its gate band; vss met3 tracks across it,
    via3 to the shield and to the vss trunks."""
    sh = q["shield"]
    cv.box("m4", sh.left, sh.bottom, sh.right, sh.top)
    xs = slots.get("vss", [])
    lo, hi = min(xs + [sh.left]) - 0.3, max(xs + [sh.right]) + 0.3
    for yy in q["vss_ys"]:
        cv.box("m3", lo, yy - TRACK_W / 2, hi, yy + TRACK_W / 2)
        for x in (sh.left + 0.4, sh.right - 0.4):
            cv.cbox("via3", x, yy, VIA3, VIA3)
        for x in xs:
            cv.cbox("via3", x, yy, VIA3, VIA3)


def build_cell(cell: str) -> tuple[Path, str]:
    from ibtessa.cells.transconductor import devices as tdev
    for b in range(1, 6):
        if tdev.cell_name(b) == cell:
            return build(b), cell
    raise SystemExit(f"unknown transconductor cell {cell}")


if __name__ == "__main__":
    from ibtessa.cells.transconductor import devices as tdev
    args = [a for a in sys.argv[1:] if not a.startswith("--")]
    b = int(args[0]) if args else None
    for r in plan(tdev.devices(b or tdev.MIRROR_BITS)):
        print(" | ".join(g + ": " + " ".join(u.name for u in us) for g, us in r))
    p = build(b)
    bb = json.loads(p.with_suffix(".json").read_text())["bbox"]
    print(p, f"{bb[2] - bb[0]:.1f} x {bb[3] - bb[1]:.1f} um = {(bb[2] - bb[0]) * (bb[3] - bb[1]):.0f} um2")
    if "--png" in sys.argv:
        from ibtessa import ROOT
        print(snapshot(p, ROOT / "reports" / "img" / "transconductor_layout.png", w=560, h=1200))
