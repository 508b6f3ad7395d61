"""Layout of the programmable MiM capacitor array `cap_array` (4 bits) / `cap_array_3b` /
`cap_array_5b`, matching xschem/cap_array*.sch (ibtessa/cells/cap_array): 2^n identical
cap_mim_m3_1 units for bit n between pin a (top plate, c0) and node x_n (bottom plate, c1), one
binary-weighted bit switch (transmission_gate_n<Wn>p<Wp>, 2^n times the bit-0 gate) per bit from
x_n to pin b, gate = pin b_n. The MiM array sits OVER its own switches: the footprint is the MiM
area plus a pin margin.

MiM units (4 rows, packed at the kit's minimum spacings): the columns come in GROUPS of two, the
left column as generated (bottom-plate contact strip on its right), the right column mirrored
(strip on its left), so that both strips face one lane gap between them. A group holds 8 cells:
  - one bit with 8 units (bit 3; bit 4 of the 5-bit array takes two groups), or
  - the low bits 2, 1, 0 (4 + 2 + 1 units, one cell left empty): left column 2 1 0 2, right
    column 2 - 1 2 (rows bottom to top), point-symmetric about the group centre, so bits 2 and 1
    have their centroid at the group centre (bit 0 and the empty cell share the central pair).
No dummy units: the MiM mismatch is 0.08 % per unit pair (recipes s2) and the post-layout
systematic error comes from wiring, not from the array edge (signoff flow, DNL rows).
Spacings: m3 plates 1.2 um apart between groups (capm.2b; capm.11 1.34 um capm to other m3),
1.6 um between the rows that carry an `a` line, 1.2 um otherwise.

Wiring: each unit's m4 bottom-plate strip goes by a short m4 stub to an m3 lane of its bit in its
group's gap (0.4 um from both plates: the strips' m3 is 1.66 um from capm). Each active unit's
m4 top plate jogs to an m4 `a` line in the row gap below rows 1/3 or above rows 0/2 (every
active unit borders exactly one line); the lines join an m4 spine on the right (pin a, met4).

Switches: rows of bit switches under the MiM array (sized gates: metal 1 tracks, metal 2 risers,
no metal 3, so the MiM bottom plates lie over them; via2 only in the lane gaps and outside the
MiM). Row 0 is mirrored (its `a` track at the bottom, 1.45 um below the MiM), row 1 upright on
top of it sharing the b track, row 2 (3 and 5 bits) mirrored above row 1. A bit lane drops
(via2 + via1) onto its gate's outermost `a` track at the lane's x; in row 0 a lane may also jog
left in m3 below the MiM. Pins: a (met4, top right), b (met3, right edge for two switch rows,
left edge otherwise), vdd, vss and the left gates' b<n> (met3, left edge), the right gates' b<n>
(met3, right edge); texts on the pin layers (70/16, 71/16).

Run: python3 -m ibtessa.cells.cap_array.layout [nbits] [--png]  -> build/layout/<cell>.gds
     (--png: reports/img/<cell>_layout.png)
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import klayout.db as db

from ibtessa.layout import LAYOUT_BUILD, Canvas, L, gencells, import_cell, write_gds

GAP_GROUP = 1.2        # m3 plate to plate between groups (capm.2b 1.2, capm.11 1.34 from capm)
GY_A, GY = 1.6, 1.2    # row gaps with / without an `a` line
LANE_W, LANE_S, LANE_EDGE = 0.5, 0.4, 0.4
A_LINE_W = 0.6
PIN_OUT = 1.6          # pin via stacks this far outside the MiM (m3 pads >= 1.2 from the plates)
STRAP_P = 0.5          # pitch of the m2 supply straps on the left edge
ROW_B_OFFSET = 0.8     # switch row 1 over row 0: b tracks overlap, deep n-wells >= 6.3 um apart
LOW = "low"            # the group of bits 2, 1, 0
LOW_GROUP = ((2, 1, 0, 2), (2, None, 1, 2))   # (left column, right column), rows bottom to top
ROWS = 4

# groups left to right, and the switch rows (bottom first): (bit, side) with side L / R / C
# (left edge, right edge, centred on the bit's lane)
GROUPS = {3: [LOW], 4: [3, LOW], 5: [4, 4, 3, LOW]}
SWITCH_ROWS = {3: [[(2, "L")], [(1, "L")], [(0, "L")]],
               4: [[(2, "L"), (1, "R")], [(3, "L"), (0, "R")]],
               5: [[(4, "L"), (2, "R")], [(3, "C"), (1, "R")], [(0, "R")]]}


def cell_name(nbits: int) -> str:
    from ibtessa.cells.cap_array.devices import cell_name as cn
    return cn(nbits)


def pattern(nbits: int) -> list[list]:
    """Grid [row][col] (row 0 at the bottom) of bit numbers; None for an empty cell."""
    cols = []
    for g in GROUPS[nbits]:
        if g == LOW:
            cols += [list(LOW_GROUP[0]), list(LOW_GROUP[1])]
        else:
            cols += [[g] * ROWS, [g] * ROWS]
    return [[cols[c][r] for c in range(len(cols))] for r in range(ROWS)]


def group_centroids(nbits: int) -> dict:
    """Per group: centroid of each bit relative to the group centre (in cells); 0 for every bit
    with an even unit count in the group."""
    grid = pattern(nbits)
    out = {}
    for k, g in enumerate(GROUPS[nbits]):
        cells = [(r, c, grid[r][c]) for r in range(ROWS) for c in (2 * k, 2 * k + 1)]
        for n in {v for _, _, v in cells if v is not None}:
            pts = [(r, c) for r, c, v in cells if v == n]
            out[(k, n)] = (sum(p[0] for p in pts) / len(pts) - (ROWS - 1) / 2,
                           sum(p[1] for p in pts) / len(pts) - (2 * k + 0.5), len(pts))
    return out


def lane_bits(group) -> list:
    """Lane order in a group's gap, left to right (a lane that jogs left below the MiM is first)."""
    return [2, 1, 0] if group == LOW else [group]


def import_tree(ly: db.Layout, src: db.Layout, cell: db.Cell) -> db.Cell:
    """Copy `cell` of layout `src` with its hierarchy into `ly`; a cell whose name is already in
    `ly` is reused (gencell names carry a hash of their parameters)."""
    if ly.has_cell(cell.name):
        return ly.cell(cell.name)
    new = ly.create_cell(cell.name)
    for li in src.layer_indexes():
        new.shapes(ly.layer(src.get_info(li))).insert(cell.shapes(li))
    for inst in cell.each_inst():
        child = import_tree(ly, src, inst.cell)
        ia = inst.cell_inst.dup()
        ia.cell_index = child.cell_index()
        new.insert(ia)
    return new


def build(nbits: int = 4, out: Path | None = None, name: str | None = None,
          shift_unit: tuple | None = None) -> Path:
    """shift_unit=(row, col, dy_um): planted fault only (moves one unit cell vertically)."""
    from ibtessa.cells.cap_array import devices as ca
    from ibtessa.cells.transmission_gate import layout as tgl
    from ibtessa.cells.transmission_gate.devices import bit_switch
    name = name or cell_name(nbits)
    out = Path(out or LAYOUT_BUILD / f"{name}.gds")
    gds = gencells({"mimunit": ("sky130::sky130_fd_pr__cap_mim_m3_1",
                                dict(w=f"{ca.unit_w_um:g}", l=f"{ca.unit_l_um:g}"))})
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    cv = Canvas(ly, top)
    unit = import_cell(ly, gds["mimunit"])
    m3 = unit.dbbox_per_layer(ly.layer(*L["m3"]))
    m4s = sorted((s.dbbox() for s in unit.shapes(ly.layer(*L["m4"])).each()), key=lambda b: b.width())
    strip, tplate = m4s[0], m4s[-1]
    assert strip.left > tplate.right, "MiM generator: bottom-plate strip expected on the right"

    # ---- MiM columns and lanes
    groups = GROUPS[nbits]
    grid = pattern(nbits)
    col_x0, lanes, x = [], {}, 0.0      # col_x0: left m3 edge of each column; lanes[bit]: [x]
    for k, g in enumerate(groups):
        nl = len(lane_bits(g))
        gap = 2 * LANE_EDGE + nl * LANE_W + (nl - 1) * LANE_S
        col_x0 += [x, x + m3.width() + gap]
        for i, n in enumerate(lane_bits(g)):
            lanes.setdefault(n, []).append(x + m3.width() + LANE_EDGE + LANE_W / 2 + i * (LANE_W + LANE_S))
        x += 2 * m3.width() + gap + GAP_GROUP
    mim_w = x - GAP_GROUP
    gaps = [GY_A, GY, GY_A]
    row_y0 = [sum(m3.height() + g for g in gaps[:r]) for r in range(ROWS)]
    mim_h = row_y0[-1] + m3.height()

    def unit_trans(r, c):
        """(transform, mirrored) placing the unit's m3 box at (col_x0[c], row_y0[r])."""
        mirrored = c % 2 == 1
        if mirrored:   # x -> -x: m3 box becomes (-m3.right .. -m3.left)
            return db.DCplxTrans(1, 180, True, col_x0[c] + m3.right, row_y0[r] - m3.bottom), True
        return db.DCplxTrans(1, 0, False, col_x0[c] - m3.left, row_y0[r] - m3.bottom), False

    lane_span = {}                      # (bit, lane x) -> [y...] that the lane must reach
    for r in range(ROWS):
        for c in range(len(col_x0)):
            n = grid[r][c]
            if n is None:
                continue
            t, mir = unit_trans(r, c)
            if shift_unit and (r, c) == tuple(shift_unit[:2]):
                t = db.DCplxTrans(1, 0, False, 0, shift_unit[2]) * t
            top.insert(db.DCellInstArray(unit.cell_index(), t))
            sb = t * strip
            tb = t * tplate
            # stub strip -> lane: left units at +1.5 um from the strip centre, right units at -1.5
            yc = (sb.bottom + sb.top) / 2 + (-1.5 if mir else 1.5)
            k = c // 2
            lx = next(v for v in lanes[n] if col_x0[2 * k] < v < col_x0[2 * k + 1])
            if mir:
                cv.box("m4", lx - 0.25, yc - 0.25, sb.right, yc + 0.25)
            else:
                cv.box("m4", sb.left, yc - 0.25, lx + 0.25, yc + 0.25)
            cv.cbox("via3", lx, yc, 0.2, 0.2)
            lane_span.setdefault((n, lx), []).append(yc)
            # top plate -> a line (gap above rows 0, 2; below rows 1, 3)
            xc = (tb.left + tb.right) / 2
            if r % 2 == 0:
                ya = row_y0[r] + m3.height() + GY_A / 2
                cv.box("m4", xc - 1.0, tb.top - 0.5, xc + 1.0, ya + A_LINE_W / 2)
            else:
                ya = row_y0[r] - GY_A / 2
                cv.box("m4", xc - 1.0, ya - A_LINE_W / 2, xc + 1.0, tb.bottom + 0.5)
    # a lines and spine (right edge), pin at the top of the spine
    x_spine = mim_w + 0.6
    a_ys = [row_y0[r] + m3.height() + GY_A / 2 for r in (0, 2)]
    for ya in a_ys:
        cv.box("m4", 0.0, ya - A_LINE_W / 2, x_spine + 0.3, ya + A_LINE_W / 2)
    cv.box("m4", x_spine - 0.3, a_ys[0] - A_LINE_W / 2, x_spine + 0.3, mim_h + 0.5)
    cv.label("m4pin", "a", x_spine, mim_h, 0.6, 0.6)

    # ---- switch rows under the MiM
    gates = {}
    for n in range(nbits):
        p = tgl.build_sized(bit_switch(n))
        src = db.Layout()
        src.read(str(p))
        gates[n] = (import_tree(ly, src, src.cell(bit_switch(n))),
                    json.loads(p.with_suffix(".json").read_text()))
    assert len({json.dumps(g[1]["tracks"]) for g in gates.values()}) == 1, "gate tracks differ"
    rows = SWITCH_ROWS[nbits]
    a_track_y0 = -1.45      # row 0's a track: an m3 jog 0.5 um wide on it stays 1.2 um below the MiM
    placed = []          # (bit, row, x0, y_of(local y), x1, x2)
    y_prev_top = None
    for ri, row in enumerate(rows):
        mirrored = ri % 2 == 0
        meta0 = gates[row[0][0]][1]
        tr = meta0["tracks"]
        if ri == 0:
            oy = a_track_y0 + tr["a"][0]          # mirrored: y -> oy - y
        elif ri % 2 == 1:
            # upright, its b track overlapping the row below's (one wide b): deep n-wells 6.3 apart
            oy = y_prev_b - tr["b"][0] + ROW_B_OFFSET
        else:
            oy = (y_prev_top + 0.3 + tr["a"][1] / 2) + tr["a"][0]
        for n, side in row:
            cell, meta = gates[n]
            gl, gr = meta["bbox"][0], meta["bbox"][2]
            wd = gr - gl
            if side == "L":
                gx = 0.0
            elif side == "R":
                gx = mim_w - wd
            else:
                gx = min(max(lanes[n][0] - wd / 2, 0.0), mim_w - wd)
            if mirrored:
                tt = db.DCplxTrans(1, 0, True, gx - gl, oy)     # mirror about x axis: y -> -y
            else:
                tt = db.DCplxTrans(1, 0, False, gx - gl, oy)
            top.insert(db.DCellInstArray(cell.cell_index(), tt))
            yof = (lambda yy, m=mirrored, o=oy: o - yy if m else o + yy)
            placed.append(dict(bit=n, row=ri, side=side, x1=gx, x2=gx + wd, y=yof, meta=meta))
        y_prev_b = yof(tr["b"][0])
        y_prev_top = max(yof(v[0]) + v[1] / 2 for v in tr.values())

    def track(p, net):
        yc, w = p["meta"]["tracks"][net]
        return p["y"](yc), w

    # lanes: from the stubs to the drop on the gate's a track (jog below the MiM in row 0). The
    # drop is a via2 onto an m2 bar laid along the a track over the whole gate: the bar overlaps
    # the ends of the gate's a risers (only net a reaches the outermost track) and so meets the
    # track through the gate's own via1s (no via of the parent partly over one of the child)
    for n in range(nbits):
        p = next(q for q in placed if q["bit"] == n)
        ya, wa = track(p, "a")
        cv.box("m2", p["x1"] + 0.3, ya - 0.185, p["x2"] - 0.3, ya + 0.185)
        for lx in lanes[n]:
            ys = lane_span[(n, lx)] + [ya]
            cv.box("m3", lx - LANE_W / 2, min(ys) - 0.3, lx + LANE_W / 2, max(ys) + 0.3)
            xd = lx
            if not p["x1"] + 0.5 <= lx <= p["x2"] - 0.5:
                if p["row"] != 0 or lx < p["x2"]:
                    raise RuntimeError(f"bit {n}: lane at x={lx:.2f} cannot reach its switch")
                xd = p["x2"] - 1.0
                cv.box("m3", xd - 0.25, ya - 0.25, lx + 0.25, ya + 0.25)
            cv.cbox("via2", xd, ya, 0.2, 0.2)
            cv.cbox("m3", xd, ya, 0.5, 0.5)

    def stack(x, y, pin=None, w=0.5):
        """via1 + via2 from an m1 track to an m3 pad (with a pin text when pin is given)."""
        cv.cbox("via1", x, y, 0.15, 0.15)
        cv.cbox("m2", x, y, 0.37, 0.37)
        cv.cbox("via2", x, y, 0.2, 0.2)
        cv.cbox("m3", x, y, 0.6, 0.6)
        if pin:
            cv.label("m3pin", pin, x, y, 0.4, 0.4)

    # shared tracks of a row bridged across its gates; supplies tied on the left by m2 straps
    x_left_pin, x_right_pin = -PIN_OUT, mim_w + PIN_OUT
    straps = ["vdd", "vss"] + (["b"] if len(rows) > 2 else [])
    x_strap0 = x_left_pin if len(rows) <= 2 else x_left_pin - STRAP_P
    strap_x = {net: x_strap0 - i * STRAP_P for i, net in enumerate(straps)}
    for ri in range(len(rows)):
        ps = [p for p in placed if p["row"] == ri]
        for net in ("vdd", "vss", "b"):
            y, w = track(ps[0], net)
            x1 = strap_x[net] - 0.3 if net in strap_x else min(p["x1"] for p in ps)
            x2 = max(p["x2"] for p in ps) if net != "b" or len(rows) > 2 else x_right_pin + 0.3
            cv.box("m1", x1, y - w / 2, x2, y + w / 2)
        for p in ps:  # en: to the left edge (first gate of the row) or the right edge
            y, w = track(p, "en")
            if p is ps[0] and p["side"] != "R":
                cv.box("m1", x_left_pin - 0.3, y - w / 2, p["x1"] + 0.5, y + w / 2)
                stack(x_left_pin, y, f"b{p['bit']}")
            else:
                cv.box("m1", p["x2"] - 0.5, y - w / 2, x_right_pin + 0.3, y + w / 2)
                stack(x_right_pin, y, f"b{p['bit']}")
    for net, xs in strap_x.items():
        ys = [track(p, net)[0] for p in placed]
        for y in sorted(set(round(v, 4) for v in ys)):
            cv.cbox("via1", xs, y, 0.15, 0.15)
            cv.cbox("m2", xs, y, 0.3, 0.37)
        cv.box("m2", xs - 0.15, min(ys) - 0.185, xs + 0.15, max(ys) + 0.185)
        stack(xs, min(ys) if net == "vss" else max(ys), net)   # pads apart (m3 spacing)
    if "b" not in strap_x:
        y, _ = track(placed[0], "b")
        stack(x_right_pin, y, "b")
    path = write_gds(ly, out)
    bb = top.dbbox()
    meta = dict(cell=name, bbox=[bb.left, bb.bottom, bb.right, bb.top], mim=[0, 0, mim_w, mim_h],
                lanes={str(k): v for k, v in lanes.items()})
    path.with_suffix(".json").write_text(json.dumps(meta, indent=1))
    return path


def build_cell(cell: str) -> tuple[Path, str]:
    """Flow entry: cell name (cap_array, cap_array_3b, cap_array_5b) -> (gds, top)."""
    nb = {cell_name(n): n for n in (3, 4, 5)}
    if cell not in nb:
        raise SystemExit(f"unknown cap array cell {cell}")
    return build(nb[cell]), cell


if __name__ == "__main__":
    args = [a for a in sys.argv[1:] if not a.startswith("--")]
    nb = int(args[0]) if args else 4
    for row in reversed(pattern(nb)):
        print(" ".join("-" if v is None else str(v) for v in row))
    print(group_centroids(nb))
    p = build(nb)
    bb = json.loads(p.with_suffix(".json").read_text())["bbox"]
    print(p, f"{bb[2] - bb[0]:.2f} x {bb[3] - bb[1]:.2f} um")
    if "--png" in sys.argv:   # python3 -m ibtessa.cells.cap_array.layout 4 --png
        from ibtessa import ROOT
        from ibtessa.cells.opamp.layout import snapshot
        print(snapshot(p, ROOT / "reports" / "img" / f"{cell_name(nb)}_layout.png", 900, 800))
