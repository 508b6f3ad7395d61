"""Layout of `opamp` (issue 14, op-amp bullet), generated FROM the device list
(ibtessa.cells.opamp.devices.DEVICES): every W/L/nf is read from there and devices are grouped by
the nets they connect, so a change of sizes gives a new layout and LVS matches by construction.

Devices are Magic sky130 gencells (`magic::gencell`, guard ring off: the rings are drawn per row,
see below); a fet is placed as units of nf_u fingers of its own per-finger width (extraction gives
one device per finger and netgen adds the widths in parallel, so the units compare as the
schematic's W/L). Placement and wiring in klayout.db.

Groups (by nets, not by names):
  bias    nfets with gate ibn (MB0, MT, MTA/MTB)                mirror row(s), interdigitated
  sink    nfets with gate ibn on the first-stage nets (MS1/MS2)  beside the input pair
  ncmfb   nfets with gate outp/outn/vcm (M9..M12)               the two CMFB pairs, interdigitated
  nload   nfets with gate vcmfb (M7/M8 and the diode M18)       interdigitated
  inpair  nfets with gate inp/inn (M1/M2)                       common centroid ABBA, own p-tap ring
  pload   pfets whose drain and gate are first-stage nets (M3d/M3c/M4c/M4d)   interdigitated
  pcs     pfets driving outp/outn (M5/M6)                       mirror-symmetric, one side each
  pcmfb   the other pfets (M15/M16/M17)                         symmetric
Differential partners are found by mirroring the nets (inp<->inn, o1n<->o1p, outp<->outn,
zp<->zn, ta<->tb); a pair sits mirror-symmetric about the cell's vertical axis, left side = the
inp/o1n/outp half. Interdigitated groups: each pair's units spread evenly over the half row,
alternating sides (as the transconductor's matched rows); singles in the middle.

Rows (FLOOR, bottom to top), each a sequence of groups nested symmetrically (outer group halves
left and right of the inner one); every group has a dummy at each end (a one-finger copy of the
end unit, drain/gate/source tied to its ring: LVS drops such tied dummies, ibtessa.signoff.lvs).
Every row sits in its own guard ring (p-tap ring on vss for nfets; n-tap ring on vdd inside an
n-well for pfets); the input pair has a second p-tap ring of its own inside its row.

Wiring (as the transconductor): each row has a band of met3 tracks below (source stripes, ring
tie) and above (drain stripes and gates); stripes go to their track by an m2 riser + via2, gates
by an m1 strap from the gate-contact bar + via1/via2. Nets used in more than one band, pins and
the capacitor nets get a vertical met4 trunk (via3 on each track): differential nets on mirror
x positions, the others on a symmetric pair of trunks or on the axis. Pins are met4 pin shapes
with texts (71/16) at the bottom end of the pin trunks; internal nets carry met3 texts (70/5).

Compensation: the two Miller MiMs (cap_mim_m3_1) in a row above the transistors, CC2 the mirror
image of CC1 about the axis; the nulling resistors (res_high_po) outside them, one end onto the
MiM bottom plate (m3), the other down to the first-stage track; the top plates (m4) take the
output trunks.

Run: python3 -m ibtessa.cells.opamp.layout  -> build/layout/opamp.gds (+ .json)
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ibtessa.layout import LAYOUT_BUILD, MCON, VIA1, VIA2, VIA3, Canvas, L, gencells, import_cell, write_gds

CELL = "opamp"
MIRROR = {"inp": "inn", "o1n": "o1p", "outp": "outn", "zp": "zn", "ta": "tb"}
MIRROR.update({v: k for k, v in list(MIRROR.items())})
LEFT = {"inp", "o1n", "outp", "zp", "ta"}

# rows, bottom to top; a row lists groups outermost first (nested symmetrically)
FLOOR = [["bias:0"], ["bias:1", "ncmfb"], ["nload", "sink", "inpair"], ["pcs", "pload", "pcmfb"]]
GUARDED = {"inpair"}
SIDED = {"pcs"}     # pairs kept on their own side (not interdigitated): M5 left, M6 right, so the
                    # first-stage gate tracks o1n/o1p each span half the row (less wiring C)                # groups with their own p-tap ring inside the row
MAX_UF = {"bias": 4, "nload": 3, "ncmfb": 1, "pload": 2, "pcs": 4, "pcmfb": 1, "sink": 1}
MAX_ROW_W = 46.0                    # rows wider than this are split (outer part / inner part)

DIFF_GAP = 0.42     # diffusion to diffusion between units
RING_CLR = 0.35     # unit bbox (implant / n-well edge) to the inner edge of a ring
RING_W = 0.45       # tap ring width (licons down its middle)
NW_ENC = 0.25       # n-well beyond the n-tap ring
BAND_GAP = 0.25     # ring edge to the first track of a band (met3 may pass over the ring)
ROW_GAP = 0.6       # top band of a row to the bottom band (or ring) of the next
NW_SP = 0.8         # n-well edge to the tracks / rings of an nfet row
TRACK_W, TRACK_P = 0.34, 0.64       # met3 tracks
SUP_W = 0.45        # met4 supply trunks
TRUNK_W, TRUNK_P = 0.40, 0.85       # met4 trunks
RISER_W = 0.20      # m2 stripe risers
CAP_GAP = 1.2       # top band to the MiM plates (capm to unrelated met3 >= 1.34)
CAP_SEP = 1.6       # between the two MiM bottom plates (on the axis)
RES_GAP = 1.2       # resistor to its MiM plate
LBL = (70, 5)       # met3 label texts (internal net names)


def g5(x: float) -> float:
    return round(x / 0.005) * 0.005


class GridCanvas(Canvas):
    """Centred boxes with their centre on the 5 nm grid (widths are multiples of 10 nm)."""

    def cbox(self, name, x, y, w, h):
        super().cbox(name, g5(x), g5(y), w, h)


# ------------------------------------------------------------------------------------ plan
@dataclass
class Unit:
    name: str
    dev: str            # device name ('' for a dummy)
    kind: str           # nfet / pfet
    wf: float           # width per finger
    L: float
    nf: int
    nets: dict          # up (drain stripes), down (source stripes), gate, body
    dummy: bool = False

    @property
    def key(self) -> str:
        return f"{self.kind[0]}_{self.wf:g}_{self.L:g}_{self.nf}".replace(".", "p")


def mirror_net(n: str) -> str:
    return MIRROR.get(n, n)


def partner(d, devs):
    """The device whose nets are d's with the differential nets mirrored (None for a device
    that is its own mirror image)."""
    want = {k: mirror_net(v) for k, v in d.pins.items()}
    if want == d.pins:
        return None
    for e in devs:
        if e is not d and e.kind == d.kind and e.pins == want:
            return e
    raise ValueError(f"{d.name}: no mirror partner with pins {want}")


def side_of(d) -> int:
    """-1 left, +1 right, 0 on the axis (by its first differential net)."""
    for t in ("D", "G", "S", "P", "M", "c0", "c1"):
        n = d.pins.get(t)
        if n in MIRROR:
            return -1 if n in LEFT else 1
    return 0


def group_of(d) -> str:
    g, dr = d.pins.get("G"), d.pins.get("D")
    first = {"o1n", "o1p"}
    if d.kind == "nfet":
        if g == "ibn" and dr in first:
            return "sink"       # start-up sinks on the first-stage outputs: next to the pair
        if g == "ibn":
            return "bias"
        if g in ("inp", "inn"):
            return "inpair"
        if g in ("outp", "outn", "vcm") or (g == dr and g not in ("ibn",)):
            return "ncmfb"      # the CMFB pairs and the CMFB's own diode (M18)
        return "nload"
    if d.kind == "pfet":
        if dr in first and g in first:
            return "pload"
        if dr in ("outp", "outn"):
            return "pcs"
        return "pcmfb"
    return d.kind


def unit_nf(nf: int, cap: int) -> int:
    return max(k for k in range(1, min(nf, cap) + 1) if nf % k == 0)


def units_of(d, nf_u: int) -> list[Unit]:
    nf = int(d.nf)
    wf = round(float(d.W) / nf, 4)
    nets = dict(up=d.pins["D"], down=d.pins["S"], gate=d.pins["G"], body=d.pins["B"])
    n = nf // nf_u
    return [Unit(d.name if n == 1 else f"{d.name}_u{k}", d.name, d.kind, wf, float(d.L), nf_u,
                 dict(nets)) for k in range(n)]


def dummy_of(u: Unit, tag: str) -> Unit:
    b = u.nets["body"]
    return Unit(f"DUM{tag}", "", u.kind, u.wf, u.L, 1, dict(up=b, down=b, gate=b, body=b), True)


def spread(roles: list[tuple[str, int]]) -> list[str]:
    items = []
    for i, (r, m) in enumerate(roles):
        items += [((k + 0.5) / m, i, r) for k in range(m)]
    return [r for _, _, r in sorted(items)]


def pairs_singles(devs):
    pairs, singles, seen = [], [], set()
    for d in devs:
        if d.name in seen:
            continue
        p = partner(d, devs)
        if p is None:
            singles.append(d)
            seen.add(d.name)
        else:
            a, b = (d, p) if side_of(d) <= 0 else (p, d)
            pairs.append((a, b))
            seen |= {d.name, p.name}
    return pairs, singles


def arrange_cc(devs) -> list[Unit]:
    """Common centroid: each pair A/B (left/right device) as A B B A (two units per device of
    nf/2 fingers each; a device with odd nf stays whole, side by side)."""
    pairs, singles = pairs_singles(devs)
    out = []
    for a, b in pairs:
        if int(a.nf) % 2 == 0:
            ua, ub = units_of(a, int(a.nf) // 2), units_of(b, int(b.nf) // 2)
            out += [ua[0], ub[0], ub[1], ua[1]]
        else:
            out += units_of(a, int(a.nf)) + units_of(b, int(b.nf))
    mid = [u for d in singles for u in units_of(d, int(d.nf))]
    h = len(out) // 2
    return out[:h] + mid + out[h:]


def arrange_id(devs, cap: int) -> list[Unit]:
    """Interdigitated, mirror-symmetric: the unit of pair r at position p of the left half comes
    from side p%2 of the pair, its mirror position from the other side. Singles in the middle
    (a single's units alternate around the centre)."""
    pairs, singles = pairs_singles(devs)
    pool, roles = {}, []
    for a, b in pairs:
        k = unit_nf(int(a.nf), cap)
        pool[a.name], pool[b.name] = units_of(a, k), units_of(b, k)
        roles.append((a.name, len(pool[a.name])))
    sides = {a.name: (a.name, b.name) for a, b in pairs}
    left, right = [], []
    for k, r in enumerate(spread(roles)):
        a, b = sides[r]
        first, second = (a, b) if k % 2 == 0 else (b, a)
        left.append(pool[first].pop(0))
        right.append(pool[second].pop(0))
    mid, n = [], 0
    for d in sorted(singles, key=lambda d: (int(d.nf), d.name)):   # smallest in the very middle
        for u in units_of(d, unit_nf(int(d.nf), cap)):           # then alternating sides
            mid = mid + [u] if n % 2 == 0 else [u] + mid
            n += 1
    return left + mid + right[::-1]


def arrange_sided(devs, cap: int) -> list[Unit]:
    """Mirror-symmetric, each pair's left device entirely on the left half; singles between."""
    pairs, singles = pairs_singles(devs)
    left, right = [], []
    for a, b in pairs:
        k = unit_nf(int(a.nf), cap)
        left += units_of(a, k)
        right = units_of(b, k) + right
    mid = [u for d in singles for u in units_of(d, unit_nf(int(d.nf), cap))]
    return left + mid + right


def width_of(us, widths) -> float:
    return sum(widths[u.key] for u in us) + DIFF_GAP * max(0, len(us) - 1)


def split_outer(seq, widths, max_w) -> list[list[Unit]]:
    """Split a symmetric sequence into rows (outer part first) no wider than max_w."""
    rows = []
    while width_of(seq, widths) > max_w and len(seq) > 2:
        n = len(seq)
        a = 1
        while a < n // 2 and width_of(seq[:a + 1] + seq[n - a - 1:], widths) <= max_w:
            a += 1
        rows.append(seq[:a] + seq[n - a:])
        seq = seq[a:n - a]
    rows.append(seq)
    return rows


def plan(devs, widths=None) -> list[list[tuple[str, list[Unit]]]]:
    """Rows (bottom first), each a list of (group, units) segments left to right, dummies
    included: [(group, [D, units..., D]) ...]."""
    fets = [d for d in devs if d.kind in ("nfet", "pfet")]
    by = {}
    for d in fets:
        by.setdefault(group_of(d), []).append(d)
    seqs = {}
    for g, ds in by.items():
        if g == "inpair":
            seqs[g] = arrange_cc(ds)
        elif g in SIDED:
            seqs[g] = arrange_sided(ds, MAX_UF.get(g, 2))
        else:
            seqs[g] = arrange_id(ds, MAX_UF.get(g, 2))
    if widths is None:
        widths = {}
    est = lambda u: widths.get(u.key, u.nf * (u.L + 0.29) + 0.6)
    wd = {u.key: est(u) for s in seqs.values() for u in s}
    if "bias" in seqs:
        for k, s in enumerate(split_outer(seqs.pop("bias"), wd, MAX_ROW_W)):
            seqs[f"bias:{k}"] = s
    rows, used = [], set()
    for spec in FLOOR:
        gs = [g for g in spec if g in seqs]
        used |= set(gs)
        if gs:
            rows.append(nest([(g, seqs[g]) for g in gs]))
    rest = [g for g in seqs if g not in used]
    for g in rest:  # any group the floorplan does not name gets a row of its own
        rows.append(nest([(g, seqs[g])]))
    return rows


def nest(groups) -> list[tuple[str, list[Unit]]]:
    """Outer group halves around the inner ones; every group with a dummy at each end."""
    def dum(g, us):
        return [dummy_of(us[0], f"_{g}_L")] + us + [dummy_of(us[-1], f"_{g}_R")]

    (g, us), rest = groups[0], groups[1:]
    if not rest:
        return [(g, dum(g, us))]
    inner = nest(rest)
    n = len(us)
    h = n // 2
    left, mid, right = us[:h], us[h:n - h], us[n - h:]
    if len(mid) == 1 and mid[0].nf % 2 == 0:
        # a single middle unit is halved, one half each side of the inner groups
        u = mid[0]
        hu = [Unit(f"{u.name}_h{k}", u.dev, u.kind, u.wf, u.L, u.nf // 2, dict(u.nets))
              for k in range(2)]
        left, right, mid = left + [hu[0]], [hu[1]] + right, []
    out = []
    if left:
        out.append((g, dum(g + "a", left)))
    if mid:
        inner = [(g, dum(g + "m", mid))] + inner
    out += inner
    if right:
        out.append((g, dum(g + "b", right)))
    return out


def gen_specs(rows) -> dict:
    specs = {}
    for row in rows:
        for _, us in row:
            for u in us + [dummy_of(v, "x") for v in us]:
                specs[u.key] = ("sky130::sky130_fd_pr__%s_01v8" % u.kind,
                                dict(w=f"{u.wf:g}", l=f"{u.L:g}", nf=u.nf, guard=0, full_metal=1,
                                     botc=0))
    return specs


# ------------------------------------------------------------------------------ geometry
@dataclass
class Fet:
    """Geometry of a generated fet cell (guard ring off, gate contacts on top only)."""
    cell: db.Cell
    diff: db.DBox
    bbox: db.DBox
    stripes: list = field(default_factory=list)   # m1 S/D stripes, left to right
    pads: list = field(default_factory=list)      # m1 gate pads above the diffusion

    @classmethod
    def of(cls, ly, cell):
        diff = cell.dbbox_per_layer(ly.layer(*L["diff"]))
        f = cls(cell, diff, cell.dbbox())
        for s in cell.shapes(ly.layer(*L["m1"])).each():
            b = s.dbbox()
            (f.pads if b.bottom >= diff.top - 1e-6 else f.stripes).append(b)
        f.stripes.sort(key=lambda b: b.left)
        f.pads.sort(key=lambda b: b.left)
        return f


@dataclass
class Band:
    """A band of met3 tracks: net -> contact x list; y per net after `fix`."""
    contacts: dict = field(default_factory=dict)
    y: dict = field(default_factory=dict)
    drops: list = field(default_factory=list)     # (net, x): m2 riser ends -> via2 here

    def drop(self, net, x):
        self.drops.append((net, x))
        self.contacts[net].append(x)

    def add(self, net, x):
        self.contacts.setdefault(net, []).append(x)

    def order(self) -> list[str]:
        """Left-half nets, then the neutral ones, then the right-half nets in mirror order: a
        differential net and its mirror are never neighbours (their coupling would count
        twice for the differential signal)."""
        nets = sorted(self.contacts)
        left = [n for n in nets if n in LEFT]
        right = [mirror_net(n) for n in reversed(left) if mirror_net(n) in self.contacts]
        rest = [n for n in nets if n in MIRROR and n not in left and n not in right]
        return left + [n for n in nets if n not in MIRROR] + right + rest

    def height(self) -> float:
        return len(self.contacts) * TRACK_P


def build(out: Path | None = None, devs=None, name: str = CELL) -> Path:
    """Generate, place and wire the op-amp; write GDS + JSON meta (units, origins, rings, bbox)."""
    from ibtessa.cells.opamp import devices as odev
    devs = list(devs if devs is not None else odev.DEVICES)
    out = Path(out or LAYOUT_BUILD / f"{name}.gds")
    pins = [p for p, _ in odev.PINS]

    res = [d for d in devs if d.kind == "res"]
    caps = [d for d in devs if d.kind == "cap"]
    specs = {}
    for d in res:
        specs[f"res_{d.L:g}".replace(".", "p")] = ("sky130::sky130_fd_pr__res_high_po_0p35",
                                                   dict(w="0.35", l=f"{d.L:g}", guard=0))
    for d in caps:
        specs[f"cap_{d.W:g}_{d.L:g}".replace(".", "p")] = ("sky130::sky130_fd_pr__cap_mim_m3_1",
                                                           dict(w=f"{d.W:g}", l=f"{d.L:g}"))
    # the plan depends on the cell widths: plan, generate, re-plan until every cell exists
    widths = None
    for _ in range(4):
        rows = plan(devs, widths)
        specs.update(gen_specs(rows))
        gds = gencells(specs)
        fets = {}
        for k, p in gds.items():
            if k[:2] in ("n_", "p_"):
                src = db.Layout()
                src.read(str(p))
                c = src.cell(next(iter(src.top_cell().each_child_cell())))
                fets[k] = c.dbbox_per_layer(src.layer(*L["diff"])).width()
        if widths == fets:
            break
        widths = fets
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    cv = GridCanvas(ly, top)
    cells = {k: import_cell(ly, p) for k, p in gds.items()}
    fets = {k: Fet.of(ly, c) for k, c in cells.items() if k[:2] in ("n_", "p_")}
    for row in rows:
        for _, us in row:
            for u in us:
                if u.key not in fets:
                    raise RuntimeError(f"no generated cell for {u.key}")

    meta_rows, bands, placed = [], [], []   # placed: (unit, x0, y0, fet)
    rings = []      # (kind, inner DBox, net)
    nwells = []
    y = 0.0
    for ri, row in enumerate(rows):
        kind = row[0][1][0].kind
        body = row[0][1][0].nets["body"]
        # x positions: diffusions DIFF_GAP apart; a guarded segment gets ring room both sides
        flat = []  # (unit, group, guarded); one dummy between two unguarded segments: the
        prev_guard = None  # one of the segment nearer the row centre (keeps the row symmetric)
        nseg = len(row)
        for si, (g, us) in enumerate(row):
            guard = g in GUARDED
            for k, u in enumerate(us):
                if (k == 0 and flat and not guard and prev_guard is False and u.dummy
                        and flat[-1][0].dummy):
                    if si <= (nseg - 1) / 2:
                        flat.pop()
                    else:
                        continue
                flat.append((u, g, guard))
            prev_guard = guard
        seq = []   # (unit, x of diff left, group, guarded)
        x = 0.0
        for u, g, guard in flat:
            f = fets[u.key]
            if seq:
                pu, _, pg, pguard = seq[-1]
                pf = fets[pu.key]
                gap = DIFF_GAP
                if pg != g and (guard or pguard):   # bbox margin, ring, bbox margin
                    gap = ((pf.bbox.right - pf.diff.right) + RING_CLR + RING_W + RING_CLR
                           + (f.diff.left - f.bbox.left))
                x += gap
            seq.append((u, x, g, guard))
            x += f.diff.width()
        wrow = x
        x_shift = g5(-wrow / 2)
        # vertical: bottom band, ring, devices (diff bottoms aligned), ring, top band
        below = max(fets[u.key].diff.bottom - fets[u.key].bbox.bottom for u, *_ in seq)
        above = max(fets[u.key].bbox.top - fets[u.key].diff.bottom for u, *_ in seq)
        bot, topb = Band(), Band()
        # bottom band: source nets other than the body (body-net sources go onto the ring's m1
        # rail); top band: drains and gates
        bnets = sorted({u.nets["down"] for u, *_ in seq if not u.dummy} - {body})
        nb = len(bnets)
        if kind == "pfet" and ri > 0 and rows[ri - 1][0][1][0].kind == "nfet":
            y += NW_SP
        y_ring_bot = y + (nb * TRACK_P + BAND_GAP if nb else 0) + (NW_ENC if kind == "pfet" else 0)
        y_diff = y_ring_bot + RING_W + RING_CLR + below
        y_ring_top = y_diff + above + RING_CLR
        y_band_top = y_ring_top + RING_W + BAND_GAP
        for i, n in enumerate(bnets):
            bot.y[n] = y + TRACK_W / 2 + i * TRACK_P
            bot.contacts[n] = []
        tnets = {u.nets["up"] for u, *_ in seq if not u.dummy} | {u.nets["gate"] for u, *_ in seq
                                                                    if not u.dummy}
        tb_tmp = Band({n: [] for n in tnets})
        for i, n in enumerate(tb_tmp.order()):
            topb.y[n] = y_band_top + TRACK_W / 2 + i * TRACK_P
            topb.contacts[n] = []
        # rings
        xs_l = min(xd - (fets[u.key].diff.left - fets[u.key].bbox.left) for u, xd, *_ in seq)
        xs_r = max(xd + fets[u.key].diff.width() + (fets[u.key].bbox.right - fets[u.key].diff.right)
                   for u, xd, *_ in seq)
        outer_in = snap(db.DBox(xs_l - RING_CLR + x_shift, y_ring_bot + RING_W,
                                xs_r + RING_CLR + x_shift, y_ring_top))
        if seq[0][3] or seq[-1][3]:
            outer_in = outer_in.enlarged(RING_W + RING_CLR, 0)
        rings.append((kind, outer_in, body, ri, "row"))
        # guarded segment rings
        for g in {s[2] for s in seq if s[3]}:
            gus = [(u, xd) for u, xd, gg, _ in seq if gg == g]
            l = min(xd - (fets[u.key].diff.left - fets[u.key].bbox.left) for u, xd in gus)
            r = max(xd + fets[u.key].diff.width() + (fets[u.key].bbox.right - fets[u.key].diff.right)
                    for u, xd in gus)
            # the guard ring of a segment: two tap bars across the row ring, which closes it
            rings.append((kind, snap(db.DBox(l - RING_CLR + x_shift, outer_in.bottom,
                                             r + RING_CLR + x_shift, outer_in.top)),
                          body, ri, g))
        if kind == "pfet":
            nwells.append(outer_in.enlarged(RING_W + NW_ENC, RING_W + NW_ENC))
        # one implant box over each run of units between rings (no slivers between units)
        runs, cur = [], []
        for i, (u, xd, g, guard) in enumerate(seq):
            if cur and g != seq[i - 1][2] and (guard or seq[i - 1][3]):
                runs.append(cur)
                cur = []
            cur.append((u, xd))
        runs.append(cur)
        for run in runs:
            hull = db.DBox()
            for u, xd in run:
                f = fets[u.key]
                hull += f.bbox.moved(db.DVector(g5(xd + x_shift - f.diff.left),
                                                g5(y_diff - f.diff.bottom)))
            cv.box("nsdm" if kind == "nfet" else "psdm", hull.left, hull.bottom, hull.right, hull.top)
        # place and wire the units
        origins = {}
        for u, xd, g, guard in seq:
            f = fets[u.key]
            x0 = g5(xd + x_shift - f.diff.left)
            y0 = g5(y_diff - f.diff.bottom)
            top.insert(db.DCellInstArray(f.cell.cell_index(), db.DTrans(db.DVector(x0, y0))))
            origins[u.name] = [x0, y0]
            placed.append((u, x0, y0, f, ri, g, wire_unit(cv, u, f, x0, y0, bot, topb, outer_in)))
        bands += [bot, topb]
        meta_rows.append(dict(row=ri, kind=kind, groups=[g for g, _ in row],
                              units=[u.name for u, *_ in seq], origins=origins))
        y = y_band_top + len(topb.y) * TRACK_P + ROW_GAP
        if kind == "pfet" and ri + 1 < len(rows) and rows[ri + 1][0][1][0].kind == "nfet":
            y = max(y, outer_in.top + RING_W + NW_ENC + NW_SP)

    # ---- rings (tap + implant + li + licons) and n-wells
    for kind, inner, net, ri, what in rings:
        if what != "row":
            draw_bars(cv, kind, inner)
            continue
        draw_ring(cv, ly, top, kind, inner)
    for nw in nwells:
        cv.box("nwell", nw.left, nw.bottom, nw.right, nw.top)

    # ---- resistors and MiMs above the last band
    y_cap = y - ROW_GAP + CAP_GAP
    last = bands[-1]
    cap_meta = {}
    trunk_up = {}     # net -> (x, y_top): trunks that continue up into a MiM top plate
    res_x = []        # |x| of the resistor drops (no trunk may sit there)
    if caps:
        ccs = sorted(caps, key=side_of)
        for d in ccs:
            c = cells[f"cap_{d.W:g}_{d.L:g}".replace(".", "p")]
            plate = c.dbbox_per_layer(ly.layer(*L["m3"]))
            topm4 = max((s.dbbox() for s in c.shapes(ly.layer(*L["m4"])).each()),
                        key=lambda b: b.area())
            sgn = side_of(d)
            y0 = g5(y_cap - plate.bottom)
            if sgn < 0:
                x0 = g5(-CAP_SEP / 2 - plate.right)
                tr = db.DTrans(db.DVector(x0, y0))
            else:
                x0 = g5(CAP_SEP / 2 - (-plate.right))
                tr = db.DTrans(db.DTrans.M90, db.DVector(x0, y0))
            top.insert(db.DCellInstArray(c.cell_index(), tr))
            pl = plate.transformed(tr)
            tp = topm4.transformed(tr)
            cap_meta[d.name] = dict(plate=[pl.left, pl.bottom, pl.right, pl.top], side=sgn)
            # top plate (c0) <- its net's trunk, from below, at the middle of the plate
            xt = g5((tp.left + tp.right) / 2 + sgn * 2.0)
            trunk_up[d.pins["c0"]] = (xt, tp.bottom + 1.0)
            cap_meta[d.name]["bottom_net"] = d.pins["c1"]
            # resistor on the bottom-plate net, outside the plate
            r = next((e for e in res if d.pins["c1"] in (e.pins["P"], e.pins["M"])), None)
            if r is None:
                continue
            rc = cells[f"res_{r.L:g}".replace(".", "p")]
            rb = rc.dbbox()
            m1s = sorted((s.dbbox() for s in rc.shapes(ly.layer(*L["m1"])).each()),
                         key=lambda b: b.bottom)
            ry0 = g5(pl.center().y - (rb.top + rb.bottom) / 2)
            if sgn < 0:
                rx0 = g5(pl.left - RES_GAP - rb.right)
            else:
                rx0 = g5(pl.right + RES_GAP - rb.left)
            top.insert(db.DCellInstArray(rc.cell_index(), db.DTrans(db.DVector(rx0, ry0))))
            lo, hi = m1s[0].moved(db.DVector(rx0, ry0)), m1s[-1].moved(db.DVector(rx0, ry0))
            other = r.pins["P"] if r.pins["M"] == d.pins["c1"] else r.pins["M"]
            # top end -> bottom plate (m3 stub into the plate edge)
            xr = g5(hi.center().x)
            yh = g5(hi.center().y)
            cv.box("m1", xr - 0.16, hi.bottom, xr + 0.16, hi.top)
            cv.cbox("via1", xr, yh, VIA1, VIA1)
            cv.cbox("m2", xr, yh, 0.32, 0.37)
            cv.cbox("via2", xr, yh, VIA2, VIA2)
            cv.cbox("m3", xr, yh, 0.4, 0.4)
            if sgn < 0:
                cv.box("m3", xr, yh - 0.2, pl.left + 0.5, yh + 0.2)
            else:
                cv.box("m3", pl.right - 0.5, yh - 0.2, xr, yh + 0.2)
            top.shapes(ly.layer(*LBL)).insert(db.DText(d.pins["c1"], db.DTrans(db.DVector(xr, yh))))
            # bottom end -> the first-stage net's track in the last band: via stack up to met4
            # and a met4 drop outside the trunk range (the rows' m2 risers are below it)
            yl = g5(lo.center().y)
            cv.box("m1", xr - 0.16, lo.bottom, xr + 0.16, lo.top)
            for yy in (yl - 0.5, yl, yl + 0.5):
                cv.cbox("via1", xr, yy, VIA1, VIA1)
            cv.box("m2", xr - 0.16, yl - 0.7, xr + 0.16, yl + 0.7)
            cv.cbox("via2", xr, yl, VIA2, VIA2)
            cv.cbox("m3", xr, yl, 0.5, 0.5)
            cv.cbox("via3", xr, yl, VIA3, VIA3)
            if other not in last.y:
                raise RuntimeError(f"{r.name}: net {other} has no track in the top band")
            yo = last.y[other]
            cv.box("m4", xr - TRUNK_W / 2, yo - 0.3, xr + TRUNK_W / 2, yl + 0.3)
            cv.cbox("via3", xr, yo, VIA3, VIA3)
            last.contacts[other].append(xr)
            cap_meta[d.name]["res"] = r.name
            cap_meta[d.name]["res_x"] = xr
            res_x.append(abs(xr))

    # ---- trunks
    nb_of = {}
    for bi, b in enumerate(bands):
        for n in b.y:
            nb_of.setdefault(n, set()).add(bi)
    supplies = [n for n in ("vss", "vdd") if n in pins]
    tnets = supplies + [n for n in pins if n not in supplies]
    tnets += sorted(n for n, s in nb_of.items() if len(s) > 1 and n not in pins)
    tnets += [n for n in trunk_up if n not in tnets]
    half = max(max(abs(r[1].left), abs(r[1].right)) for r in rings)
    if res_x:
        half = min(half, min(res_x) - 1.0)
    slots = assign_trunks(tnets, bands, half - TRUNK_P, trunk_up, first=supplies)
    # supply trunks (on the axis / a symmetric pair): each row ring ties to its rail at both
    # ends (via stack on the ring side at mid-height, met3 strap across the row to the trunk)
    xsup = {n: slots[n] for n in supplies}
    for kind, inner, net, ri, what in rings:
        if what != "row" or net not in xsup:
            continue
        yt = g5(inner.center().y)
        xl, xr = inner.left - RING_W / 2, inner.right + RING_W / 2
        for xx in (xl, xr):
            cv.mcon(xx, yt)
            cv.cbox("m1", xx, yt, 0.32, 0.32)
            cv.cbox("via1", xx, yt, VIA1, VIA1)
            cv.cbox("m2", xx, yt, 0.32, 0.37)
            cv.cbox("via2", xx, yt, VIA2, VIA2)
        cv.box("m3", xl - 0.2, yt - 0.2, xr + 0.2, yt + 0.2)
        for xt in xsup[net]:
            cv.cbox("via3", xt, yt, VIA3, VIA3)
    sup_y = {n: [g5(r[1].center().y) for r in rings if r[2] == n and r[4] == "row"] for n in xsup}
    y_bot = -0.4
    for n, xl in slots.items():
        ys = []
        for b in bands:
            if n in b.y:
                for x in xl:
                    cv.cbox("via3", x, b.y[n], VIA3, VIA3)
                    b.contacts[n].append(x)
                ys.append(b.y[n])
        ys += sup_y.get(n, [])
        lo = y_bot if n in pins else min(ys) - 0.3
        hi = max(ys) + 0.3 if ys else lo + 1
        if n in trunk_up:
            hi = trunk_up[n][1]
        w = SUP_W if n in xsup else TRUNK_W
        for x in xl:
            cv.box("m4", x - w / 2, lo, x + w / 2, hi)
        if n in pins:
            for x in xl[:1]:
                cv.label("m4pin", n, x, lo + 0.4, w, 0.8)
    for b in bands:
        draw_drops(cv, b)
    # ---- tracks
    labelled = set()
    for b in bands:
        for n, yy in b.y.items():
            xl = b.contacts[n]
            if not xl:
                continue
            x1, x2 = min(xl) - 0.3, max(xl) + 0.3
            cv.box("m3", x1, yy - TRACK_W / 2, x2, yy + TRACK_W / 2)
            if n not in pins and n not in labelled:
                top.shapes(ly.layer(*LBL)).insert(db.DText(n, db.DTrans(db.DVector(g5(x1 + 0.2), yy))))
                labelled.add(n)

    path = write_gds(ly, out)
    bb = top.dbbox()
    meta = dict(cell=name, bbox=[bb.left, bb.bottom, bb.right, bb.top],
                rows=meta_rows, trunks=slots, caps=cap_meta,
                rings=[dict(kind=k, inner=[b.left, b.bottom, b.right, b.top], net=n, row=ri,
                            what=w) for k, b, n, ri, w in rings],
                units={u.name: dict(dev=u.dev, x0=x0, y0=y0, nf=u.nf, wf=u.wf, L=u.L,
                                    center=[x0 + f.diff.center().x, y0 + f.diff.center().y],
                                    row=ri, group=g, dummy=u.dummy, nets=u.nets, wires=w)
                       for u, x0, y0, f, ri, g, w in placed})
    path.with_suffix(".json").write_text(json.dumps(meta, indent=1))
    return path


def snap(b: db.DBox) -> db.DBox:
    return db.DBox(g5(b.left), g5(b.bottom), g5(b.right), g5(b.top))


def riser(cv, x, y_from, y_track, width=RISER_W, stack_from="m2"):
    """m2 riser from y_from to a via2 on the track at y_track (stack_from='m1': a via1 first)."""
    if stack_from == "m1":
        cv.cbox("via1", x, y_from, VIA1, VIA1)
        cv.cbox("m2", x, y_from, 0.28, 0.32)
    lo, hi = sorted((y_from, y_track))
    cv.box("m2", g5(x) - width / 2, lo, g5(x) + width / 2, hi)
    # the via2 and its m2 pad are drawn by draw_drops (merging close drops of one net)


def draw_drops(cv, b: Band):
    """via2 + m2 pad at each riser end on its track; drops of one net closer than 0.6 um (a
    diode's gate strap next to its drain riser) share one m2 pad and keep vias >= 0.45 apart."""
    by = {}
    for n, x in b.drops:
        by.setdefault(n, []).append(g5(x))
    for n, xs in by.items():
        xs = sorted(set(xs))
        y = b.y[n]
        clusters = [[xs[0]]]
        for x in xs[1:]:
            if x - clusters[-1][-1] < 0.6:
                clusters[-1].append(x)
            else:
                clusters.append([x])
        for c in clusters:
            cv.box("m2", c[0] - 0.14, y - 0.185, c[-1] + 0.14, y + 0.185)
            last = None
            for x in c:
                if last is None or x - last >= 0.45:
                    cv.cbox("via2", x, y, VIA2, VIA2)
                    last = x


def wire_unit(cv, u: Unit, f: Fet, x0, y0, bot: Band, topb: Band, ring_in: db.DBox):
    """Stripes: odd (drain) up, even (source) down by m2 risers; gate bar + m1 strap up.
    Dummies: stripes down onto the ring (m1 + mcon), gate strap up onto the ring."""
    X = lambda v: v + x0
    Y = lambda v: v + y0
    wires = {}      # m2 risers per terminal: [x, y_from, y_track] (for faults and checks)
    ytop_ring = ring_in.top + RING_W / 2
    ybot_ring = ring_in.bottom - RING_W / 2
    for k, s in enumerate(f.stripes):
        cx = g5(X((s.left + s.right) / 2))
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
        band = topb if up else bot
        riser(cv, cx, max(ys) if up else min(ys), band.y[net])
        band.drop(net, cx)
        wires.setdefault("up" if up else "down", []).append([cx, max(ys) if up else min(ys),
                                                               band.y[net]])
    # gate: bar over the pads, strap up from the first pad
    p0, p1 = f.pads[0], f.pads[-1]
    cv.box("m1", X(p0.left), Y(p0.bottom), X(p1.right), Y(p0.top))
    gx = g5(X((p0.left + p0.right) / 2))
    if u.dummy:
        cv.box("m1", gx - 0.13, Y(p0.bottom), gx + 0.13, ytop_ring + 0.145)
        cv.cbox("mcon", gx, ytop_ring, MCON, MCON)
        return wires
    net = u.nets["gate"]
    yt = topb.y[net]
    cv.box("m1", gx - 0.13, Y(p0.bottom), gx + 0.13, yt + 0.16)
    cv.cbox("via1", gx, yt, VIA1, VIA1)
    topb.drop(net, gx)
    wires["gate"] = [[gx, Y(p0.bottom), yt]]
    return wires


def draw_ring(cv, ly, top, kind, inner: db.DBox):
    outer = inner.enlarged(RING_W, RING_W)
    imp = "psdm" if kind == "nfet" else "nsdm"

    def ring(layer, i, o):
        r = db.Region(o.to_itype(ly.dbu)) - db.Region(i.to_itype(ly.dbu))
        top.shapes(cv.layer(layer)).insert(r)

    ring("tap", inner, outer)
    ring(imp, inner.enlarged(-0.125, -0.125), outer.enlarged(0.125, 0.125))
    ring("li", inner, outer)
    # m1 rail on the bottom side and up both sides (body-net sources and dummies land on it;
    # the supply ties sit on the sides), mcons along it
    cv.box("m1", outer.left, outer.bottom, outer.right, inner.bottom)
    cv.box("m1", outer.left, outer.bottom, inner.left, inner.top)
    cv.box("m1", inner.right, outer.bottom, outer.right, inner.top)
    xx = outer.left + 0.3
    while xx < outer.right - 0.3:
        cv.cbox("mcon", xx, outer.bottom + RING_W / 2, MCON, MCON)
        xx += 0.5
    yc = inner.center().y
    for xm in (inner.left - RING_W / 2, inner.right + RING_W / 2):
        yy = outer.bottom + 0.8
        while yy < inner.top - 0.3:
            if abs(yy - yc) > 0.4:
                cv.cbox("mcon", xm, yy, MCON, MCON)
            yy += 0.5
    ml, mr = inner.left - RING_W / 2, inner.right + RING_W / 2
    mb, mt = inner.bottom - RING_W / 2, inner.top + RING_W / 2
    yy = outer.bottom + 0.6
    while yy < outer.top - 0.6:
        cv.cbox("licon", ml, yy, 0.17, 0.17)
        cv.cbox("licon", mr, yy, 0.17, 0.17)
        yy += 0.5
    xx = outer.left + 0.6
    while xx < outer.right - 0.6:
        cv.cbox("licon", xx, mb, 0.17, 0.17)
        cv.cbox("licon", xx, mt, 0.17, 0.17)
        xx += 0.5


def draw_bars(cv, kind, inner: db.DBox):
    """The two vertical sides of a segment guard ring, from the row ring's bottom side to its
    top side (tap, implant, li; licons between the row ring's sides)."""
    imp = "psdm" if kind == "nfet" else "nsdm"
    for xl in (inner.left - RING_W, inner.right):
        cv.box("tap", xl, inner.bottom - RING_W, xl + RING_W, inner.top + RING_W)
        cv.box(imp, xl - 0.125, inner.bottom - RING_W - 0.125, xl + RING_W + 0.125,
               inner.top + RING_W + 0.125)
        cv.box("li", xl, inner.bottom - RING_W, xl + RING_W, inner.top + RING_W)
        yy = inner.bottom + 0.35
        while yy < inner.top - 0.35:
            cv.cbox("licon", xl + RING_W / 2, yy, 0.17, 0.17)
            yy += 0.5


def assign_trunks(nets, bands, half, trunk_up, first=()) -> dict:
    """x positions of the met4 trunks: a differential net and its mirror on (x, -x); any other
    net on the axis or on a symmetric pair (x, -x). Greedy by cost = track length added."""
    def cost(n, x):
        c = 0.0
        for b in bands:
            if n in b.y and b.contacts[n]:
                lo, hi = min(b.contacts[n]), max(b.contacts[n])
                c += max(0, lo - x) + max(0, x - hi)
        return c

    kmax = int(half / TRUNK_P)
    free = {k for k in range(-kmax, kmax + 1)}
    X = lambda k: g5(k * TRUNK_P)
    slots, done = {}, set()
    order = sorted(nets, key=lambda n: (n not in first, n not in trunk_up, n not in MIRROR, n))
    for n in order:
        if n in done:
            continue
        if n in MIRROR:
            m = mirror_net(n)
            a = n if n in LEFT else m
            best = None
            for k in sorted(free):
                if k >= 0 or -k not in free:
                    continue
                if a in trunk_up and abs(X(k) - trunk_up[a][0]) > 6.0:
                    continue
                c = cost(a, X(k)) + cost(mirror_net(a), X(-k)) + 0.01 * abs(k)
                if best is None or c < best[0]:
                    best = (c, k)
            k = best[1]
            free -= {k, -k}
            slots[a], slots[mirror_net(a)] = [X(k)], [X(-k)]
            done |= {a, mirror_net(a)}
        else:
            best = None
            for k in sorted(free):
                if k < 0 or -k not in free:
                    continue
                xl = [X(k)] if k == 0 else [X(-k), X(k)]
                c = sum(cost(n, x) for x in xl) / len(xl) + 0.01 * abs(k)
                if best is None or c < best[0]:
                    best = (c, k)
            k = best[1]
            free -= {k, -k}
            slots[n] = [X(k)] if k == 0 else [X(-k), X(k)]
            done.add(n)
    return slots


def build_cell(cell: str = CELL) -> tuple[Path, str]:
    if cell != CELL:
        raise SystemExit(f"unknown op-amp cell {cell}")
    return build(), cell


def snapshot(gds: Path, png: Path, w: int = 900, h: int = 1050) -> Path:
    """PNG of the layout (klayout.lay): wells, diffusion, poly, li, met1..met4, MiM."""
    import klayout.lay as lay
    colors = {(64, 20): 0x88cc88, (65, 20): 0x00aa00, (65, 44): 0x556b2f, (66, 20): 0xff0000,
              (67, 20): 0x9999ff, (68, 20): 0x0000ff, (69, 20): 0xff00ff, (70, 20): 0x00cccc,
              (71, 20): 0xcc8800, (89, 44): 0x884400, (86, 20): 0xaa00aa}
    v = lay.LayoutView()
    v.load_layout(str(gds), True)
    v.max_hier()
    it = v.begin_layers()
    while not it.at_end():
        lp = it.current()
        c = colors.get((lp.source_layer, lp.source_datatype))
        lp.visible = c is not None
        if c is not None:
            lp.fill_color = lp.frame_color = c
            lp.dither_pattern = 5
        v.set_layer_properties(it, lp)
        it.next()
    v.zoom_fit()
    v.save_image(str(png), w, h)
    return Path(png)


if __name__ == "__main__":
    import sys
    from ibtessa.cells.opamp.devices import DEVICES
    for r in plan(DEVICES):
        print(" | ".join(g + ": " + " ".join(u.name for u in us) for g, us in r))
    p = build()
    print(p, json.loads(p.with_suffix(".json").read_text())["bbox"])
    if "--png" in sys.argv:   # python3 -m ibtessa.cells.opamp.layout --png
        from ibtessa import ROOT
        print(snapshot(p, ROOT / "reports" / "img" / "opamp_layout.png"))
