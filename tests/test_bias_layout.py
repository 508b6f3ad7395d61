"""Layouts of the constant-gm bias and of the bias-tree branch (issue 14): generated from the
device lists, zero DRC errors in both decks, LVS clean with properties and pins, one post-layout
bench (bias_dc at tt/27 on the flat RC extraction), and planted faults caught by LVS (the
start-up device's connection cut; R_B drawn at another length)."""
import json
import shutil

import pytest

from ibtessa.cells.bias_branch import devices as bdv
from ibtessa.cells.constant_gm_bias import devices as dv
from ibtessa.cells.constant_gm_bias import layout as bl
from ibtessa.conditions import TYPICAL
from ibtessa.signoff.drc import klayout_drc, magic_drc
from ibtessa.signoff.lvs import lvs, subckt_ports

CELLS = ("constant_gm_bias", "bias_branch")


@pytest.fixture(scope="module", autouse=True)
def signoff_tools():
    missing = [t for t in ("magic", "netgen", "klayout") if not shutil.which(t)]
    assert not missing, f"sign-off tools not on PATH: {', '.join(missing)}"


@pytest.fixture(scope="module")
def gds():
    return {c: bl.build(c) for c in CELLS}


@pytest.fixture(scope="module")
def lvs_res(gds):
    return {c: lvs(gds[c], c) for c in CELLS}


def test_plan_follows_device_list():
    """Every finger of every device is placed once; matched rows have a dummy at each end and
    every device's units centred on the row (common centroid); R_B has a dummy on each side."""
    devs = dv.devices()
    rows = bl.plan(devs)
    got = {}
    for _, us in rows:
        for u in us:
            if not u.dummy:
                got[u.dev] = got.get(u.dev, 0.0) + u.W
    assert got == pytest.approx({d.name: float(d.W) for d in devs})
    rl = bl.roles(devs)
    assert {n for n, r in rl.items() if r == "nmir"} == {"M1", "M2", "M14"}
    assert {n for n, r in rl.items() if r == "pmir"} == {"M5", "M6", "M9", "M15", "M16"}
    assert {n for n, r in rl.items() if r == "pcas"} == {"M7", "M8", "M10", "M17", "M18"}
    for r, us in rows:
        if r in bl.MATCHED:
            assert us[0].dummy and us[-1].dummy and not any(u.dummy for u in us[1:-1]), r
            idx = {}
            for i, u in enumerate(us):
                idx.setdefault(u.dev, []).append(i)
            for dev, pos in idx.items():
                if dev:
                    assert sum(pos) / len(pos) == pytest.approx((len(us) - 1) / 2), (r, dev)
    misc = next(us for r, us in rows if r == "misc")
    k = next(i for i, u in enumerate(misc) if u.dev == "R1")
    assert misc[k - 1].dummy and misc[k + 1].dummy and misc[k - 1].kind == "res"
    # interdigitated: M1's units are not next to each other, M2's are spread over both halves
    nmir = [u.dev for r, us in rows if r == "nmir" for u in us]
    p1 = [i for i, d in enumerate(nmir) if d == "M1"]
    assert p1[1] - p1[0] > 1


def test_layout_geometry_is_common_centroid(gds):
    """Measured on the generated layout: each matched device's unit origins average to the row
    centre within 5 nm."""
    meta = json.loads(gds["constant_gm_bias"].with_suffix(".json").read_text())
    for row in meta["rows"]:
        if row["row"] not in bl.MATCHED:
            continue
        xs = {n: o[0] for n, o in row["origins"].items()}
        centre = (min(xs.values()) + max(xs.values())) / 2
        by = {}
        for n, x in xs.items():
            if not n.startswith("DUM"):
                by.setdefault(n.rsplit("_f", 1)[0], []).append(x)
        for dev, v in by.items():
            assert abs(sum(v) / len(v) - centre) < 0.005, (row["row"], dev)


@pytest.mark.parametrize("cell", CELLS)
def test_drc_zero_both_decks(gds, cell):
    n, msgs = magic_drc(gds[cell], cell)
    assert n == 0, msgs
    n, per = klayout_drc(gds[cell], cell)
    assert n == 0, per


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_clean(lvs_res, cell):
    r = lvs_res[cell]
    assert r.verdict == "CLEAN", r.details
    text = r.out.read_text()
    assert "Circuits match uniquely" in text and "Property errors" not in text
    pins = [p for p, _ in (dv.PINS if cell == "constant_gm_bias" else bdv.PINS)]
    assert set(subckt_ports(r.layout_netlist, cell)) == set(pins)
    assert r.dummies_dropped > 0


def test_bounding_boxes(gds):
    """Measured 137.8 x 121.7 um and 41.4 x 15.7 um (650 um2 for each of a CAB's four branches)."""
    for c, lim, area in (("constant_gm_bias", 150.0, 150.0 ** 2), ("bias_branch", 50.0, 700.0)):
        b = json.loads(gds[c].with_suffix(".json").read_text())["bbox"]
        w, h = b[2] - b[0], b[3] - b[1]
        assert w < lim and h < lim and w * h < area, (c, w, h)


def test_postlayout_bias_dc_tt(gds):
    """bias_dc (the block's own bench) on the flat RC extraction at tt/27: iout0 and iout1 within
    3 % of the schematic at 1.62/1.8/1.98 V (measured -0.4 %)."""
    from ibtessa.cells.constant_gm_bias import benches as B
    from ibtessa.netlist import add_junctions, netlist
    from ibtessa.signoff.bias import bias_results
    from ibtessa.signoff.pex import pex
    px = pex(gds["constant_gm_bias"], "constant_gm_bias")
    res = bias_results({"sch": add_junctions(netlist("constant_gm_bias")), "pex_rc": px["pex_rc"]},
                       pairs=TYPICAL, startup=False)
    sch, post = (B.dc_currents(res[t]["bias_dc"]) for t in ("sch", "pex_rc"))
    assert set(post) == {("tt", 27.0, v) for v in (1.62, 1.8, 1.98)}
    for k, (i0, i1) in post.items():
        s0, s1 = sch[k]
        assert 5e-6 < i0 < 20e-6
        assert abs(i0 / s0 - 1) < 0.03 and abs(i1 / s1 - 1) < 0.03, (k, i0, s0, i1, s1)


@pytest.mark.parametrize("unit,term", [("MS3", "gate"), ("MS2", "sd1")])
def test_fault_startup_net_opened_fails_lvs(gds, unit, term, tmp_path):
    """Start-up kick device MS3's gate (ns) or sense device MS2's drain (ns) cut from its track
    in a copy of the layout: LVS must fail with a netlist mismatch."""
    bad = bl.plant_open(gds["constant_gm_bias"], unit, term, out=tmp_path / "constant_gm_bias.gds")
    r = lvs(bad, "constant_gm_bias", outdir=tmp_path / "lvs")
    assert r.verdict == "NETLIST_MISMATCH", (r.verdict, r.details)


def test_fault_resistor_length_fails_lvs(tmp_path):
    """R_B drawn 30 um long instead of 40: the res_high_po_1p41 <-> res_high_po equate still
    compares l, so LVS reports a property error."""
    devs = dv.devices()
    for d in devs:
        if d.kind == "res":
            d.L = 30.0
    g = bl.build(out=tmp_path / "constant_gm_bias.gds", devs=devs)
    r = lvs(g, "constant_gm_bias", outdir=tmp_path / "lvs")
    assert r.verdict == "PROPERTY_ERROR", (r.verdict, r.details)
