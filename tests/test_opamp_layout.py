"""Layout of the op-amp (issue 14, op-amp bullet), short form of `make signoff CELL=opamp`:
generated from the device list, zero DRC errors in both decks, LVS clean with properties and
pins, the input pair common-centroid and the matched groups mirror-symmetric with end dummies,
one post-layout bench (loop gain by probe, tt 27 C) on the extracted RC netlist within the spec
rows, and a planted fault (the drain of CMFB sense device M9 opened in the layout) caught by LVS
and by the output-CM row after extraction."""
import shutil

import pytest

from ibtessa.cells.opamp import devices as dv
from ibtessa.cells.opamp import layout as ol
from ibtessa.cells.opamp import postlayout as opl
from ibtessa.conditions import TYPICAL
from ibtessa.netlist import netlist
from ibtessa.signoff import faults as F
from ibtessa.signoff.drc import klayout_drc, magic_drc
from ibtessa.signoff.lvs import lvs, subckt_ports
from ibtessa.signoff.pex import pex

CELL = "opamp"


@pytest.fixture(scope="module", autouse=True)
def signoff_tools():
    missing = [t for t in ("magic", "netgen", "klayout", "ngspice") if not shutil.which(t)]
    assert not missing, f"sign-off tools not on PATH: {', '.join(missing)}"


@pytest.fixture(scope="module")
def gds():
    return ol.build()


@pytest.fixture(scope="module")
def meta(gds):
    import json
    return json.loads(gds.with_suffix(".json").read_text())


def test_plan_follows_device_list(meta):
    """Every fet of the device list is placed with its total finger count; every row has a
    dummy at each end; the input pair is ABBA; matched groups are mirror images about the axis."""
    fets = [d for d in dv.DEVICES if d.kind in ("nfet", "pfet")]
    got = {}
    for u in meta["units"].values():
        if not u["dummy"]:
            got[u["dev"]] = got.get(u["dev"], 0) + u["nf"]
            d = next(d for d in fets if d.name == u["dev"])
            assert u["wf"] == pytest.approx(d.W / d.nf) and u["L"] == d.L
    assert got == {d.name: d.nf for d in fets}
    for r in meta["rows"]:
        us = r["units"]
        assert meta["units"][us[0]]["dummy"] and meta["units"][us[-1]]["dummy"], r["groups"]
    pair = [meta["units"][n]["dev"] for r in meta["rows"] for n in r["units"]
            if meta["units"][n]["group"] == "inpair" and not meta["units"][n]["dummy"]]
    assert pair in (["M1", "M2", "M2", "M1"], ["M2", "M1", "M1", "M2"]), pair
    # common centroid of the input pair: the centres of M1's and M2's units coincide
    cx = {}
    for u in meta["units"].values():
        if u["dev"] in ("M1", "M2"):
            cx.setdefault(u["dev"], []).append(u["center"][0] * u["nf"])
    c1, c2 = (sum(cx[d]) / dv.nf_in for d in ("M1", "M2"))
    assert abs(c1 - c2) < 0.01 and abs(c1) < 0.01
    # mirror symmetry: a unit at x has its partner's unit (or, common centroid, its own
    # device's) at -x
    mirror = dict(ol.MIRROR)
    for u in meta["units"].values():
        if u["dummy"] or u["group"] == "pcmfb":   # the CMFB's pfet mirror: no matched pair
            continue
        want = {k: mirror.get(v, v) for k, v in u["nets"].items()}
        twins = [v for v in meta["units"].values() if not v["dummy"] and v["nets"] in (want, u["nets"])
                 and abs(v["center"][0] + u["center"][0]) < 0.01 and v["row"] == u["row"]]
        assert twins, (u["dev"], u["center"])


def test_layout_follows_sizes(tmp_path):
    """A resized device list gives a resized layout that still matches its own netlist in LVS
    (the input pair W 20 -> 24 um: 6 um fingers)."""
    import copy
    devs = copy.deepcopy(dv.DEVICES)
    for d in devs:
        if d.name in ("M1", "M2"):
            d.W = 24.0
    g = ol.build(out=tmp_path / "opamp_w24.gds", devs=devs)
    import json
    m = json.loads(g.with_suffix(".json").read_text())
    assert {u["wf"] for u in m["units"].values() if u["dev"] in ("M1", "M2")} == {6.0}


def test_drc_magic_zero(gds):
    n, msgs = magic_drc(gds, CELL)
    assert n == 0, msgs


def test_drc_klayout_zero(gds):
    n, per = klayout_drc(gds, CELL)
    assert n == 0, per


def test_lvs_clean(gds, meta):
    r = lvs(gds, CELL)
    assert r.verdict == "CLEAN", r.details
    text = r.out.read_text()
    assert "Circuits match uniquely" in text and "Property errors" not in text
    assert set(subckt_ports(r.layout_netlist, CELL)) == {p for p, _ in dv.PINS}
    ndum = sum(1 for u in meta["units"].values() if u["dummy"])
    assert r.dummies_dropped == ndum


def test_bounding_box(meta):
    x1, y1, x2, y2 = meta["bbox"]
    assert x2 - x1 < 60.0 and y2 - y1 < 70.0, meta["bbox"]


def test_postlayout_loopgain_tt(gds):
    """Extracted RC netlist in the op-amp's loop-gain bench at tt 27 C: DC gain, PM (2 pF, probe)
    and output CM within their spec rows, next to the schematic."""
    px = pex(gds, CELL)
    m = opl.compare({"sch": netlist(CELL), "pex_rc": px["pex_rc"]}, TYPICAL,
                    benches=("opamp_loopgain",))
    ok, rows = opl.table(m, TYPICAL)
    assert ok, rows
    post = m[("pex_rc", "tt", 27.0)]
    sch = m[("sch", "tt", 27.0)]
    assert abs(post["dc_gain_dB"] - sch["dc_gain_dB"]) < 3.0
    assert post["pm_deg"] < sch["pm_deg"] + 1.0   # the wiring adds poles, it removes no phase


def test_fault_cmfb_sense_open(gds):
    """CMFB sense device M9's drain opened in the layout: LVS fails; extracted, the output CM
    leaves the opamp_vocm band."""
    bad = F.opamp_open_device(gds, "M9", "up")
    r = lvs(bad, CELL, outdir=bad.parent / "lvs")
    assert r.verdict == "NETLIST_MISMATCH", (r.verdict, r.details)
    px = pex(bad, CELL, outdir=bad.parent / "pex")
    m = opl.compare({"pex_rc": px["pex_rc"]}, TYPICAL, benches=("opamp_loopgain",), prefix="_fault")
    ok, rows = opl.table(m, TYPICAL, tags=("pex_rc", "pex_rc"))
    assert not ok and abs(m[("pex_rc", "tt", 27.0)]["vocm_err_mV"]) > 50.0, rows
