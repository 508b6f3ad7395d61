"""Planted layout faults, applied to COPIES in build/faults/ (never to the generated originals):

mim_spacing(gds)     move one MiM unit of a cap array so its capm-to-capm gap drops below
                     0.84 um (capm.2a) -> must fail DRC in both decks
tg_wrong_w()         transmission gate with MN regenerated at another per-finger w
                     -> must fail LVS with PROPERTY_ERROR
tg_open_net(gds)     delete one wire (the m2 riser that brings en_b to MP's gate) -> LVS fails
tg_missing_pin(gds)  delete the `en` pin text -> LVS PIN_MISMATCH
tc_ring_gap(gds)     cut a 1 um gap in the transconductor quad's p-tap guard ring (tap, implant,
                     li, licons) -> the quad layout check fails (ring not closed)
tc_move_device(gds)  move one quad device (M1) by 1 um -> the common-centroid check fails
tg_short_net(gds)    an m3 bridge between the `en` and `a` tracks (a net shorted in the layout)
                     -> LVS fails
opamp_open_device(gds)  the drain of CMFB sense device M9 opened in the op-amp layout (its m2
                     risers to the cx track deleted) -> LVS fails, the output CM leaves its band
cab_short_tracks(gds)   an m3 bridge between two neighbouring channel tracks of the CAB (a net
                     shorted in the CAB layout) -> LVS fails
cab_open_track(gds)  a 1 um cut in one net's channel track between two of its columns (a net
                     opened in the CAB layout) -> LVS fails
scan_open_q(gds, i)  a 0.3 um cut in the met2 wire from q<i> to the D of flop i+1 of a scan chain
                     (flop i+1's D left open) -> LVS fails

Netlist faults (a copy of the cell's schematic netlist, written through ibtessa.spiceio):
bias_no_startup()    constant_gm_bias without its start-up branch (MS1..MS4) -> the bias stays in
                     its zero-current state and the bias_startup row fails
"""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import klayout.db as db

from ibtessa import BUILD
from ibtessa.layout import L

FAULTS = BUILD / "faults"


def _copy(gds, tag: str) -> Path:
    d = FAULTS / tag
    d.mkdir(parents=True, exist_ok=True)
    dst = d / Path(gds).name
    shutil.copy(gds, dst)
    return dst


def mim_spacing(gds, top: str, gap_um: float = 0.5, tag: str | None = None) -> tuple[Path, float]:
    """Move the MiM unit nearest the array centre up until its capm-capm gap to the unit above
    is gap_um. Returns (faulty copy, measured capm gap after the move)."""
    dst = _copy(gds, tag or f"mim_spacing_{top}")
    ly = db.Layout()
    ly.read(str(dst))
    topc = ly.cell(top)
    capm = ly.layer(*L["capm"])
    insts = [i for i in topc.each_inst() if i.cell.name.startswith("sky130_fd_pr__cap_mim_m3_1")]
    if len(insts) < 2:
        raise ValueError(f"{top}: no MiM unit array found")
    bbs = {id(i): i.dbbox_per_layer(capm) if hasattr(i, "dbbox_per_layer") else
           i.cell.dbbox_per_layer(capm).transformed(i.dcplx_trans) for i in insts}
    allbb = db.DBox()
    for b in bbs.values():
        allbb += b
    c = allbb.center()
    inst = min(insts, key=lambda i: (bbs[id(i)].center() - c).length())
    b = bbs[id(inst)]
    above = [bbs[id(i)] for i in insts if bbs[id(i)].bottom > b.top - 1e-6
             and abs(bbs[id(i)].center().x - b.center().x) < 1e-3]
    nb = min(above, key=lambda x: x.bottom)
    dy = (nb.bottom - b.top) - gap_um
    inst.transform(db.DTrans(db.DVector(0, dy)))
    ly.write(str(dst))
    return dst, nb.bottom - (b.top + dy)


def tg_wrong_w(w_per_finger_um: float = 4.0) -> Path:
    from ibtessa.cells.transmission_gate import layout as tg
    d = FAULTS / "tg_wrong_w"
    return tg.build(out=d / "transmission_gate.gds", w_override={"MN": w_per_finger_um})


def tg_open_net(gds) -> Path:
    dst = _copy(gds, "tg_open_net")
    meta = json.loads(Path(gds).with_suffix(".json").read_text())
    gx = meta["risers"]["MP"]["gate"]
    gy = sum(meta["risers"]["MP"]["gate_y"]) / 2 + 0.5
    ly = db.Layout()
    ly.read(str(dst))
    top = ly.cell(meta["cell"])
    m2 = top.shapes(ly.layer(*L["m2"]))
    p = db.DPoint(gx, gy).to_itype(ly.dbu)
    hits = [s for s in m2.each() if s.box.contains(p)]
    if len(hits) != 1:
        raise RuntimeError(f"expected one m2 riser at {gx},{gy}, found {len(hits)}")
    m2.erase(hits[0])
    ly.write(str(dst))
    return dst


def tg_short_net(gds, net1: str = "en", net2: str = "a") -> Path:
    """Bridge the m3 tracks of net1 and net2 with an m3 strap near the left end of net1's track."""
    dst = _copy(gds, f"tg_short_{net1}_{net2}")
    meta = json.loads(Path(gds).with_suffix(".json").read_text())
    (y1, w1), (y2, w2) = meta["tracks"][net1], meta["tracks"][net2]
    x = max(meta["spans"][net1][0], meta["spans"][net2][0]) + 2.0
    ly = db.Layout()
    ly.read(str(dst))
    top = ly.cell(meta["cell"])
    lo, hi = min(y1, y2), max(y1, y2)
    top.shapes(ly.layer(*L["m3"])).insert(db.DBox(x, lo, x + 0.5, hi))
    ly.write(str(dst))
    return dst


def tg_missing_pin(gds, pin: str = "en") -> Path:
    dst = _copy(gds, "tg_missing_pin")
    ly = db.Layout()
    ly.read(str(dst))
    top = ly.top_cell()
    n = 0
    for li in ly.layer_indexes():
        sh = top.shapes(li)
        for s in list(sh.each()):
            if s.is_text() and s.text_string == pin:
                sh.erase(s)
                n += 1
    if not n:
        raise RuntimeError(f"no text {pin} in {gds}")
    ly.write(str(dst))
    return dst


def blackbox_subcell(gds, top: str, sub: str = "transmission_gate") -> Path:
    """Empty subcell `sub` in a copy (keep only its pin shapes and texts): the extracted subckt
    has ports but no devices, which netgen would accept as a black box."""
    dst = _copy(gds, f"blackbox_{top}")
    ly = db.Layout()
    ly.read(str(dst))
    c = ly.cell(sub)
    c.clear_insts()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype == 16:
            continue
        sh = c.shapes(li)
        for s in list(sh.each()):
            if not s.is_text():
                sh.erase(s)
    ly.write(str(dst))
    return dst


def _tc_meta(gds) -> dict:
    return json.loads(Path(gds).with_suffix(".json").read_text())


def _copy_meta(gds, dst):
    shutil.copy(Path(gds).with_suffix(".json"), Path(dst).with_suffix(".json"))


def tc_ring_gap(gds, width_um: float = 1.0, ring: str = "ptap") -> Path:
    """Cut a gap of width_um through the top side of the quad's p-tap ring (or, ring='nwell',
    through the n-well ring and its n-tap ring) in a copy."""
    dst = _copy(gds, f"tc_ring_gap_{ring}")
    _copy_meta(gds, dst)
    meta = _tc_meta(gds)
    q = meta["quad"]
    x1, y1, x2, y2 = q["ptap_ring" if ring == "ptap" else "nwell_ring"]
    xc = (x1 + x2) / 2
    inner = (db.DBox(*q["ptap_ring"]) if ring == "ptap" else db.DBox(*q["nwell_ring"])).top
    cut = db.DBox(xc - width_um / 2, y2 - 1.6 if ring != "ptap" else y2 - 0.6, xc + width_um / 2, y2 + 0.2)
    ly = db.Layout()
    ly.read(str(dst))
    top = ly.cell(meta["cell"])
    layers = ["tap", "psdm", "li", "licon"] if ring == "ptap" else ["nwell", "tap", "nsdm", "li", "licon"]
    cut_r = db.Region(cut.to_itype(ly.dbu))
    for name in layers:
        li = ly.layer(*L[name])
        reg = db.Region(top.shapes(li))
        top.shapes(li).clear()
        top.shapes(li).insert(reg - cut_r)
    ly.write(str(dst))
    return dst


def tc_move_device(gds, unit: str = "M1", dx: float = 1.0, dy: float = 0.0) -> Path:
    """Move the instance of quad device `unit` by (dx, dy) um in a copy (its wiring stays)."""
    dst = _copy(gds, f"tc_move_{unit}")
    _copy_meta(gds, dst)
    meta = _tc_meta(gds)
    x0, y0 = next(r["origins"][unit] for r in meta["rows"] if unit in r["origins"])
    ly = db.Layout()
    ly.read(str(dst))
    top = ly.cell(meta["cell"])
    hit = [i for i in top.each_inst()
           if abs(i.dcplx_trans.disp.x - x0) < 1e-3 and abs(i.dcplx_trans.disp.y - y0) < 1e-3]
    if len(hit) != 1:
        raise RuntimeError(f"expected one instance of {unit} at ({x0}, {y0}), found {len(hit)}")
    hit[0].transform(db.DTrans(db.DVector(dx, dy)))
    ly.write(str(dst))
    return dst


def opamp_open_device(gds, device: str = "M9", terminal: str = "up") -> Path:
    """Open one terminal of an op-amp device in a copy of its layout: delete the m2 risers that
    take every unit of `device` (default M9, a CMFB sense device; terminal 'up' = its drain
    stripes, 'gate' = its gate strap's m1) to their met3 track. -> LVS must fail."""
    dst = _copy(gds, f"opamp_open_{device}_{terminal}")
    _copy_meta(gds, dst)
    meta = _tc_meta(gds)
    ly = db.Layout()
    ly.read(str(dst))
    top = ly.cell(meta["cell"])
    layer = ly.layer(*L["m1" if terminal == "gate" else "m2"])
    sh = top.shapes(layer)
    n = 0
    for u in meta["units"].values():
        if u["dev"] != device:
            continue
        for x, y1, y2 in u["wires"][terminal]:
            # the part of the wire between the device and the track (not the pads at either end)
            lo, hi = sorted((y1, y2))
            probe = db.DBox(x - 0.05, lo + 0.4, x + 0.05, hi - 0.4).to_itype(ly.dbu)
            hits = [s for s in sh.each_overlapping(probe)]
            for s in hits:
                sh.erase(s)
                n += 1
    if not n:
        raise RuntimeError(f"no {terminal} wire of {device} found in {gds}")
    ly.write(str(dst))
    return dst


def remove_devices(netlist, cell: str, names, tag: str) -> Path:
    """Copy of a cell netlist without the devices `names` (instance names as in devices.py, without
    the X of the SPICE line), written to build/faults/<tag>/<cell>.spice."""
    from ibtessa import spiceio
    nl = spiceio.read(Path(netlist))
    c = spiceio.circuit(nl, cell)
    want = {n.upper() for n in names}
    found = [d for d in c.each_device() if d.name.upper().lstrip("X") in want]
    if {d.name.upper().lstrip("X") for d in found} != want:
        raise RuntimeError(f"{cell}: devices {sorted(want)} not all found in {netlist}")
    for d in found:
        c.remove_device(d)
    c.purge_nets()
    d = FAULTS / tag
    d.mkdir(parents=True, exist_ok=True)
    return spiceio.write(nl, d / f"{cell}.spice", f"{Path(netlist).name} without {', '.join(names)} "
                         f"(planted fault {tag}, ibtessa.signoff.faults)")


def bias_no_startup(netlist=None) -> Path:
    """constant_gm_bias with its start-up branch (devices.STARTUP) removed."""
    from ibtessa.cells.constant_gm_bias.devices import CELL, STARTUP
    from ibtessa.netlist import netlist as xschem_netlist
    return remove_devices(netlist or xschem_netlist(CELL), CELL, STARTUP, "bias_no_startup")


def _cab_meta(gds) -> dict:
    return json.loads(Path(gds).with_suffix(".json").read_text())


def cab_short_tracks(gds, net1: str = "xp") -> Path:
    """An m3 bridge from `net1`'s channel track to the nearest other track whose span overlaps
    (a net shorted in the CAB layout)."""
    meta = _cab_meta(gds)
    ty, sp = meta["tracks"], meta["spans"]
    lo1, hi1 = sp[net1]
    for _, y2, net2 in sorted((abs(y - ty[net1]), y, n) for n, y in ty.items() if n != net1 and y != ty[net1]):
        lo, hi = max(lo1, sp[net2][0]), min(hi1, sp[net2][1])
        if hi - lo > 2.0:
            break
    else:
        raise ValueError(f"no other track overlaps the span of {net1}")
    dst = _copy(gds, f"cab_short_{net1}_{net2}")
    _copy_meta(gds, dst)
    ly = db.Layout()
    ly.read(str(dst))
    top = ly.cell(meta["cell"])
    x = (lo + hi) / 2
    top.shapes(ly.layer(*L["m3"])).insert(db.DBox(x, min(ty[net1], y2), x + 0.5, max(ty[net1], y2)))
    ly.write(str(dst))
    return dst


def cab_open_track(gds, net: str = "xp") -> Path:
    """Cut `net`'s channel track (1 um gap) between its first two columns."""
    meta = _cab_meta(gds)
    cols = meta["columns"][net]
    if len(cols) < 2:
        raise ValueError(f"net {net} has fewer than two columns in the CAB channel")
    x = (cols[0] + cols[1]) / 2
    y, w = meta["tracks"][net], meta["track_w"][net]
    return _cut(gds, f"cab_open_{net}", meta["cell"], "m3", db.DBox(x - 0.5, y - w, x + 0.5, y + w))


def _cut(gds, tag: str, cell: str, metal: str, box: db.DBox) -> Path:
    """A copy of the layout with `box` cut out of the top cell's own `metal` shapes."""
    dst = _copy(gds, tag)
    _copy_meta(gds, dst)
    ly = db.Layout()
    ly.read(str(dst))
    top = ly.cell(cell)
    li = ly.layer(*L[metal])
    shapes = db.Region(top.shapes(li))
    top.shapes(li).clear()
    top.shapes(li).insert(shapes - db.Region(box.to_itype(ly.dbu)))
    ly.write(str(dst))
    return dst


def tc_mirror_switch_short(gds, unit: str = "TN1N0") -> Path:
    """A mirror-bit switch shorted on in a copy of the transconductor layout: an m1 bar across the
    S/D stripes of switch `unit` (default TN1N0, bit 0's n-switch from d1 to the mirror gates
    gn1_0) at the middle of its diffusion, so the bit's mirror units follow d1 whatever the bit
    -> LVS fails (and the Gm-step row: tests/test_transconductor.py plants the same short in the
    netlist)."""
    meta = _tc_meta(gds)
    u = meta["units"][unit]
    dst = _copy(gds, f"tc_short_{unit}")
    _copy_meta(gds, dst)
    ly = db.Layout()
    ly.read(str(dst))
    top = ly.cell(meta["cell"])
    hit = [i for i in top.each_inst()
           if abs(i.dcplx_trans.disp.x - u["x0"]) < 1e-3 and abs(i.dcplx_trans.disp.y - u["y0"]) < 1e-3]
    if len(hit) != 1:
        raise RuntimeError(f"expected one instance of {unit} at ({u['x0']}, {u['y0']}), found {len(hit)}")
    inst = hit[0]
    cell = ly.cell(inst.cell_index)
    diff = cell.dbbox_per_layer(ly.layer(*L["diff"]))
    stripes = sorted((s.dbbox() for s in cell.shapes(ly.layer(*L["m1"])).each()
                      if s.dbbox().bottom < diff.center().y < s.dbbox().top), key=lambda b: b.left)
    if len(stripes) < 2:
        raise RuntimeError(f"{unit}: fewer than two m1 S/D stripes in {cell.name}")
    s1, s2 = stripes[0], stripes[1]
    y = (s1.center().y + s2.center().y) / 2
    bar = db.DBox(s1.left, y - 0.1, s2.right, y + 0.1).transformed(inst.dcplx_trans)
    top.shapes(ly.layer(*L["m1"])).insert(bar)
    ly.write(str(dst))
    return dst


def scan_open_q(gds, bit: int) -> Path:
    """Cut (0.3 um gap) the met2 wire from q<bit> to the D of flop bit+1, half-way along it;
    the two flops must sit in one row (the wire is listed in the layout's `links`)."""
    meta = _cab_meta(gds)
    if str(bit) not in meta["links"]:
        raise ValueError(f"q{bit} -> D of flop {bit + 1} is not a wire in one row of {meta['cell']}")
    xq, xd, y = meta["links"][str(bit)]
    x, w = (xq + xd) / 2, meta["m2_w_um"]
    return _cut(gds, f"scan_open_q{bit}", meta["cell"], "m2", db.DBox(x - 0.15, y - w, x + 0.15, y + w))
