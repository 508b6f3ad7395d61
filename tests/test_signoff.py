"""Physical sign-off (issue 6): leaf-cell DRC / LVS / PEX and planted layout faults.

transmission_gate: zero errors in Magic drc(full) AND KLayout sky130A_mr (FEOL+BEOL), LVS CLEAN
incl. device properties and pins, PEX netlist simulates in the switch bench.
cap_array_3b: DRC zero both decks, LVS CLEAN (the smallest array, to keep the test short).
Planted faults (copies in build/faults/): MiM spacing cut fails DRC in both decks (capm.2a),
wrong W fails LVS with PROPERTY_ERROR, a deleted wire fails LVS, a metal bridge between two nets
fails LVS, a deleted pin label fails LVS.
"""
import math
import shutil

import pytest

from ibtessa.conditions import TYPICAL
from ibtessa.signoff import faults as F
from ibtessa.signoff.drc import klayout_drc, magic_drc
from ibtessa.signoff.lvs import LvsResult, classify, lvs, subckt_ports



@pytest.fixture(scope="module", autouse=True)
def signoff_tools():
    """Sign-off needs Magic, netgen and KLayout; a missing one is a failure that names it."""
    missing = [t for t in ("magic", "netgen", "klayout") if not shutil.which(t)]
    assert not missing, f"sign-off tools not on PATH: {', '.join(missing)}"

TG = "transmission_gate"


@pytest.fixture(scope="module")
def tg_gds():
    from ibtessa.cells.transmission_gate import layout as tg
    return tg.build()


@pytest.fixture(scope="module")
def tg_lvs(tg_gds):
    return lvs(tg_gds, TG)


@pytest.fixture(scope="module")
def cap3_gds():
    from ibtessa.cells.cap_array import layout as ca
    return ca.build(3)


def test_tg_drc_magic_zero(tg_gds):
    n, msgs = magic_drc(tg_gds, TG)
    assert n == 0, msgs


def test_tg_drc_klayout_zero(tg_gds):
    n, per = klayout_drc(tg_gds, TG)
    assert n == 0, per


def test_tg_lvs_clean(tg_lvs):
    assert tg_lvs.verdict == "CLEAN", tg_lvs.details
    text = tg_lvs.out.read_text()
    assert "Circuits match uniquely" in text and "Property errors" not in text
    # the layout subckt carries exactly the schematic pins (Magic read the pin texts as ports)
    assert set(subckt_ports(tg_lvs.layout_netlist, TG)) == {"a", "b", "en", "vdd", "vss"}


def test_tg_lvs_compares_sizes(tg_lvs):
    """The LVS is not vacuous: the extracted devices carry W/L and both sides have 8 devices."""
    text = tg_lvs.out.read_text()
    assert "Number of devices: 8" in text
    lay = tg_lvs.layout_netlist.read_text()
    assert "w=5 l=0.15" in lay and "w=0.84 l=0.15" in lay and "w=1.68 l=0.15" in lay


def test_tg_pex_netlist_runs(tg_gds):
    from ibtessa.signoff.flow import switch_ron
    from ibtessa.signoff.pex import pex, stats
    px = pex(tg_gds, TG)
    st = stats(px["pex_rc"])
    assert st["R"] > 100 and st["C"] > 100 and st["X"] == 23  # 7 + 10 fingers + 6 small devices
    # same subckt name and pin order as the schematic netlist
    from ibtessa.netlist import netlist
    assert subckt_ports(px["pex_rc"], TG) == subckt_ports(netlist(TG), TG)
    m = switch_ron({"pex_rc": px["pex_rc"]}, corners=TYPICAL)
    ron = m[("pex_rc", "tt", 27.0)]["ron_max_kohm"]
    assert math.isfinite(ron) and 0.01 < ron <= 2.0, ron


def test_cap_array_3b_signoff(cap3_gds):
    n, msgs = magic_drc(cap3_gds, "cap_array_3b")
    assert n == 0, msgs
    n, per = klayout_drc(cap3_gds, "cap_array_3b")
    assert n == 0, per
    r = lvs(cap3_gds, "cap_array_3b")
    assert r.verdict == "CLEAN", r.details
    assert r.dummies_dropped == 0  # no dummy units: every MiM in the layout is a schematic unit


def test_array_patterns():
    """2^n units per bit, no dummies; inside each column group every bit with an even unit
    count has its centroid at the group centre (point-symmetric pairs)."""
    from ibtessa.cells.cap_array.layout import group_centroids, pattern
    for nb in (3, 4, 5):
        g = pattern(nb)
        cells = [v for row in g for v in row]
        for n in range(nb):
            assert cells.count(n) == 2 ** n
        assert set(cells) <= set(range(nb)) | {None}
        assert cells.count(None) == len(cells) - (2 ** nb - 1) <= 1
        for (k, n), (dr, dc, cnt) in group_centroids(nb).items():
            if cnt % 2 == 0:
                assert abs(dr) < 1e-9 and abs(dc) < 1e-9, (nb, k, n)


def test_fault_mim_spacing_fails_drc_both_decks(cap3_gds):
    bad, gap = F.mim_spacing(cap3_gds, "cap_array_3b")
    assert gap < 0.84
    n, msgs = magic_drc(bad, "cap_array_3b")
    assert n > 0 and any("capm.2a" in m for m in msgs), msgs
    n, per = klayout_drc(bad, "cap_array_3b")
    assert n > 0 and per.get("capm.2a", 0) > 0, per


def test_fault_wrong_w_fails_lvs_property():
    bad = F.tg_wrong_w(4.0)  # MN 7 x 4 um instead of 7 x 5 um
    r = lvs(bad, TG, outdir=bad.parent / "lvs")
    assert r.verdict == "PROPERTY_ERROR", (r.verdict, r.details)
    assert any("28" in d for d in r.details)


def test_fault_open_net_fails_lvs(tg_gds):
    bad = F.tg_open_net(tg_gds)
    r = lvs(bad, TG, outdir=bad.parent / "lvs")
    assert r.verdict == "NETLIST_MISMATCH", (r.verdict, r.details)


def test_fault_short_net_fails_lvs(tg_gds):
    """A metal bridge between two nets (en and a) in the layout: LVS must fail and say why."""
    bad = F.tg_short_net(tg_gds, "en", "a")
    r = lvs(bad, TG, outdir=bad.parent / "lvs")
    assert r.verdict in ("NETLIST_MISMATCH", "PIN_MISMATCH"), (r.verdict, r.details)
    assert r.details, r.verdict


def test_fault_missing_pin_fails_lvs(tg_gds):
    bad = F.tg_missing_pin(tg_gds, "en")
    r = lvs(bad, TG, outdir=bad.parent / "lvs")
    assert r.verdict == "PIN_MISMATCH", (r.verdict, r.details)


def test_blackboxed_own_cell_fails(cap3_gds, tmp_path):
    """netgen accepts an empty (placeholder) subckt as a black box and still says 'match':
    the classifier must refuse it. Netlist level: the extracted cap_array_3b netlist with the
    transmission_gate body removed. Layout level: the gate cell emptied in a GDS copy."""
    from ibtessa.netlist import netlist
    from ibtessa.signoff.lvs import netgen
    r = lvs(cap3_gds, "cap_array_3b")
    s = r.layout_netlist.read_text()
    a = s.index(".subckt transmission_gate")
    s = s[:a] + s[a:s.index("\n", a) + 1] + s[s.index(".ends", a):]
    bb = tmp_path / "bb.spice"
    bb.write_text(s)
    verdict, det = netgen(bb, "cap_array_3b", netlist("cap_array_3b"), "cap_array_3b", tmp_path / "bb.out")
    assert verdict == "BLACKBOX", (verdict, det)
    from ibtessa.cells.transmission_gate.devices import bit_switch
    bad = F.blackbox_subcell(cap3_gds, "cap_array_3b", sub=bit_switch(0))
    r2 = lvs(bad, "cap_array_3b", outdir=bad.parent / "lvs")
    assert r2.verdict != "CLEAN"


def test_missing_tool_gives_clear_error(monkeypatch, tmp_path):
    from ibtessa import tools
    monkeypatch.setattr(tools.shutil, "which", lambda name: None)
    with pytest.raises(tools.ToolMissing, match="'magic' not found"):
        magic_drc(tmp_path / "x.gds", "x")
    with pytest.raises(tools.ToolMissing, match="'klayout' not found"):
        klayout_drc(tmp_path / "x.gds", "x")
