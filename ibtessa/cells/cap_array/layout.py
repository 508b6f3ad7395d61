"""Layout of the programmable MiM capacitor array `cap_array` (4 bits) / `cap_array_3b` /
`cap_array_5b`, matching xschem/cap_array*.sch (ibtessa/cells/cap_array.py): 2^n identical
cap_mim_m3_1 units for bit n between pin a (top plate, c0) and node x_n (bottom plate, c1), one
transmission_gate per bit from x_n to pin b, gate = pin b_n.

Arrangement: the 2^N units (2^N - 1 active + 1 inner dummy) form an inner grid (3b: 2x4,
4b: 4x4, 5b: 4x8) in a common-centroid pattern: point-symmetric cell pairs, the central pair
holds bit 0 and the inner dummy, the other pairs are dealt to the bits in an interleaved order.
A full ring of dummy units surrounds the inner grid. Dummies are shorted (top plate bridged to
the bottom-plate strip) and tied to vss, so they carry no capacitance and put no a-to-x_n
coupling on the units next to them; LVS drops shorted dummy caps (ibtessa.signoff.lvs).

Wiring: each active unit's top plate (m4) jogs to an m4 line `a` in the row gap above or below
it (lines in the gaps between inner rows 1|2, 3|4: every active unit borders exactly one line);
the lines join an m4 spine on the right. Bottom plates: each unit's m4 bottom-plate strip (right
side, from the generator) goes by an m4 stub to a vertical m3 lane in the column gap to its
right: a vss lane (dummies), then one lane per bit present in the column, each followed by a
vss shield lane (no two bit lanes side by side). Bit lanes run down to m4 buses x_n under the
array (2.5 um pitch), which drop (m3) onto the outer `a` track of the bit's transmission gate
in a row below. vss: bus above the array + spine on the left down to the gates' vss track.
Pins: a (met4), b, vdd, vss, b0..b{N-1} (met3), texts on the pin layers (70/16, 71/16).

Run: python3 -m ibtessa.cells.cap_array.layout [nbits]  -> build/layout/<cell>.gds
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db

from ibtessa.layout import LAYOUT_BUILD, Canvas, L, gencells, import_cell, write_gds

GY = 1.6            # m3 bottom-plate gap between rows (capm-capm 2.0 um, capm.11 1.34 to other m3 ok)
LANE_W, LANE_P = 0.5, 0.9
LANE_L, LANE_R = 0.4, 1.3
BUS_P = 2.5         # pitch of the x_n buses under the array (1.9 um spacing: low x_n-x_m coupling)   # lane clearances to the left / right m3 plates (capm.11 on the right)
INNER = {3: (2, 4), 4: (4, 4), 5: (4, 8)}


def cell_name(nbits: int) -> str:
    from ibtessa.cells.cap_array.devices import cell_name as cn
    return cn(nbits)


def pattern_inner(nbits: int) -> list[list]:
    """Inner common-centroid grid [row][col]: every bit (and the inner dummy with bit 0) sits on
    point-symmetric cell pairs."""
    ri, ci = INNER[nbits]
    grid = [[None] * ci for _ in range(ri)]
    if nbits == 3:
        rows = [[2, "D", 1, 2], [2, 1, 0, 2]]
    elif nbits == 4:
        rows = [[2, 3, 2, 3], [3, "D", 1, 3], [3, 1, 0, 3], [3, 2, 3, 2]]
    else:
        sub = pattern_inner(4)
        rows = [[4 if (r + c) % 2 == 0 else sub[r][c // 2] for c in range(ci)] for r in range(ri)]
    for r in range(ri):
        for c in range(ci):
            grid[r][c] = rows[r][c]
    for r in range(ri):
        for c in range(ci):
            m = grid[ri - 1 - r][ci - 1 - c]
            assert m == grid[r][c] or {m, grid[r][c]} == {0, "D"}, (r, c)
    return grid


def pattern(nbits: int) -> list[list]:
    """Grid [row][col] (row 0 at the bottom) of bit numbers, 'D' for dummies (ring + inner)."""
    ri, ci = INNER[nbits]
    grid = pattern_inner(nbits)
    full = [["D"] * (ci + 2) for _ in range(ri + 2)]
    for r in range(ri):
        for c in range(ci):
            full[r + 1][c + 1] = grid[r][c]
    return full


def centroid_check(grid) -> dict:
    """Centroid of each bit relative to the array centre (um in pitch units) -- all ~0."""
    R, C = len(grid), len(grid[0])
    out = {}
    for n in {v for row in grid for v in row if v != "D"}:
        pts = [(r, c) for r in range(R) for c in range(C) if grid[r][c] == n]
        out[n] = (sum(p[0] for p in pts) / len(pts) - (R - 1) / 2,
                  sum(p[1] for p in pts) / len(pts) - (C - 1) / 2, len(pts))
    return out


def build(nbits: int = 4, out: Path | None = None, name: str | None = None,
          shift_unit: tuple | None = None) -> Path:
    """shift_unit=(row, col, dy_um): planted fault only (moves one unit cell vertically)."""
    from ibtessa.cells.cap_array import devices as ca
    from ibtessa.cells.transmission_gate import layout as tgl
    name = name or cell_name(nbits)
    out = Path(out or LAYOUT_BUILD / f"{name}.gds")
    gds = gencells({"mimunit": ("sky130::sky130_fd_pr__cap_mim_m3_1",
                                dict(w=f"{ca.unit_w_um:g}", l=f"{ca.unit_l_um:g}"))})
    tg_gds = tgl.build()

    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    cv = Canvas(ly, top)
    unit = import_cell(ly, gds["mimunit"])
    m3 = unit.dbbox_per_layer(ly.layer(*L["m3"]))
    m4s = sorted((s.dbbox() for s in unit.shapes(ly.layer(*L["m4"])).each()), key=lambda b: b.width())
    strip, tplate = m4s[0], m4s[-1]
    # transmission gate cell
    src = db.Layout()
    src.read(str(tg_gds))
    tgc = ly.create_cell("transmission_gate")
    tgc.copy_tree(src.cell("transmission_gate"))
    import json
    tgmeta = json.loads(tg_gds.with_suffix(".json").read_text())

    grid = pattern(nbits)
    R, C = len(grid), len(grid[0])
    # lanes per column gap (to the right of column c)
    lanes = []
    for c in range(C):
        # vss lane (dummy stubs), then each bit lane followed by a vss shield lane, so that
        # no two bit lanes run side by side (x_n-x_m coupling upsets the binary ratios)
        nets = ["vss"]
        for k, n in enumerate(sorted({grid[r][c] for r in range(R) if grid[r][c] != "D"})):
            nets += [n, ("shield", k)]
        lanes.append(nets)
    xs, x = [], 0.0
    for c in range(C):
        x0 = x - m3.left
        xs.append(x0)
        x = x0 + m3.right + LANE_L + len(lanes[c]) * LANE_P - (LANE_P - LANE_W) + LANE_R
    PY = m3.height() + GY
    ys = [r * PY - m3.bottom for r in range(R)]
    lane_x = {}
    for c in range(C):
        for k, net in enumerate(lanes[c]):
            lane_x[(c, net)] = xs[c] + m3.right + LANE_L + LANE_W / 2 + k * LANE_P
    y_top = ys[-1] + m3.top
    y_bot = ys[0] + m3.bottom
    vss_bus = (y_top + 1.0, y_top + 2.0)
    x_min, x_max = xs[0] + m3.left, max(lane_x.values()) + 1.0
    x_vss = x_min - 2.5          # vss spine (m4), left of the array
    x_a = x_max + 1.5            # a spine (m4), right of the array

    # units
    stubs = {}  # (c, net) -> list of y
    for r in range(R):
        for c in range(C):
            dy = shift_unit[2] if shift_unit and (r, c) == tuple(shift_unit[:2]) else 0.0
            top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(xs[c], ys[r] + dy))))
            net = "vss" if grid[r][c] == "D" else grid[r][c]
            if grid[r][c] == "D":  # short the dummy: top plate -> bottom-plate strip (m4)
                cv.box("m4", xs[c] + tplate.right - 0.5, ys[r] - 1.0, xs[c] + strip.left + 0.1, ys[r] + 1.0)
            yc = ys[r] + (strip.bottom + strip.top) / 2
            lx = lane_x[(c, net)]
            cv.box("m4", xs[c] + strip.left, yc - 0.25, lx + 0.25, yc + 0.25)
            cv.cbox("via3", lx, yc, 0.2, 0.2)
            stubs.setdefault((c, net), []).append(yc)
    # top plates of the active units: a short m4 jog to an m4 line `a` in the row gap above or
    # below, so that every active unit borders exactly one a line; lines in the gaps between
    # inner rows (1|2), (3|4), ... ; dummies (ring + inner) stay off the a net (tied to vss)
    gap_mid = {r: ys[r] + m3.top + GY / 2 for r in range(R - 1)}
    a_lines = sorted({r for r in range(1, R - 2, 2)})
    for r in range(R):
        for c in range(C):
            if grid[r][c] == "D":
                continue
            g = r if (r - 1) % 2 == 0 else r - 1
            xc = xs[c] + (tplate.left + tplate.right) / 2
            if g == r:
                cv.box("m4", xc - 1.0, ys[r] + tplate.top - 0.5, xc + 1.0, gap_mid[g] + 0.3)
            else:
                cv.box("m4", xc - 1.0, gap_mid[g] - 0.3, xc + 1.0, ys[r] + tplate.bottom + 0.5)
    for g in a_lines:
        cv.box("m4", xs[1] + tplate.left, gap_mid[g] - 0.3, x_a + 0.5, gap_mid[g] + 0.3)
    cv.box("m4", x_a - 0.5, gap_mid[a_lines[0]] - 0.3, x_a + 0.5, vss_bus[1])
    cv.label("m4pin", "a", x_a, vss_bus[1] - 0.6, 0.8, 0.8)
    # vss bus above the array, joined to the vss lanes, and a spine down the left side
    cv.box("m4", x_vss - 0.5, vss_bus[0], x_a - 1.5, vss_bus[1])
    # bit buses below the array
    bus_y = {n: y_bot - 1.5 - n * BUS_P for n in range(nbits)}
    for (c, net), lx in lane_x.items():  # shield lanes: array bottom .. vss bus
        if isinstance(net, tuple):
            yb = (vss_bus[0] + vss_bus[1]) / 2
            cv.box("m3", lx - LANE_W / 2, y_bot, lx + LANE_W / 2, yb + 0.3)
            cv.cbox("via3", lx, yb, 0.2, 0.2)
    # lanes
    for (c, net), yl in stubs.items():
        lx = lane_x[(c, net)]
        if net == "vss":
            y1, y2 = min(yl) - 0.3, (vss_bus[0] + vss_bus[1]) / 2 + 0.3
            cv.cbox("via3", lx, (vss_bus[0] + vss_bus[1]) / 2, 0.2, 0.2)
        else:
            y1, y2 = bus_y[net] - 0.3, max(yl) + 0.3
            cv.cbox("via3", lx, bus_y[net], 0.2, 0.2)
        cv.box("m3", lx - LANE_W / 2, y1, lx + LANE_W / 2, y2)

    # transmission gates in a row below the buses
    tgbb = tgc.dbbox()
    ya = tgmeta["tracks"]["a"][0]
    tg_top = tgbb.top
    y_tg = bus_y[nbits - 1] - 2.5 - tg_top
    tg_pitch = tgbb.width() + 5.0   # deep n-well of the next gate: nwell.7 (4.5 um)
    lanes_all = sorted(lane_x.values())
    for n in range(nbits):
        xo = x_min + n * tg_pitch - tgbb.left
        top.insert(db.DCellInstArray(tgc.cell_index(), db.DTrans(db.DVector(xo, y_tg))))
        # drop from bus n onto this gate's `a` track (avoid lane x's)
        ax1, ax2 = tgmeta["spans"]["a"]
        cand = [xo + ax2 - 0.6 - 0.5 * i for i in range(int((ax2 - ax1) / 0.5) - 2)]
        xd = next(x for x in cand if all(abs(x - l) > 1.0 for l in lanes_all))
        cv.cbox("via3", xd, bus_y[n], 0.2, 0.2)
        cv.box("m3", xd - 0.3, y_tg + ya, xd + 0.3, bus_y[n] + 0.3)
        xs_bus = [lane_x[k] for k in lane_x if k[1] == n] + [xd]
        cv.box("m4", min(xs_bus) - 0.3, bus_y[n] - 0.3, max(xs_bus) + 0.3, bus_y[n] + 0.3)
        # en pin b<n>: parent m3 pad on the gate's en track
        ye, we = tgmeta["tracks"]["en"]
        cv.box("m3", xo + 0.1, y_tg + ye - we / 2, xo + 1.1, y_tg + ye + we / 2)
        cv.label("m3pin", f"b{n}", xo + 0.6, y_tg + ye, 0.6, we)
        # bottom tracks b / vdd / vss: bridge to the next gate
        for net in ("b", "vdd", "vss"):
            yc, w = tgmeta["tracks"][net]
            x1, x2 = tgmeta["spans"][net]
            if n < nbits - 1:
                cv.box("m3", xo + x2 - 1.0, y_tg + yc - w / 2, xo + tg_pitch + x1 + 1.0,
                       y_tg + yc + w / 2)
            if n == 0:
                cv.box("m3", xo + 0.1, y_tg + yc - w / 2, xo + 1.1, y_tg + yc + w / 2)
                cv.label("m3pin", net, xo + 0.6, y_tg + yc, 0.6, min(w, 0.5))
                if net == "vss":  # vss spine from the bus above the array
                    cv.box("m3", x_vss - 0.4, y_tg + yc - w / 2, xo + 0.2, y_tg + yc + w / 2)
                    cv.cbox("via3", x_vss, y_tg + yc, 0.2, 0.2)
                    cv.box("m4", x_vss - 0.5, y_tg + yc - 0.4, x_vss + 0.5, vss_bus[1])
    path = write_gds(ly, out)
    return path


def build_cell(cell: str) -> tuple[Path, str]:
    """Flow entry: cell name (cap_array, cap_array_3b, cap_array_5b) -> (gds, top)."""
    nb = {cell_name(n): n for n in (3, 4, 5)}
    if cell not in nb:
        raise SystemExit(f"unknown cap array cell {cell}")
    return build(nb[cell]), cell


if __name__ == "__main__":
    nb = int(sys.argv[1]) if len(sys.argv) > 1 else 4
    for row in reversed(pattern(nb)):
        print(" ".join(str(v) for v in row))
    print(centroid_check(pattern(nb)))
    print(build(nb))

