"""Layout of `transmission_gate` (pins a b en vdd vss), matching xschem/transmission_gate.sch.

Devices (sizes read from devices.DEVICES, the schematic's source):
  MN  nfet (a-b, gate en, body pb) inside a deep n-well: its guard ring is the p-tap of the
      isolated p-well (net pb); the deep n-well has an n-well ring tied to vdd by an n-tap.
  MP  pfet (a-b, gate en_b, body nb): its guard ring is the n-tap of its own n-well (net nb).
  MNt1/MNt2/MIn nfets in the substrate (guard ring = p-tap to vss),
  MPt1/MPt2/MIp pfets in n-wells tied to vdd (guard ring = n-tap).
Floorplan: one row of devices; m3 tracks above (nb pb en_b en a, a outermost) and below (vdd vss b, b outermost) the row;
every S/D stripe, gate and body goes to its track by an m2 riser + via2. Pins: met3 pin shapes
with texts on 70/16 on the a, b, en, vdd, vss tracks.

Sized variants transmission_gate_n<Wn>p<Wp> (build_sized, below): a compact layout with metal-1
tracks and no metal 3, to sit under a MiM array (capacitor-array bit switches) or in the CAB
(routing switch).

Run: python3 -m ibtessa.cells.transmission_gate.layout [cell]  -> build/layout/<cell>.gds
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import klayout.db as db

from ibtessa.layout import (LAYOUT_BUILD, MCON, Canvas, Mos, PlacedMos, gencells, import_cell,
                            write_gds)

CELL = "transmission_gate"
PINS = ["a", "b", "en", "vdd", "vss"]


def device_table():
    """(name, kind, up-net, down-net, gate, body, W_total, L, nf) in schematic terms."""
    from ibtessa.cells.transmission_gate.devices import DEVICES
    return device_table_of(DEVICES)


# innermost first; a and b outermost so that a parent can drop onto them from outside
TOP_TRACKS = [("nb", 0.5), ("pb", 0.5), ("en_b", 0.5), ("en", 0.5), ("a", 1.0)]
BOT_TRACKS = [("vdd", 0.6), ("vss", 0.6), ("b", 1.0)]
GAP = 1.6          # between device bounding boxes (um)
DNW_HOLE = 0.6     # isolated p-well ring -> n-well ring inner edge
DNW_ENC = 1.03     # n-well ring overlaps the deep n-well by this inside (nwell.6?)
NW_OVER = 0.4      # n-well ring outer edge beyond the deep n-well


def build(out: Path | None = None, w_override: dict | None = None, name: str = CELL) -> Path:
    """Generate the device cells with Magic, place and wire them; write GDS (top cell `name`).
    w_override: {device name: per-finger w (um)} -- used by the planted-fault test only."""
    out = Path(out or LAYOUT_BUILD / f"{CELL}.gds")
    devs = device_table()
    specs = {}
    for d in devs:
        w = (w_override or {}).get(d["name"], d["W"] / d["nf"])
        gen = "sky130::sky130_fd_pr__%s_01v8" % d["kind"]
        specs[d["name"]] = (gen, dict(w=f"{w:g}", l=f"{d['L']:g}", nf=d["nf"], guard=1,
                                      full_metal=1))
    gds = gencells(specs)

    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    cv = Canvas(ly, top)
    placed = {}
    x = 0.0
    for d in devs:
        cell = import_cell(ly, gds[d["name"]])
        m = Mos.of(ly, cell)
        margin = (DNW_HOLE + DNW_ENC + NW_OVER) if d["name"] == "MN" else 0.0
        x0 = x + margin - m.bbox.left
        placed[d["name"]] = PlacedMos(cv, m, x0, 0.0, d["name"])
        x = x0 + m.bbox.right + margin + (4.6 if d["name"] == "MN" else GAP)

    # deep n-well + n-well ring (vdd) around MN
    mn = placed["MN"]
    bx1, bx2 = mn.xspan()
    by1, by2 = mn.yspan()
    hole = db.DBox(bx1 - DNW_HOLE, by1 - DNW_HOLE, bx2 + DNW_HOLE, by2 + DNW_HOLE)
    dnw = hole.enlarged(DNW_ENC, DNW_ENC)
    ring = dnw.enlarged(NW_OVER, NW_OVER)
    cv.box("dnwell", dnw.left, dnw.bottom, dnw.right, dnw.top)
    rr = db.Region(db.DBox(ring).to_itype(ly.dbu)) - db.Region(hole.to_itype(ly.dbu))
    top.shapes(cv.layer("nwell")).insert(rr)
    # n-tap on the right side of the ring
    ntx, nty = (hole.right + ring.right) / 2, 0.0
    cv.cbox("tap", ntx, nty, 0.53, 0.53)
    cv.cbox("nsdm", ntx, nty, 0.78, 0.78)
    cv.cbox("licon", ntx, nty, 0.17, 0.17)
    cv.cbox("li", ntx, nty, 0.33, 0.33)
    cv.cbox("mcon", ntx, nty, MCON, MCON)
    cv.cbox("m1", ntx, nty, 0.41, 0.41)
    cv.cbox("via1", ntx, nty, 0.15, 0.15)
    cv.cbox("m2", ntx, nty, 0.32, 0.32)

    # tracks
    ytop = max(ring.top, max(p.yspan()[1] for p in placed.values())) + 1.0
    ybot = min(ring.bottom, min(p.yspan()[0] for p in placed.values())) - 1.0
    tracks, y = {}, ytop
    for net, w in TOP_TRACKS:
        tracks[net] = (y + w / 2, w)
        y += w + 0.45
    y = ybot
    for net, w in BOT_TRACKS:
        tracks[net] = (y - w / 2, w)
        y -= w + 0.45
    xs = {n: [] for n in tracks}
    for d in devs:
        p = placed[d["name"]]
        p.route_sd(tracks[d["up"]][0], tracks[d["down"]][0])
        p.route_gate(tracks[d["gate"]][0])
        p.route_body(tracks[d["body"]][0])
        for kind, xx, _, _ in p.sd:
            xs[d["up"] if kind == "up" else d["down"]].append(xx)
        xs[d["gate"]].append(p.gx)
        xs[d["body"]].append(p.bx)
    # vdd riser from the deep-n-well ring tap
    yv = tracks["vdd"][0]
    cv.box("m2", ntx - 0.14, yv - 0.185, ntx + 0.14, nty + 0.16)
    cv.cbox("via2", ntx, yv, 0.2, 0.2)
    xs["vdd"].append(ntx)
    x_left = min(min(v) for v in xs.values() if v) - 1.5
    x_right = max(max(v) for v in xs.values() if v) + 0.3
    spans = {}
    for net, (yc, w) in tracks.items():
        if not xs[net]:
            continue
        x1, x2 = min(xs[net]) - 0.3, max(xs[net]) + 0.3
        if net in PINS:  # pin tracks span the whole cell, so that a parent can abut / drop anywhere
            x1, x2 = x_left, x_right
        spans[net] = (x1, x2)
        cv.box("m3", x1, yc - w / 2, x2, yc + w / 2)
        if net in PINS:
            cv.label("m3pin", net, x1 + 0.4, yc, 0.6, min(w, 0.5))
    path = write_gds(ly, out)
    meta = dict(cell=name, tracks={k: list(v) for k, v in tracks.items()}, spans=spans,
                risers={n: dict(gate=placed[n].gx, body=placed[n].bx, gate_y=placed[n].gate_y)
                        for n in placed})
    path.with_suffix(".json").write_text(json.dumps(meta, indent=1))
    return path


# ------------------------------------------------------------------ sized gates (compact, m1 tracks)
# The sized variants transmission_gate_n<Wn>p<Wp> are drawn to sit UNDER a MiM array: no metal 3
# (the MiM bottom plates); tracks in metal 1, every riser in metal 2 ending on its track with a
# via1. One device row:  MIn MNt2 MNt1 (substrate, vss) | MN in its deep n-well (n-well ring,
# vdd) | MPt2 MIp MPt1 (their n-wells merged with the ring's: the ring is tied to vdd through
# their n-tap guard rings) | MP (n-well nb, 4.5 um from the deep n-well: nwell.7).
SIZED_TOP = [("nb", 0.4), ("pb", 0.4), ("en_b", 0.4), ("en", 0.4), ("a", 0.8)]
SIZED_BOT = [("vdd", 0.5), ("vss", 0.5), ("b", 0.8)]
SIZED_TRACK_SPACE = 0.3     # m1 track spacing (um)
SIZED_GAP = 0.5             # between device bounding boxes of one kind (m1 gate/body columns apart)
SIZED_GAP_NW = 1.3          # MP's n-well (nb) to the vdd n-well (nwell.2a 1.27)
SIZED_GAP_RING = 0.6        # substrate nfets' p-tap rings to the n-well ring


def build_sized(cell: str, out: Path | None = None) -> Path:
    """Compact layout of a sized gate (devices.devices_of(cell)); writes GDS and a JSON with the
    m1 tracks (y, width), their x spans and the bounding box."""
    from ibtessa.cells.transmission_gate.devices import devices_of
    out = Path(out or LAYOUT_BUILD / f"{cell}.gds")
    devs = {d.name: d for d in devices_of(cell)}
    specs = {n: ("sky130::sky130_fd_pr__%s_01v8" % d.kind,
                 dict(w=f"{d.W / d.nf:g}", l=f"{d.L:g}", nf=d.nf, guard=1, full_metal=1))
             for n, d in devs.items()}
    gds = gencells(specs)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)
    cv = Canvas(ly, top)
    mos = {n: Mos.of(ly, import_cell(ly, gds[n])) for n in devs}
    placed, x = {}, 0.0

    def place(name, gap_after):
        nonlocal x
        m = mos[name]
        placed[name] = PlacedMos(cv, m, x - m.bbox.left, 0.0, name)
        x = x + m.bbox.width() + gap_after

    for n in ("MIn", "MNt2"):
        place(n, SIZED_GAP)
    place("MNt1", SIZED_GAP_RING)
    ring_w = DNW_HOLE + DNW_ENC + NW_OVER
    x += ring_w
    place("MN", ring_w)
    mn = placed["MN"]
    bx1, bx2 = mn.xspan()
    by1, by2 = mn.yspan()
    hole = db.DBox(bx1 - DNW_HOLE, by1 - DNW_HOLE, bx2 + DNW_HOLE, by2 + DNW_HOLE)
    dnw = hole.enlarged(DNW_ENC, DNW_ENC)
    ring = dnw.enlarged(NW_OVER, NW_OVER)
    cv.box("dnwell", dnw.left, dnw.bottom, dnw.right, dnw.top)
    top.shapes(cv.layer("nwell")).insert(db.Region(ring.to_itype(ly.dbu))
                                         - db.Region(hole.to_itype(ly.dbu)))
    x = ring.right
    vdd_pfets = ("MPt2", "MIp", "MPt1")
    for n in vdd_pfets:
        place(n, SIZED_GAP)
    # one n-well from the ring over the three pfets, as tall as the ring: no n-well edge of it
    # faces the deep n-well (nwell.7 spacing 4.5 um; an enclosing n-well is allowed)
    cv.box("nwell", ring.right - 0.5, ring.bottom, placed[vdd_pfets[-1]].xspan()[1], ring.top)
    x += SIZED_GAP_NW - SIZED_GAP
    place("MP", 0.0)

    ytop = max(ring.top, max(p.yspan()[1] for p in placed.values())) + 0.4
    ybot = min(ring.bottom, min(p.yspan()[0] for p in placed.values())) - 0.4
    tracks, y = {}, ytop
    for net, w in SIZED_TOP:
        tracks[net] = (y + w / 2, w)
        y += w + SIZED_TRACK_SPACE
    y = ybot
    for net, w in SIZED_BOT:
        tracks[net] = (y - w / 2, w)
        y -= w + SIZED_TRACK_SPACE
    table = {d["name"]: d for d in device_table_of(list(devs.values()))}
    xs = {n: [] for n in tracks}
    for n, p in placed.items():
        d = table[n]
        p.route_sd(tracks[d["up"]][0], tracks[d["down"]][0], via="via1")
        p.route_gate(tracks[d["gate"]][0], via="via1")
        p.route_body(tracks[d["body"]][0], via="via1")
        for kind, xx, _, _ in p.sd:
            xs[d["up"] if kind == "up" else d["down"]].append(xx)
        xs[d["gate"]].append(p.gx)
        xs[d["body"]].append(p.bx)
    x_left = min(p.xspan()[0] for p in placed.values())
    x_right = max(p.xspan()[1] for p in placed.values())
    spans = {}
    for net, (yc, w) in tracks.items():
        x1, x2 = min(xs[net]) - 0.3, max(xs[net]) + 0.3
        if net in PINS:  # pin tracks span the whole cell: a parent drops onto them anywhere
            x1, x2 = x_left, x_right
        spans[net] = (x1, x2)
        cv.box("m1", x1, yc - w / 2, x2, yc + w / 2)
        if net in PINS:
            cv.label("m1pin", net, x1 + 0.4, yc, 0.4, min(w, 0.3))
    path = write_gds(ly, out)
    bb = top.dbbox()
    meta = dict(cell=cell, tracks={k: list(v) for k, v in tracks.items()}, spans=spans,
                bbox=[bb.left, bb.bottom, bb.right, bb.top],
                risers={n: dict(gate=placed[n].gx, body=placed[n].bx, gate_y=placed[n].gate_y)
                        for n in placed})
    path.with_suffix(".json").write_text(json.dumps(meta, indent=1))
    return path


def device_table_of(devices) -> list[dict]:
    """Per device: name, kind, up-net / down-net (odd / even S/D stripes), gate, body, W, L, nf,
    for any device list of the gate topology (devices.gate_devices)."""
    updown = {"MN": ("a", "b"), "MP": ("a", "b"), "MNt1": ("pb", "b"), "MNt2": ("pb", "vss"),
              "MIn": ("en_b", "vss"), "MPt1": ("nb", "b"), "MPt2": ("nb", "vdd"), "MIp": ("en_b", "vdd")}
    out = []
    for d in devices:
        p = d.pins
        up, down = updown[d.name]
        assert {up, down} == {p["D"], p["S"]}, (d.name, p)
        out.append(dict(name=d.name, kind=d.kind, up=up, down=down, gate=p["G"], body=p["B"],
                        W=float(d.W), L=float(d.L), nf=int(d.nf)))
    return out


def build_cell(cell: str) -> tuple[Path, str]:
    """Flow entry: transmission_gate or a sized variant -> (gds, top)."""
    return (build() if cell == CELL else build_sized(cell)), cell


if __name__ == "__main__":
    print(build_cell(sys.argv[1] if len(sys.argv) > 1 else CELL)[0])
