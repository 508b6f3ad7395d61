"""Layout of the programmable MiM capacitor array `cap_array` (4 bits) / `cap_array_3b` /
`cap_array_5b`, matching xschem/cap_array*.sch (ibtessa/cells/cap_array): 2^n identical
cap_mim_m3_1 units for bit n between pin a (top plate, c0) and node x_n (bottom plate, c1), one
binary-weighted bit switch (transmission_gate_n<Wn>p<Wp>, 2^n times the bit-0 gate) per bit from
x_n to pin b, gate = pin b_n. The MiM array sits OVER its own switches: the footprint is the MiM
area plus a pin margin.

MiM units, packed at the kit's minimum spacings, in column GROUPS (GROUPS below): a pair of
columns, the left one as generated (bottom-plate contact strip on its right) and the right one
mirrored (strip on its left), so that both strips face one lane gap between them; or a single
column with its lanes on its right.
  - 3 bits: one pair of 4 rows, bits 2 1 0 2 / 2 - 1 2 (left / right column, bottom to top),
    point-symmetric about the pair's centre (bit 0 and the empty cell share the central pair);
  - 4 bits: 5 rows x 3 columns, 15 units and no empty cell: a pair 3 3 1 3 3 / 3 3 1 3 3 (bits 3
    and 1 centred on the pair) and a single column 2 2 0 2 2 (bits 2 and 0 centred on it);
  - 5 bits: 4 rows, pairs of bit 4, bit 4, bit 3 and the 3-bit pair.
No dummy units: the MiM mismatch is 0.08 % per unit pair (recipes s2) and the post-layout
systematic error comes from wiring, not from the array edge (signoff flow, DNL rows).
Spacings: m3 plates 1.2 um apart between groups (capm.2b; capm.11 1.34 um capm to other m3),
1.6 um between the rows that carry an `a` line, 1.2 um otherwise.

Wiring: each unit's m4 bottom-plate strip goes by a short m4 stub to an m3 lane of its bit in its
group's gap (0.4 um from the plates: the strips' m3 is 1.66 um from capm). Each unit's m4 top
plate jogs to an m4 `a` line in the row gap above it, or else below it (A_GAPS: every unit
borders one line); the lines join an m4 spine on the right (pin a, met4).

Switches: rows of bit switches under the MiM array (sized gates: metal 1 tracks, metal 2 risers,
no metal 3, so the MiM bottom plates lie over them; via2 only in the lane gaps and outside the
MiM). Row 0 is mirrored (its `a` track at the bottom, 1.45 um below the MiM), row 1 upright on
top of it (b tracks overlapping), row 2 mirrored above row 1, row 3 upright on row 2 (SWITCH_ROWS:
three rows for 3 and 5 bits, four for 4 bits with one gate each). A bit lane drops by a
via2 onto an m2 bar along its gate's outermost `a` track (the bar meets the track through the
gate's own a risers and via1s); in row 0 a lane may also jog left in m3 below the MiM. Pins: a (met4, top right), b (met3, right edge for two switch rows,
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
# Column groups left to right: (columns, lane order). A column lists its bits from the bottom row
# up (None: empty cell). Two columns: the left one as generated, the right one mirrored, both
# bottom-plate strips facing the lane gap between them; one column: its lanes on its right.
LOW3 = (((2, 1, 0, 2), (2, None, 1, 2)), (2, 1, 0))   # bits 2, 1, 0 in 4 rows, point-symmetric
GROUPS = {
    3: [LOW3],
    # 5 rows x 3 columns, 15 units: bits 3 and 1 point-symmetric in the pair, bits 2 and 0
    # symmetric about the single column's centre row
    4: [(((3, 3, 1, 3, 3), (3, 3, 1, 3, 3)), (3, 1)), (((2, 2, 0, 2, 2),), (2, 0))],
    5: [(((4,) * 4, (4,) * 4), (4,)), (((4,) * 4, (4,) * 4), (4,)), (((3,) * 4, (3,) * 4), (3,)), LOW3],
}
A_GAPS = {4: (0, 2), 5: (0, 2, 3)}   # row gaps (above row r) that carry an `a` line, by row count

# the switch rows (bottom first): (bit, side) with side L / R / C (left edge, right edge, centred
# on the bit's lane)
SWITCH_ROWS = {3: [[(2, "L")], [(1, "L")], [(0, "L")]],
               4: [[(1, "L")], [(3, "L")], [(0, "R")], [(2, "R")]],
               5: [[(4, "L"), (2, "R")], [(3, "C"), (1, "R")], [(0, "R")]]}


def cell_name(nbits: int) -> str:
    from ibtessa.cells.cap_array.devices import cell_name as cn
    return cn(nbits)


def columns(nbits: int) -> list[tuple]:
    return [col for cols, _ in GROUPS[nbits] for col in cols]


def pattern(nbits: int) -> list[list]:
    """Grid [row][col] (row 0 at the bottom) of bit numbers; None for an empty cell."""
    cols = columns(nbits)
    return [[cols[c][r] for c in range(len(cols))] for r in range(len(cols[0]))]


def group_centroids(nbits: int) -> dict:
    """Per group: centroid (rows, columns) of each bit relative to the group centre; 0 for every
    bit placed symmetrically in its group."""
    out, c0 = {}, 0
    for k, (cols, _) in enumerate(GROUPS[nbits]):
        rows = len(cols[0])
        cells = [(r, c, cols[c][r]) for r in range(rows) for c in range(len(cols))]
        for n in {v for _, _, v in cells if v is not None}:
            pts = [(r, c) for r, c, v in cells if v == n]
            out[(k, n)] = (sum(p[0] for p in pts) / len(pts) - (rows - 1) / 2,
                           sum(p[1] for p in pts) / len(pts) - (len(cols) - 1) / 2, len(pts))
    return out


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
    nrows = len(grid)
    col_x0, col_group, col_mirror, lanes, x = [], [], [], {}, 0.0   # lanes[(group, bit)] = x
    for k, (cols, order) in enumerate(groups):
        nl = len(order)
        gap = 2 * LANE_EDGE + nl * LANE_W + (nl - 1) * LANE_S
        col_x0.append(x)
        if len(cols) == 2:
            col_x0.append(x + m3.width() + gap)
        col_mirror += [False, True][:len(cols)]
        col_group += [k] * len(cols)
        for i, n in enumerate(order):
            lanes[(k, n)] = x + m3.width() + LANE_EDGE + LANE_W / 2 + i * (LANE_W + LANE_S)
        x += len(cols) * m3.width() + gap + GAP_GROUP
    mim_w = x - GAP_GROUP
    a_gaps = A_GAPS[nrows]
    gaps = [GY_A if r in a_gaps else GY for r in range(nrows - 1)]
    row_y0 = [sum(m3.height() + g for g in gaps[:r]) for r in range(nrows)]
    mim_h = row_y0[-1] + m3.height()

    def lanes_of(n):
        return [v for (k, b), v in lanes.items() if b == n]

    def unit_trans(r, c):
        """(transform, mirrored) placing the unit's m3 box at (col_x0[c], row_y0[r])."""
        if col_mirror[c]:   # x -> -x: m3 box becomes (-m3.right .. -m3.left)
            return db.DCplxTrans(1, 180, True, col_x0[c] + m3.right, row_y0[r] - m3.bottom), True
        return db.DCplxTrans(1, 0, False, col_x0[c] - m3.left, row_y0[r] - m3.bottom), False

    lane_span = {}                      # (bit, lane x) -> [y...] that the lane must reach
    for r in range(nrows):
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
            lx = lanes[(col_group[c], n)]
            if mir:
                cv.box("m4", lx - 0.25, yc - 0.25, sb.right, yc + 0.25)
            else:
                cv.box("m4", sb.left, yc - 0.25, lx + 0.25, yc + 0.25)
            cv.cbox("via3", lx, yc, 0.2, 0.2)
            lane_span.setdefault((n, lx), []).append(yc)
            # top plate -> the a line in the gap above the row, else in the gap below
            xc = (tb.left + tb.right) / 2
            if r in a_gaps:
                ya = row_y0[r] + m3.height() + GY_A / 2
                cv.box("m4", xc - 1.0, tb.top - 0.5, xc + 1.0, ya + A_LINE_W / 2)
            else:
                assert r - 1 in a_gaps, f"row {r} borders no a line"
                ya = row_y0[r] - GY_A / 2
                cv.box("m4", xc - 1.0, ya - A_LINE_W / 2, xc + 1.0, tb.bottom + 0.5)
    # a lines and spine (right edge), pin at the top of the spine
    x_spine = mim_w + 0.6
    a_ys = [row_y0[r] + m3.height() + GY_A / 2 for r in a_gaps]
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
    placed = []          # per gate: bit, row, side, x1, x2, y (gate y -> cell y), meta
    y_prev_b = y_prev_top = 0.0
    for ri, row in enumerate(rows):
        mirrored = ri % 2 == 0
        tr = gates[row[0][0]][1]["tracks"]      # the same tracks for every sized gate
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
                gx = min(max(lanes_of(n)[0] - wd / 2, 0.0), mim_w - wd)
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
        for lx in lanes_of(n):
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
                lanes={f"{k}:{n}": v for (k, n), v in lanes.items()})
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
