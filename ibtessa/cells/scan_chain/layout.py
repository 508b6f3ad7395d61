"""Layout of `scan_chain_<N>`: the kit's standard cells in rows, wired with klayout.db.

The cells (sky130_fd_sc_hd__dfxtp_1, __buf_2, __tapvpwrvgnd_1) are copied at build time from
the kit's GDS ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds) into the
generated GDS under build/layout/; nothing of the kit is kept in the repository.

Floorplan (every number in um):
  * R rows of 2.72 um, abutted on the 0.46 um site grid. Even rows are unrotated (R0), odd rows
    are turned by 180 degrees (R180): the rails are shared (row boundary 0, 2, 4 .. on vss, 1, 3
    .. on vdd) and the chain runs as a serpentine (left to right, then right to left), so the
    last flop of a row sits under the first flop of the next one.
  * A row holds C flop positions (C even, 7.36 um each), with a tap cell at both ends and after
    every two positions (no diffusion further than one position, 7.4 um, from a tap; the kit's
    latch-up rule asks for 15 um). The row is a palindrome of widths, so the R180 rows put their
    cells on the same x positions. The buf_2 on dout takes the position after the last flop.
  * Left of the rows: met4 trunks vss, vdd (via stacks onto every rail) and clk (via3 onto the
    met3 clock track of every row).

Wiring (per row, in the row's own coordinates before rotation):
  * every cell pin (li1) is reached by an mcon + via1 stack on a met1 pad placed clear of the
    flop's own met1 (its two internal straps end at x = 4.97 um);
  * q_i -> D of the next flop in the row: met2, along y = 2.00 then down to D;
  * clk: met2 from each CLK pin down to the row's met3 clock track at y = 0.60;
  * every q_i goes up (via2) onto a met3 jog at y = 2.00 and (via3) onto its met4 stub; the stub
    runs straight up to the top edge of the cell. The stub of the flop in row r sits in slot r of
    its column (x = position + 0.40 + r * 0.70), so the stubs of one column never meet, and
    met4 carries nothing else over the rows;
  * the first flop of a row takes its D from the stub of the previous bit (met3 jog at y = 1.30
    and via3), and flop 0 from the din stub (slot R of column 0).

Pins, all at the TOP edge, all met4 (71/20) with a pin shape and text on 71/16 over the top
`PIN_LEN_UM` of the stub: q0..q<N-1>, din, dout (0.30 um stubs), clk (0.30 um), vdd and vss
(0.80 um). The top edge is made by the stubs alone (they end `TOP_MARGIN_UM` above the last
rail), so a parent drops a met4 column onto each from above without meeting other metal.

Run: python3 -m ibtessa.cells.scan_chain.layout N [--rows R]  -> build/layout/scan_chain_<N>.gds
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ibtessa import BUILD
from ibtessa.cells.scan_chain.devices import DOUT_BUF_CELL, FLOP_CELL, cell_name
from ibtessa.layout import LAYOUT_BUILD, MCON, VIA1, VIA2, VIA3, Canvas, write_gds
from ibtessa.tools import PDK, STDCELL_SPICE

KIT_GDS = PDK / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
TAP_CELL = "sky130_fd_sc_hd__tapvpwrvgnd_1"

SITE_W_UM = 0.46
ROW_H_UM = 2.72
CELL_W_UM = {FLOP_CELL: 7.36, DOUT_BUF_CELL: 1.84, TAP_CELL: 0.46}
POSITION_W_UM = CELL_W_UM[FLOP_CELL]
POSITIONS_PER_TAP = 2
RAIL_H_UM = 0.48
NWELL_OVERHANG_UM = 0.19   # the cells' n-well beyond their footprint (the cell's right edge)

# met3 levels in row coordinates (um): clock track, first-flop D jog, q jog
Y_CLK_UM, Y_D_UM, Y_Q_UM = 0.60, 1.30, 2.00
# pin access points (um, cell coordinates): inside the pin's li1 shape, met1 pad clear of the
# cell's own met1; the outputs at the q jog's level
ACCESS = {FLOP_CELL: {"CLK": (0.265, 1.19), "D": (1.51, 0.90), "Q": (7.05, Y_Q_UM)},
          DOUT_BUF_CELL: {"A": (0.265, 1.17), "X": (1.19, Y_Q_UM)}}

SLOT0_UM, SLOT_PITCH_UM = 0.40, 0.70      # met4 stub slots inside a 7.36 um position
MAX_ROWS = 9          # slots 0..9 (0.40..6.70 um) fit a position; row r uses slot r, din slot R
STUB_W_UM, POWER_W_UM = 0.30, 0.80
M2_W_UM, CLK_TRACK_W_UM = 0.20, 0.30
JOG_W_UM = 0.38       # met3 jogs as wide as the via3 pad (no notch between two pads)
PAD1_UM = 0.32        # met1/met2 pad of an mcon/via1 stack
PAD2_M2_UM, PAD2_M3_UM = 0.37, 0.33      # via2 pads
PAD3_M3_UM, PAD3_M4_UM = 0.38, 0.33      # via3 pads
MIN_PAD_UM = 0.50     # met2/met3 pad of a rail stack (met3 minimum area 0.24 um2)
MIN_JOG_UM = 0.60     # shortest met3 jog between via centres (0.98 x 0.38 um with its ends)
X_VSS_UM, X_VDD_UM, X_CLK_UM = -3.4, -2.2, -1.0   # trunk centres left of the rows
LEFT_EDGE_UM = X_VSS_UM - POWER_W_UM / 2 - 0.2
TOP_MARGIN_UM = 1.0   # stubs end this far above the last row boundary
PIN_LEN_UM = 0.6


@dataclass
class Plan:
    n: int                 # flops
    rows: int
    per_row: int           # positions per row (even)
    pos_x: list            # left edge of each position (um)
    tap_x: list            # left edge of each tap (um)
    width_um: float        # row width

    def place(self, k: int) -> tuple[int, int]:
        """(row, position) of chain element k (0..n-1 flops, n = dout buffer)."""
        r, j = divmod(k, self.per_row)
        return r, (j if r % 2 == 0 else self.per_row - 1 - j)

    def stub_x(self, k: int) -> float:
        """x of the met4 stub of element k (k = -1: din)."""
        if k < 0:
            return self.pos_x[0] + SLOT0_UM + self.rows * SLOT_PITCH_UM
        r, p = self.place(k)
        return self.pos_x[p] + SLOT0_UM + r * SLOT_PITCH_UM

    @property
    def height_um(self) -> float:
        return self.rows * ROW_H_UM

    @property
    def top_um(self) -> float:
        return self.height_um + TOP_MARGIN_UM


def default_rows(n: int) -> int:
    """About square, within the stub slots: 2 rows for N = 8, 3 for 25, 6 for 100, 9 for 200."""
    r = round(math.sqrt((n + 1) * ROW_H_UM / POSITION_W_UM))
    return max(1, min(MAX_ROWS, r))


def plan(n: int, rows: int | None = None) -> Plan:
    if n < 1:
        raise ValueError("a scan chain needs at least one flop")
    rows = rows or default_rows(n)
    if not 1 <= rows <= MAX_ROWS:
        raise ValueError(f"rows must be 1..{MAX_ROWS} (met4 stub slots per position)")
    per_row = math.ceil((n + 1) / rows)
    per_row += per_row % 2
    rows = math.ceil((n + 1) / per_row)
    pos_x, tap_x, x = [], [], 0.0
    for p in range(per_row):
        if p % POSITIONS_PER_TAP == 0:
            tap_x.append(x)
            x += CELL_W_UM[TAP_CELL]
        pos_x.append(x)
        x += POSITION_W_UM
    tap_x.append(x)
    x += CELL_W_UM[TAP_CELL]
    return Plan(n, rows, per_row, pos_x, tap_x, round(x, 3))


def row_trans(row: int, x_left: float, width: float) -> db.DTrans:
    """Transform of a cell of `width` whose footprint starts at x_left in `row`."""
    if row % 2 == 0:
        return db.DTrans(db.DTrans.R0, db.DVector(x_left, row * ROW_H_UM))
    return db.DTrans(db.DTrans.R180, db.DVector(x_left + width, (row + 1) * ROW_H_UM))


def row_y(row: int, y: float) -> float:
    return row * ROW_H_UM + y if row % 2 == 0 else (row + 1) * ROW_H_UM - y


def kit_cells(ly: db.Layout, names) -> dict[str, db.Cell]:
    """Copy the named kit cells (with their trees) from the kit's GDS into ly."""
    kit = db.Layout()
    kit.read(str(KIT_GDS))
    out = {}
    for name in names:
        src = kit.cell(name)
        if src is None:
            raise RuntimeError(f"{name} not in {KIT_GDS}")
        dst = ly.create_cell(name)
        dst.copy_tree(src)
        out[name] = dst
    return out


class Wiring:
    """Via stacks and wires on a Canvas (um)."""

    def __init__(self, cv: Canvas):
        self.cv = cv

    def pin_stack(self, x, y):
        """li1 pin -> met2: mcon + via1 on square met1/met2 pads."""
        cv = self.cv
        cv.cbox("mcon", x, y, MCON, MCON)
        cv.cbox("m1", x, y, PAD1_UM, PAD1_UM)
        cv.cbox("via1", x, y, VIA1, VIA1)
        cv.cbox("m2", x, y, PAD1_UM, PAD1_UM)

    def via2(self, x, y):
        self.cv.cbox("via2", x, y, VIA2, VIA2)
        self.cv.cbox("m2", x, y, PAD2_M2_UM, PAD2_M2_UM)
        self.cv.cbox("m3", x, y, PAD2_M3_UM, PAD2_M3_UM)

    def via3(self, x, y):
        self.cv.cbox("via3", x, y, VIA3, VIA3)
        self.cv.cbox("m3", x, y, PAD3_M3_UM, PAD3_M3_UM)
        self.cv.cbox("m4", x, y, PAD3_M4_UM, PAD3_M4_UM)

    def rail_stack(self, x, y):
        """met1 rail -> met4: via1, via2, via3 stacked (met2/met3 pads of minimum area)."""
        self.cv.cbox("via1", x, y, VIA1, VIA1)
        self.cv.cbox("m1", x, y, PAD1_UM, PAD1_UM)
        self.via2(x, y)
        self.via3(x, y)
        self.cv.cbox("m2", x, y, MIN_PAD_UM, MIN_PAD_UM)
        self.cv.cbox("m3", x, y, MIN_PAD_UM, MIN_PAD_UM)

    def jog(self, x_from, x_to, y):
        """met3 jog from a via2 at x_from to a via3 at x_to; a short one is lengthened at the
        x_from end (away from x_to) to the met3 minimum area."""
        if abs(x_to - x_from) < MIN_JOG_UM:
            x_from = x_to - MIN_JOG_UM if x_from <= x_to else x_to + MIN_JOG_UM
        self.hwire("m3", x_from, x_to, y, JOG_W_UM)

    def hwire(self, layer, x1, x2, y, w):
        self.cv.box(layer, min(x1, x2) - w / 2, y - w / 2, max(x1, x2) + w / 2, y + w / 2)

    def vwire(self, layer, x, y1, y2, w):
        self.cv.box(layer, x - w / 2, min(y1, y2) - w / 2, x + w / 2, max(y1, y2) + w / 2)

    def pin(self, name, x, y_top, w):
        """met4 pin shape + text over the top PIN_LEN_UM of a stub ending at y_top."""
        self.cv.box("m4pin", x - w / 2, y_top - PIN_LEN_UM, x + w / 2, y_top)
        self.cv.cell.shapes(self.cv.layer("m4pin")).insert(
            db.DText(name, db.DTrans(db.DVector(x, y_top - PIN_LEN_UM / 2))))


def draw(n: int, rows: int | None = None):
    """The layout in a fresh klayout.db Layout -> (layout, top cell, plan, pin table, links);
    links[i] = (x of q<i>, x of the next D, y) of the met2 wire q<i> -> D in one row."""
    pl = plan(n, rows)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell_name(n))
    kit = kit_cells(ly, (FLOP_CELL, DOUT_BUF_CELL, TAP_CELL))
    cv = Canvas(ly, top)
    w = Wiring(cv)
    y_top = pl.top_um

    def put(cell, row, x_left):
        t = row_trans(row, x_left, CELL_W_UM[cell])
        top.insert(db.DCellInstArray(kit[cell].cell_index(), t))
        return t

    # taps in every row, the chain elements in serpentine order
    for r in range(pl.rows):
        for x in pl.tap_x:
            put(TAP_CELL, r, x)
    trans = []
    for k in range(n + 1):
        r, p = pl.place(k)
        cell = FLOP_CELL if k < n else DOUT_BUF_CELL
        x_left = pl.pos_x[p] if r % 2 == 0 else pl.pos_x[p] + POSITION_W_UM - CELL_W_UM[cell]
        trans.append(put(cell, r, x_left))

    def access(k, pin):
        cell = FLOP_CELL if k < n else DOUT_BUF_CELL
        pt = trans[k] * db.DPoint(*ACCESS[cell][pin])
        return pt.x, pt.y

    # rails: met1 along every row boundary, out to the trunks on the left
    for b in range(pl.rows + 1):
        cv.box("m1", LEFT_EDGE_UM, b * ROW_H_UM - RAIL_H_UM / 2, pl.width_um,
               b * ROW_H_UM + RAIL_H_UM / 2)
        w.rail_stack(X_VSS_UM if b % 2 == 0 else X_VDD_UM, b * ROW_H_UM)
    for x, y0 in ((X_VSS_UM, 0.0), (X_VDD_UM, ROW_H_UM)):
        cv.box("m4", x - POWER_W_UM / 2, y0 - MIN_PAD_UM / 2, x + POWER_W_UM / 2, y_top)
    # clock: a met3 track per row, joined by the met4 trunk
    for r in range(pl.rows):
        y = row_y(r, Y_CLK_UM)
        w.hwire("m3", X_CLK_UM, pl.width_um - CELL_W_UM[TAP_CELL], y, CLK_TRACK_W_UM)
        w.via3(X_CLK_UM, y)
    w.vwire("m4", X_CLK_UM, row_y(0, Y_CLK_UM), y_top - STUB_W_UM / 2, STUB_W_UM)

    def stub(k, x_from, y):
        """met3 jog at y from x_from to the stub of element k, via3, met4 stub to the top."""
        xs = pl.stub_x(k)
        w.via2(x_from, y)
        w.jog(x_from, xs, y)
        w.via3(xs, y)
        w.vwire("m4", xs, y, y_top - STUB_W_UM / 2, STUB_W_UM)

    links = {}
    for k in range(n + 1):
        r, _ = pl.place(k)
        first_in_row = k % pl.per_row == 0
        d_pin = "D" if k < n else "A"
        dx, dy = access(k, d_pin)
        w.pin_stack(dx, dy)
        if first_in_row:   # D from the stub of the previous bit (din for flop 0)
            y = row_y(r, Y_D_UM)
            w.vwire("m2", dx, dy, y, PAD2_M2_UM)
            xs = pl.stub_x(k - 1)
            w.via2(dx, y)
            w.jog(dx, xs, y)
            w.via3(xs, y)
            if k == 0:
                w.vwire("m4", xs, y, y_top - STUB_W_UM / 2, STUB_W_UM)
        else:   # q_{k-1} -> D on met2 (the previous element is in this row)
            qx, qy = access(k - 1, "Q")
            w.hwire("m2", qx, dx, qy, M2_W_UM)
            w.vwire("m2", dx, qy, dy, M2_W_UM)
            links[k - 1] = (round(qx, 3), round(dx, 3), round(qy, 3))
        if k < n:
            cx, cy = access(k, "CLK")
            w.pin_stack(cx, cy)
            w.vwire("m2", cx, cy, row_y(r, Y_CLK_UM), PAD2_M2_UM)
            w.via2(cx, row_y(r, Y_CLK_UM))
            qx, qy = access(k, "Q")
            w.pin_stack(qx, qy)
            stub(k, qx, qy)
        else:
            xx, xy = access(k, "X")
            w.pin_stack(xx, xy)
            stub(k, xx, xy)

    pins = {f"q{i}": (pl.stub_x(i), STUB_W_UM) for i in range(n)}
    pins.update({"din": (pl.stub_x(-1), STUB_W_UM), "dout": (pl.stub_x(n), STUB_W_UM),
                 "clk": (X_CLK_UM, STUB_W_UM), "vdd": (X_VDD_UM, POWER_W_UM),
                 "vss": (X_VSS_UM, POWER_W_UM)})
    for name, (x, wid) in pins.items():
        w.pin(name, x, y_top, wid)
    return ly, top, pl, pins, links


def build(n: int, rows: int | None = None, out: Path | None = None) -> Path:
    """Write build/layout/scan_chain_<n>.gds and a .json beside it (plan, pins, size, links)."""
    ly, top, pl, pins, links = draw(n, rows)
    gds = write_gds(ly, Path(out or LAYOUT_BUILD / f"{cell_name(n)}.gds"))
    bb = top.dbbox()
    meta = {"cell": top.name, "n": n, "rows": pl.rows, "per_row": pl.per_row,
            "bbox": [bb.left, bb.bottom, bb.right, bb.top],
            "width_um": round(bb.width(), 3), "height_um": round(bb.height(), 3),
            "pins": {k: {"layer": "met4", "edge": "top", "x_um": round(x, 3), "width_um": wid,
                         "y_top_um": round(pl.top_um, 3)} for k, (x, wid) in pins.items()},
            "links": {str(i): v for i, v in links.items()}, "m2_w_um": M2_W_UM}
    gds.with_suffix(".json").write_text(json.dumps(meta, indent=1))
    return gds


def kit_subckt(name: str) -> str:
    """The `.subckt name ... .ends` text of a standard cell, read from the kit's SPICE."""
    lines, inside = [], False
    for line in STDCELL_SPICE.read_text().splitlines():
        t = line.split()
        if t[:2] == [".subckt", name]:
            inside = True
        if inside:
            lines.append(line)
            if t and t[0].lower() == ".ends":
                return "\n".join(lines) + "\n"
    raise RuntimeError(f"no .subckt {name} in {STDCELL_SPICE}")


def lvs_schematic(n: int, chain_spice: Path | None = None, out: Path | None = None) -> Path:
    """The schematic side of the LVS: the compiled chain (`chain_spice`, default the one
    ibtessa.cells.scan_chain.schematic writes, as `compile` does) after the kit's own subckts of
    the flop and the buffer (read from $PDK_ROOT at build time), so that netgen compares the
    transistors of every standard cell, not just its pins."""
    from ibtessa.cells.scan_chain.schematic import write_spice
    chain_spice = Path(chain_spice or write_spice(n))
    out = Path(out or BUILD / "signoff" / cell_name(n) / f"{cell_name(n)}_lvs_sch.spice")
    out.parent.mkdir(parents=True, exist_ok=True)
    text = (f"* LVS schematic of {cell_name(n)}: kit subckts from {STDCELL_SPICE}, then {chain_spice}\n"
            + kit_subckt(FLOP_CELL) + kit_subckt(DOUT_BUF_CELL) + chain_spice.read_text())
    out.write_text(text)
    return out


def n_bits(cell: str) -> int:
    import re
    m = re.fullmatch(r"scan_chain_(\d+)", cell)
    if not m:
        raise SystemExit(f"not a scan chain cell: {cell}")
    return int(m.group(1))


def build_cell(cell: str) -> tuple[Path, str]:
    return build(n_bits(cell)), cell


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("n", type=int)
    ap.add_argument("--rows", type=int)
    a = ap.parse_args()
    print(build(a.n, a.rows))
