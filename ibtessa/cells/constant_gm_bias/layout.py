"""Layout of `constant_gm_bias` and of the bias-tree branch `bias_branch`, generated FROM each
block's device list (devices(), PINS): every W/L/nf is read from there and the devices are
grouped into rows by their connections, so a revised device list gives a revised layout.

Rows (bottom to top); devices are put in groups by their connections:
  nmir   nfets with G = vbn1 (not diode-connected) and the finger size of the first such device
         with S = vss (M1, M2 whose source is R_B's top, M14)
  ncas   nfets with G = vbn2 (not diode-connected), same finger size as nmir (M3, M4, M13)
  misc   three groups side by side: nmisc, the other nfets (M11 vbn2 diode, start-up MS2..MS4);
         res, the res_high_po R_B as one device of the schematic's W and L; pmisc, the other
         pfets (M12 vbp2 diode, start-up pull-up MS1)
  pcas   pfets with G = vbp2 (not diode-connected), finger size of pmir (M7, M8, M10, M17, M18)
  pmir   pfets with S = vdd, G = vbp1 (M5, M6, M9, M15, M16)
         (pcas and pmir of at most MERGE_UNITS fingers together, as in the bias-tree branch,
         share one common-centroid row: DUM MC MS MS MC DUM)
Every device is one or more Magic sky130 gencells (guard ring on: p-tap ring for nfets and the
resistor, n-tap ring for pfets, each tied to the device's body net).

Matching: in the matched rows (nmir, ncas, pcas, pmir) every device is split into its nf fingers
(one nf=1 unit each, W/nf wide); half of each device's units are spread evenly over the left half
row (targets (k + 1/2)/n) and the right half is the mirror image, so every device of the row has
its centroid on the row centre (common centroid, interdigitated: M2's 16 units around M1's and
M14's 2 each). A device with an odd unit count puts its last unit in the middle. Every matched
row has a dummy at each end (a copy of the end unit, all terminals on its body net: vss, vdd),
and the resistor a dummy resistor on each side (ends and body on vss); the unmatched diodes and
start-up devices of the misc row have none. Dummies are not in the schematic:
LVS drops layout devices whose terminals all sit on one net (ibtessa.signoff.lvs drop_shorted_dummies).
Guard rings: besides each device's own ring, a p+ substrate tap ring (vss) surrounds the whole
cell (no gap; tied to the vss trunk).

Routing (as the transconductor): each row has a band of met3 tracks below (source stripes,
bodies) and above (drain stripes, gates); every stripe, gate and body goes to its track by an
m2 riser + via2. Nets on more than one track run to one met4 trunk each at the right (via3);
pins are met4 pin shapes with texts (71/16) on the pin trunks. Internal nets carry met3 texts.

Run: python3 -m ibtessa.cells.constant_gm_bias.layout [constant_gm_bias|bias_branch]
     -> build/layout/<cell>.gds (+ .json: bounding box, rows, riser coordinates)
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import klayout.db as db

from ibtessa.cells.transconductor.layout import (LBL, GridCanvas, PlacedRes, Unit, dummy_of,
                                                 spread)
from ibtessa.layout import LAYOUT_BUILD, MCON, VIA1, Mos, PlacedMos, gencells, import_cell, write_gds

GAP = 1.6            # between device bounding boxes (um): n-well spacing 1.27 with margin
TRACK_W, TRACK_P = 0.4, 0.7     # met3 tracks
TRUNK_W, TRUNK_P = 0.45, 0.9    # met4 trunks
BAND_GAP = 1.0       # device bbox -> first track
ROW_GAP = 1.2        # band -> band of the next row
RING_GAP, RING_W = 1.0, 0.45    # layout -> outer p-tap ring, its width
ROW_ORDER = ["nmir", "ncas", "misc", "pcas", "pmir"]
MISC_GROUPS = ("nmisc", "res", "pmisc")   # side by side in the misc row
MERGE_UNITS = 8      # pcas and pmir with at most this many units together share one row
MATCHED = {"nmir", "ncas", "pcas", "pmir"}
RES_W = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
CELLS = ("constant_gm_bias", "bias_branch")


def _finger(d):
    return (round(float(d.W) / int(d.nf), 4), float(d.L))


def roles(devs) -> dict[str, str]:
    """device name -> row, from the connections (see the module docstring)."""
    out = {}
    fets = [d for d in devs if d.kind in ("nfet", "pfet")]
    nref = next((d for d in fets if d.kind == "nfet" and d.pins["S"] == "vss"
                 and d.pins["G"] == "vbn1" and d.pins["D"] != "vbn1"), None)
    pref = next((d for d in fets if d.kind == "pfet" and d.pins["S"] == "vdd"
                 and d.pins["G"] == "vbp1"), None)
    for d in devs:
        p = d.pins
        if d.kind == "res":
            out[d.name] = "res"
            continue
        diode = p["D"] == p["G"]
        if d.kind == "nfet":
            same = nref is not None and _finger(d) == _finger(nref)
            if same and p["G"] == "vbn1" and not diode:
                out[d.name] = "nmir"
            elif same and p["G"] == "vbn2" and not diode:
                out[d.name] = "ncas"
            else:
                out[d.name] = "nmisc"
        else:
            same = pref is not None and _finger(d) == _finger(pref)
            if same and p["S"] == "vdd" and p["G"] == "vbp1" and not diode:
                out[d.name] = "pmir"
            elif same and p["G"] == "vbp2" and not diode:
                out[d.name] = "pcas"
            else:
                out[d.name] = "pmisc"
    return out


def fet_units(d, split: bool) -> list[Unit]:
    """The units of a fet: its nf fingers as nf=1 units (split), or one unit per multiplier."""
    p = d.pins
    nets = dict(up=p["D"], down=p["S"], gate=p["G"], body=p["B"])
    W, nf, m = float(d.W), int(d.nf), int(d.m or 1)
    if split:
        return [Unit(f"{d.name}_f{k}", d.name, d.kind, W / nf, float(d.L), 1, dict(nets))
                for k in range(nf * m)]
    return [Unit(d.name if m == 1 else f"{d.name}_u{k}", d.name, d.kind, W, float(d.L), nf, dict(nets))
            for k in range(m)]


def res_units(d) -> list[Unit]:
    """R_B as one gencell of the schematic's W and L (not segmented: every res_high_po instance
    carries its own end resistance in the kit model, so series segments of the same total l
    measured -11.8 % bias current at tt/27 against the schematic)."""
    W = 0.35 if d.W is None else float(d.W)
    return [Unit(d.name, d.name, "res", W, float(d.L), 1,
                 dict(up=d.pins["P"], down=d.pins["M"], body=d.pins["B"]))]


def arrange_cc(devs) -> list[Unit]:
    """Common-centroid row: each device's units split in two halves; left half spread evenly,
    right half its mirror image; odd leftovers in the middle."""
    pools = {d.name: fet_units(d, split=True) for d in devs}
    seq = spread([(d.name, len(pools[d.name]) // 2) for d in devs if len(pools[d.name]) >= 2])
    left, right = [], []
    for n in seq:
        left.append(pools[n].pop(0))
        right.append(pools[n].pop(0))
    mid = [u for d in devs for u in pools[d.name]]
    return left + mid + right[::-1]


def plan(devs) -> list[tuple[str, list[Unit]]]:
    """[(row, units left to right incl. the end dummies)], bottom row first. The misc row holds
    the groups nmisc, res, pmisc side by side; the resistor has a dummy on each side."""
    rl = roles(devs)
    by = {}
    for d in devs:
        by.setdefault(rl[d.name], []).append(d)
    # small pfet mirror + cascode (the bias-tree branch): one common-centroid row of both
    nunits = sum(int(d.nf) * int(d.m or 1) for g in ("pcas", "pmir") for d in by.get(g, []))
    if "pcas" in by and "pmir" in by and nunits <= MERGE_UNITS:
        by["pmir"] = by.pop("pcas") + by["pmir"]
    rows = []
    for r in ROW_ORDER:
        us = []
        for g in (MISC_GROUPS if r == "misc" else (r,)):
            if g not in by:
                continue
            if g in MATCHED:
                gs = arrange_cc(by[g])
            elif g == "res":
                gs = [u for d in by[g] for u in res_units(d)]
            else:   # unmatched fets (diodes, start-up): no dummies
                us += [u for d in by[g] for u in fet_units(d, split=False)]
                continue
            us += [dummy_of(gs[0], f"_{g}L")] + gs + [dummy_of(gs[-1], f"_{g}R")]
        if us:
            rows.append((r, us))
    return rows


def ukey(u) -> str:
    return "_".join(str(x).replace(".", "p") for x in (u.kind, round(u.W / u.nf, 4), u.L, u.nf))


def gen_specs(rows) -> dict:
    specs = {}
    for _, us in rows:
        for u in us:
            k = ukey(u)
            if k in specs:
                continue
            if u.kind == "res":
                cls = RES_W[round(u.W, 2)]
                specs[k] = (f"sky130::sky130_fd_pr__res_high_po_{cls}",
                            dict(w=f"{u.W:g}", l=f"{u.L:g}", guard=1))
            else:
                specs[k] = (f"sky130::sky130_fd_pr__{u.kind}_01v8",
                            dict(w=f"{u.W / u.nf:g}", l=f"{u.L:g}", nf=u.nf, guard=1, full_metal=1))
    return specs


def block(cell: str):
    if cell == "constant_gm_bias":
        from ibtessa.cells.constant_gm_bias import devices as m
        return m.devices(), [p for p, _ in m.PINS]
    if cell == "bias_branch":
        from ibtessa.cells.bias_branch import devices as m
        return m.devices(), [p for p, _ in m.PINS]
    raise SystemExit(f"unknown cell {cell} (one of {', '.join(CELLS)})")


def build(cell: str = "constant_gm_bias", out: Path | None = None, devs=None) -> Path:
    """Generate, place and wire `cell`; write GDS (+ .json meta). devs: a device list to use
    instead of the block's devices() (tests)."""
    d0, pins = block(cell)
    devs = devs if devs is not None else d0
    out = Path(out or LAYOUT_BUILD / f"{cell}.gds")
    rows = plan(devs)
    gds = gencells(gen_specs(rows))

    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)
    cv = GridCanvas(ly, top)
    cells, mos = {}, {}
    for k, p in gds.items():
        cells[k] = import_cell(ly, p)
        if not k.startswith("res"):
            mos[k] = Mos.of(ly, cells[k])

    # rows are centred on the widest one
    def row_w(us):
        return sum(cells[ukey(u)].dbbox().width() for u in us) + GAP * (len(us) - 1)
    wmax = max(row_w(us) for _, us in rows)

    bands, meta_rows, risers, y = [], [], {}, 0.0
    for r, us in rows:
        bot = sorted({u.nets["down"] for u in us} | {u.nets["body"] for u in us})
        topn = sorted({u.nets["up"] for u in us} | {u.nets["gate"] for u in us if "gate" in u.nets})
        bot_y = {n: y + TRACK_W / 2 + i * TRACK_P for i, n in enumerate(bot)}
        y_dev = y + len(bot) * TRACK_P + BAND_GAP
        geos = [cells[ukey(u)].dbbox() for u in us]
        hmax = max(g.height() for g in geos)
        x = (wmax - row_w(us)) / 2
        prs = []
        for u, g in zip(us, geos):
            x0, y0 = x - g.left, y_dev - g.bottom
            if u.kind == "res":
                p = PlacedRes(cv, cells[ukey(u)], x0, y0)
            else:
                p = PlacedMos(cv, mos[ukey(u)], x0, y0, u.name)
            prs.append((u, p))
            x = x0 + g.right + GAP
        y_top = y_dev + hmax + BAND_GAP
        top_y = {n: y_top + TRACK_W / 2 + i * TRACK_P for i, n in enumerate(topn)}
        xs = {}
        for u, p in prs:
            p.route_sd(top_y[u.nets["up"]], bot_y[u.nets["down"]])
            if u.kind != "res":
                p.route_gate(top_y[u.nets["gate"]])
            p.route_body(bot_y[u.nets["body"]])
            rz = dict(body=[p.bx, (p.body_y[0] + p.body_y[1]) / 2, bot_y[u.nets["body"]]], sd=[])
            for kind, xx, ylo, yhi in p.sd:
                band = "t" if kind == "up" else "b"
                net = u.nets["up"] if kind == "up" else u.nets["down"]
                xs.setdefault((band, net), []).append(xx)
                rz["sd"].append([kind, xx, ylo, yhi, top_y[net] if kind == "up" else bot_y[net]])
            if u.kind != "res":
                xs.setdefault(("t", u.nets["gate"]), []).append(p.gx)
                rz["gate"] = [p.gx, (p.gate_y[0] + p.gate_y[1]) / 2, top_y[u.nets["gate"]]]
            xs.setdefault(("b", u.nets["body"]), []).append(p.bx)
            risers[u.name] = rz
        tracks = [(n, yy, xs.get(("b", n), [])) for n, yy in bot_y.items()]
        tracks += [(n, yy, xs.get(("t", n), [])) for n, yy in top_y.items()]
        bands.append(dict(row=r, tracks=tracks))
        meta_rows.append(dict(row=r, units=[u.name for u in us],
                              origins={u.name: [p.x0, p.y0] for u, p in prs}))
        y = y_top + len(topn) * TRACK_P + ROW_GAP

    # ---- trunks: pins and every net on more than one track
    count = {}
    for b in bands:
        for n, _, _ in b["tracks"]:
            count[n] = count.get(n, 0) + 1
    trunk_nets = list(pins) + sorted(n for n, k in count.items() if k > 1 and n not in pins)
    x_right = wmax + 1.5
    trunk_x = {n: x_right + TRUNK_W / 2 + i * TRUNK_P for i, n in enumerate(trunk_nets)}
    ys_net = {}
    for b in bands:
        for n, yy, xl in b["tracks"]:
            if n in trunk_x:
                x1, x2 = min(xl) - 0.3, trunk_x[n] + 0.3
                cv.cbox("via3", trunk_x[n], yy, 0.2, 0.2)
                ys_net.setdefault(n, []).append(yy)
            else:
                x1, x2 = min(xl) - 0.3, max(xl) + 0.3
                x2 = max(x2, x1 + 1.0)      # met3 minimum area 0.24 um2
            cv.box("m3", x1, yy - TRACK_W / 2, x2, yy + TRACK_W / 2)
            if n not in pins:
                top.shapes(ly.layer(*LBL)).insert(db.DText(n, db.DTrans(db.DVector(x1 + 0.2, yy))))
    y_lo = -RING_GAP
    y_hi = y - ROW_GAP + 1.0

    # ---- outer p+ substrate tap ring (vss), tied to the foot of the vss trunk
    inner = db.DBox(-RING_GAP, y_lo - 0.5, max(trunk_x.values()) + TRUNK_W / 2 + RING_GAP, y_hi + RING_GAP)
    outer = inner.enlarged(RING_W, RING_W)
    ring = db.Region(outer.to_itype(ly.dbu)) - db.Region(inner.to_itype(ly.dbu))
    for lay in ("tap", "li"):
        top.shapes(cv.layer(lay)).insert(ring)
    imp = (db.Region(outer.enlarged(0.125, 0.125).to_itype(ly.dbu))
           - db.Region(inner.enlarged(-0.125, -0.125).to_itype(ly.dbu)))
    top.shapes(cv.layer("psdm")).insert(imp)
    mid = dict(l=(inner.left + outer.left) / 2, r=(inner.right + outer.right) / 2,
               b=(inner.bottom + outer.bottom) / 2, t=(inner.top + outer.top) / 2)
    yy = outer.bottom + 0.6
    while yy < outer.top - 0.6:
        cv.cbox("licon", mid["l"], yy, 0.17, 0.17)
        cv.cbox("licon", mid["r"], yy, 0.17, 0.17)
        yy += 0.5
    xx = outer.left + 0.6
    while xx < outer.right - 0.6:
        cv.cbox("licon", xx, mid["b"], 0.17, 0.17)
        cv.cbox("licon", xx, mid["t"], 0.17, 0.17)
        xx += 0.5
    # tie: mcon + via1 + via2 + via3 stack on the ring's bottom side, under the vss trunk (the
    # only connection of vss in a cell without nfets: the bias-tree branch)
    if "vss" in trunk_x:
        tx, ty = trunk_x["vss"], mid["b"]
        cv.cbox("mcon", tx, ty, MCON, MCON)
        cv.cbox("m1", tx, ty, 0.32, 0.32)
        cv.cbox("via1", tx, ty, VIA1, VIA1)
        cv.cbox("m2", tx, ty, 0.37, 0.37)
        cv.cbox("via2", tx, ty, 0.2, 0.2)
        cv.cbox("m3", tx, ty, 0.6, 0.6)      # met3 minimum area
        cv.cbox("via3", tx, ty, 0.2, 0.2)
        ys_net.setdefault("vss", []).append(ty)

    for n, tx in trunk_x.items():
        ys = ys_net.get(n)
        if not ys:
            raise RuntimeError(f"{cell}: pin {n} is on no track (nothing in the layout connects it)")
        ya = min(ys) - 0.3
        yb = y_hi if n in pins else max(ys) + 0.3
        cv.box("m4", tx - TRUNK_W / 2, ya, tx + TRUNK_W / 2, yb)
        if n in pins:
            cv.label("m4pin", n, tx, yb - 0.4, TRUNK_W, 0.6)

    path = write_gds(ly, out)
    bb = top.dbbox()
    meta = dict(cell=cell, bbox=[bb.left, bb.bottom, bb.right, bb.top], rows=meta_rows,
                risers=risers, ring=[outer.left, outer.bottom, outer.right, outer.top])
    path.with_suffix(".json").write_text(json.dumps(meta, indent=1))
    return path


def build_cell(cell: str) -> tuple[Path, str]:
    if cell not in CELLS:
        raise SystemExit(f"unknown cell {cell} (one of {', '.join(CELLS)})")
    return build(cell), cell


def plant_open(gds, unit: str, terminal: str = "gate", out: Path | None = None) -> Path:
    """Planted fault on a COPY: cut the m2 riser that brings `terminal` ('gate', 'body', or
    'sd<k>' for the k-th source/drain stripe) of placed unit `unit` to its met3 track, so that
    the net is opened there. Returns the faulty copy (build/faults/bias_open_<unit>_<terminal>/)."""
    from ibtessa.signoff.faults import FAULTS
    gds = Path(gds)
    meta = json.loads(gds.with_suffix(".json").read_text())
    rz = meta["risers"][unit]
    if terminal.startswith("sd"):
        _, x, ylo, yhi, track = rz["sd"][int(terminal[2:])]
        y0 = (ylo + yhi) / 2
    else:
        x, y0, track = rz[terminal]
    ycut = (y0 + track) / 2
    dst = Path(out or FAULTS / f"bias_open_{unit}_{terminal}" / gds.name)
    dst.parent.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(meta["cell"])
    m2 = top.shapes(ly.layer(69, 20))
    cut = db.DBox(x - 0.2, ycut - 0.3, x + 0.2, ycut + 0.3).to_itype(ly.dbu)
    reg = db.Region(m2) - db.Region(cut)
    m2.clear()
    m2.insert(reg)
    ly.write(str(dst))
    return dst


if __name__ == "__main__":
    c = sys.argv[1] if len(sys.argv) > 1 else "constant_gm_bias"
    for r, us in plan(block(c)[0]):
        print(r, " ".join(u.name for u in us))
    print(build(c))
