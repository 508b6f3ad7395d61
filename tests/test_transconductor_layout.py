"""Layout of the transconductor (issue 14, first bullet): generated from devices(), zero DRC
errors in both decks, LVS clean with properties and pins, the quad layout check (guard ring,
shield, common centroid) passes, and planted faults (a gap in a ring, a moved quad device) fail it."""
import shutil

import pytest

from ibtessa.cells.transconductor import devices as dv
from ibtessa.cells.transconductor import layout as tl
from ibtessa.signoff import faults as F
from ibtessa.signoff.drc import klayout_drc, magic_drc
from ibtessa.signoff.lvs import lvs, subckt_ports
from ibtessa.signoff.quad_check import quad_check

TC = "transconductor"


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


def test_plan_follows_device_list():
    """Every device of devices() is placed m times; matched rows are point-symmetric (side 1 at
    p, side 2 at N-1-p) with a dummy at each end; the quad is ABBA."""
    devs = dv.devices()
    rows = tl.plan(devs)
    placed = [u for _, us in rows for u in us if not u.dummy]
    want = {d.name: int(d.m or 1) for d in devs}
    got = {}
    for u in placed:
        got[u.dev] = got.get(u.dev, 0) + 1
    assert got == want
    for r, us in rows:
        assert us[0].dummy and us[-1].dummy and not any(u.dummy for u in us[1:-1]), r
        if r in tl.MATCHED:
            inner = us[1:-1]
            for a, b in zip(inner, reversed(inner)):
                assert a.dev == b.dev or tl.partner(a.dev, {b.dev}) == b.dev, (r, a.name, b.name)
    quad = [u.dev for r, us in rows if r == "quad" for u in us[1:-1]]
    assert quad in (["M1", "M4", "M3", "M2"], ["M2", "M3", "M4", "M1"])
    # binary units spread: MO1_2's units (4 x mir_ratio single-finger devices) are not adjacent
    nmir = [u.dev for r, us in rows if r == "nmir" for u in us]
    pos = [i for i, d in enumerate(nmir) if d == "MO1_2"]
    assert len(pos) == 4 * dv.mir_ratio and min(b - a for a, b in zip(pos, pos[1:])) > 1


def test_layout_follows_sizes(tmp_path):
    """Revised sizes in the device list give a revised layout (quad W 5.6 -> 8 um)."""
    devs = dv.devices()
    for d in devs:
        if d.name in ("M1", "M2", "M3", "M4"):
            d.W = 8.0
    g = tl.build(out=tmp_path / "tc_w8.gds", devs=devs)
    r = quad_check(g)
    assert r.ok, r.failures
    assert r.figures["gate_area_A"] == pytest.approx(2 * 8.0 * dv.l_quad_um, rel=1e-3)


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
    # the end dummies (all terminals on their body rail) are the only devices LVS drops; with the
    # rev 4 device list 16 of the 20 planned dummy instances are cut from the extracted text; why
    # the other 4 are not is not yet explained (netgen still matches uniquely, 91 = 91 devices)
    ndum = sum(1 for _, us in tl.plan(dv.devices()) for u in us if u.dummy)
    assert 0 < tc_lvs.dummies_dropped <= ndum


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
