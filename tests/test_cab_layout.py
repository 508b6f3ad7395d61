"""The CAB laid out whole (issue 14): the compiler's CAB cell placed and wired from its own
netlist, zero DRC errors in both decks, LVS clean against the compiled CAB subcircuit with
properties and pins, and planted faults in the CAB layout (a net shorted, a net opened) fail LVS.
The CAB's size is the cab_area row (spec/cab.toml), listed in spec/unmet.toml until it fits."""
import json
import shutil

import pytest

from ibtessa.cells.cab import layout as cl
from ibtessa.compiler.array import ArraySpec
from ibtessa.compose import connectivity
from ibtessa.signoff import faults as F
from ibtessa.signoff.drc import klayout_drc, magic_drc
from ibtessa.signoff.lvs import lvs, subckt_ports

CAB = ArraySpec(1, 1).cab


@pytest.fixture(scope="module", autouse=True)
def signoff_tools():
    missing = [t for t in ("magic", "netgen", "klayout", "xschem") if not shutil.which(t)]
    assert not missing, f"sign-off tools not on PATH: {', '.join(missing)}"


@pytest.fixture(scope="module")
def cab_gds():
    gds, top = cl.build()
    assert top == CAB
    return gds


@pytest.fixture(scope="module")
def cab_sch():
    return cl.schematic(ArraySpec(1, 1))


def test_connectivity_is_the_compiled_cab(cab_sch):
    """Every instance and device of the compiled CAB subcircuit is placed: the leaves by cell,
    the CAB's own routing logic as one generated cell."""
    ports, insts, fets = connectivity(cab_sch, CAB)
    assert ports == subckt_ports(cab_sch, CAB)
    cells = sorted(i.cell for i in insts)
    assert cells.count("transconductor") == 3 and cells.count("opamp") == 1
    assert cells.count("cap_array") == 2 and sum(c.startswith("transmission_gate") for c in cells) == 18
    assert len(fets) == 10 and {f.kind for f in fets} == {"nfet", "pfet"}


def test_drc_both_decks(cab_gds):
    n, per = klayout_drc(cab_gds, CAB)
    assert n == 0, per
    n, msgs = magic_drc(cab_gds, CAB, flat=True)
    assert n == 0, msgs


def test_lvs_clean_with_pins(cab_gds, cab_sch):
    r = lvs(cab_gds, CAB, cab_sch, outdir=cab_gds.parent.parent / "signoff" / f"{CAB}_test")
    assert r.verdict == "CLEAN", r.details
    meta = json.loads(cab_gds.with_suffix(".json").read_text())
    # every CAB pin sits on a channel track, at the CAB's edge
    assert set(subckt_ports(cab_sch, CAB)) <= set(meta["tracks"])


@pytest.mark.parametrize("fault", ["short", "open"])
def test_planted_layout_faults_fail_lvs(cab_gds, cab_sch, fault):
    bad = F.cab_short_tracks(cab_gds) if fault == "short" else F.cab_open_track(cab_gds)
    r = lvs(bad, CAB, cab_sch, outdir=bad.parent / "lvs", top=CAB)
    assert r.verdict == "NETLIST_MISMATCH", (fault, r.verdict, r.details)


def test_postlayout_short(cab_gds, cab_sch):
    """The CAB extracted (Magic, C) simulates in the CAB's own benches: the in-place integrator at
    tt/27 C (lo and hi settings) and the tiled supply current, schematic beside post-layout. The
    low end of the integrator range (4.65 pF, KM 1) must agree within 15 %: the layout adds
    parasitics, not a different circuit; the high end and the current are judged by the spec
    rows and the unmet list (the table is printed by `make signoff CELL=cab_m3_c4`)."""
    from ibtessa.cells.cab import postlayout as cpl
    from ibtessa.conditions import TYPICAL
    from ibtessa.signoff.pex import pex, stats
    px = pex(cab_gds, CAB, cab_sch, rc=False)
    assert stats(px["pex_c"])["C"] > 100
    m = cpl.compare({"sch": None, "pex_c": px["pex_c"]}, TYPICAL)
    sch, post = m[("sch", "tt", 27.0)], m[("pex_c", "tt", 27.0)]
    assert abs(post["fu_min_MHz"] / sch["fu_min_MHz"] - 1) < 0.15, (sch, post)
    assert post["fu_max_MHz"] > 1.0 and abs(post["icab_uA"] / sch["icab_uA"] - 1) < 0.05, (sch, post)
