"""Layout of the transconductor (issue 14, first bullet): generated from devices() and folded
into rows (ibtessa.cells.transconductor.layout), zero DRC errors in both decks, LVS clean with
properties and pins, the quad layout check (guard ring, shield, common centroid) passes, planted
faults (a gap in a ring, a moved quad device) fail it, and the cell stays within its area."""
import json
import shutil

import pytest

from ibtessa.cells.transconductor import devices as dv
from ibtessa.cells.transconductor import layout as tl
from ibtessa.signoff import faults as F
from ibtessa.signoff.drc import klayout_drc, magic_drc
from ibtessa.signoff.lvs import lvs, subckt_ports
from ibtessa.signoff.quad_check import quad_check

TC = "transconductor"
MAX_AREA_UM2 = 9250.0       # measured 68.2 x 135.2 um = 9,227 um2 (rev 5: 16 single-finger units per
                             # binary mirror group; rev 4 list: 68.2 x 126.8 = 8,647 um2)
MAX_SIDE_UM = 190.0


@pytest.fixture(scope="module", autouse=True)
def signoff_tools():
    missing = [t for t in ("magic", "netgen", "klayout") if not shutil.which(t)]
    assert not missing, f"sign-off tools not on PATH: {', '.join(missing)}"


@pytest.fixture(scope="module")
def tc_gds():
    return tl.build()


@pytest.fixture(scope="module")
def tc_lvs(tc_gds):
    return lvs(tc_gds, TC)


def segments(rows):
    return [(g, us) for row in rows for g, us in row]


def test_plan_follows_device_list():
    """Every device of devices() is placed whole: its units have its finger width and length
    and their fingers add up to its W x m; matched groups are mirror-symmetric (side 1 at p,
    side 2 at N-1-p) with a dummy at each end; the quad is ABBA; binary units are spread."""
    devs = dv.devices()
    rows = tl.plan(devs)
    width = {}
    for g, us in segments(rows):
        for u in us:
            if u.dummy or u.kind == "res":
                continue
            d = next(d for d in devs if d.name == u.dev)
            assert u.wf == pytest.approx(d.W / d.nf) and u.L == d.L, u.name
            width[u.dev] = width.get(u.dev, 0.0) + u.wf * u.nf
    fets = [d for d in devs if d.kind != "res"]
    assert width == pytest.approx({d.name: d.W * d.m for d in fets})
    assert any(g == "res" for g, _ in segments(rows))
    for g, us in segments(rows):
        if g in tl.NO_DUMMY:
            assert not any(u.dummy for u in us), g
            continue
        assert us[0].dummy and us[-1].dummy and not any(u.dummy for u in us[1:-1]), g
        if g in tl.MATCHED:
            inner = us[1:-1]
            for a, b in zip(inner, reversed(inner)):
                assert a.dev == b.dev or tl.partner(a.dev, {b.dev}) == b.dev, (g, a.name, b.name)
    quad = [u.dev for g, us in segments(rows) if g == "quad" for u in us[1:-1]]
    assert quad in (["M1", "M4", "M3", "M2"], ["M2", "M3", "M4", "M1"])
    nmir = [u.dev for g, us in segments(rows) if g == "nmir" for u in us]
    pos = [i for i, d in enumerate(nmir) if d == "MO1_2"]
    assert len(pos) == 4 * dv.mir_ratio and min(b - a for a, b in zip(pos, pos[1:])) > 1
    # the tail is folded: 60 fingers in units of at most MAX_UF['tail'] fingers over rows
    tail = [u for g, us in segments(rows) if g == "tail" for u in us if not u.dummy]
    assert len(tail) > 1 and max(u.nf for u in tail) <= tl.MAX_UF["tail"]


def test_layout_follows_sizes(tmp_path):
    """Revised sizes in the device list give a revised layout (quad W 2.52 -> 8 um)."""
    devs = dv.devices()
    for d in devs:
        if d.name in ("M1", "M2", "M3", "M4"):
            d.W = 8.0
    g = tl.build(out=tmp_path / "tc_w8.gds", devs=devs)
    r = quad_check(g)
    assert r.ok, r.failures
    assert r.figures["gate_area_A"] == pytest.approx(2 * 8.0 * dv.l_quad_um, rel=1e-3)


def resized(devs):
    """A revised device list: tail 480/4 in 48 fingers, PSR in 4 fingers of 30 um, loads W 6."""
    for d in devs:
        if d.name == "MTAIL":
            d.W, d.nf = 480.0, 48
        if d.name == "PSR":
            d.nf = 4
        if d.name.startswith("ML"):
            d.W = 6.0
    return devs


@pytest.mark.parametrize("case", ["resized", "m2"])
def test_other_device_lists_sign_off(tmp_path, case):
    """The generator follows the list it is given: a resized rev-4 list and the 2-bit variant
    come out DRC-clean in both decks, LVS CLEAN against the netlist rendered from the same list
    (the compiler's transconductor template), with the quad check passing."""
    from ibtessa.render import render
    bits = 2 if case == "m2" else dv.MIRROR_BITS
    devs = dv.devices(bits) if case == "m2" else resized(dv.devices())
    cell = dv.cell_name(bits)
    g = tl.build(bits, out=tmp_path / f"{case}.gds", name=cell, devs=devs)
    sch = tmp_path / f"{cell}.spice"
    sch.write_text(render("transconductor.spice.j2", name=cell, bits=bits, pins=dv.pins(bits),
                          devices=devs))
    assert magic_drc(g, cell)[0] == 0
    assert klayout_drc(g, cell)[0] == 0
    r = lvs(g, cell, sch_netlist=sch, outdir=tmp_path / "lvs")
    assert r.verdict == "CLEAN", r.details
    assert quad_check(g).ok


def test_bounding_box_within_area(tc_gds):
    x1, y1, x2, y2 = json.loads(tc_gds.with_suffix(".json").read_text())["bbox"]
    w, h = x2 - x1, y2 - y1
    assert w * h <= MAX_AREA_UM2, f"{w:.1f} x {h:.1f} um = {w * h:.0f} um2"
    assert max(w, h) <= MAX_SIDE_UM, f"{w:.1f} x {h:.1f} um"


def test_pins_at_the_bottom_edge(tc_gds):
    """Every pin is a met4 pin shape whose text sits within 2 um of the cell's bottom edge."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(tc_gds))
    top = ly.cell(TC)
    texts = {}
    for s in top.shapes(ly.layer(71, 16)).each():
        if s.is_text():
            texts[s.text.string] = s.text.trans.disp.y * ly.dbu
    assert set(texts) == set(dv.pins())
    y0 = top.dbbox().bottom
    assert all(y - y0 <= 2.0 for y in texts.values()), texts


def test_drc_magic_zero(tc_gds):
    n, msgs = magic_drc(tc_gds, TC)
    assert n == 0, msgs


def test_drc_klayout_zero(tc_gds):
    n, per = klayout_drc(tc_gds, TC)
    assert n == 0, per


def test_lvs_clean(tc_lvs):
    assert tc_lvs.verdict == "CLEAN", tc_lvs.details
    text = tc_lvs.out.read_text()
    assert "Circuits match uniquely" in text and "Property errors" not in text
    assert set(subckt_ports(tc_lvs.layout_netlist, TC)) == set(dv.pins())
    # the end dummies (all terminals on their ring's net) and the two dummy resistors of the
    # stack are exactly the devices LVS drops
    ndum = sum(1 for g, us in segments(tl.plan(dv.devices())) for u in us if u.dummy)
    assert tc_lvs.dummies_dropped == ndum + 2


def test_quad_check_passes(tc_gds):
    r = quad_check(tc_gds)
    assert r.ok, r.failures
    assert r.figures["centroid_offset_um"] <= 0.01
    assert r.figures["ptap_ring_net"] == "vss" and r.figures["ntap_ring_net"] == "vdd"
    assert r.figures["gate_wire_area_um2"] > 10 and r.figures["unshielded_area_um2"] == 0
    assert r.figures["shield_side_tracks"] >= 2 * 4


@pytest.mark.parametrize("ring", ["ptap", "nwell"])
def test_fault_ring_gap_fails(tc_gds, ring):
    r = quad_check(F.tc_ring_gap(tc_gds, ring=ring))
    assert not r.ok and any("not closed" in f for f in r.failures), r.failures


def test_fault_moved_device_fails(tc_gds):
    r = quad_check(F.tc_move_device(tc_gds, "M1", 0.1))
    assert not r.ok and any("common-centroid" in f for f in r.failures), r.failures


def test_lvs_compares_resistor_length(tmp_path):
    """The res_high_po_0p35 <-> res_high_po equate still compares l: offset resistors drawn
    20 um long instead of 25 fail LVS with a property error."""
    devs = dv.devices()
    for d in devs:
        if d.name.startswith("ROF"):
            d.L = 20.0
    g = tl.build(out=tmp_path / "tc_rof20.gds", devs=devs)
    r = lvs(g, TC, outdir=tmp_path / "lvs")
    assert r.verdict == "PROPERTY_ERROR", (r.verdict, r.details)


def test_fault_mirror_switch_shorted_fails_lvs(tc_gds):
    """The brief's planted fault 'a mirror-bit switch shorted on' drawn in the layout (an m1 bar
    across TN1N0's source and drain) fails LVS; its Gm-step failure is
    tests/test_transconductor.py::test_fault_mirror_switch_shorted."""
    bad = F.tc_mirror_switch_short(tc_gds)
    r = lvs(bad, TC, outdir=bad.parent / "lvs")
    assert r.verdict == "NETLIST_MISMATCH", (r.verdict, r.details)
