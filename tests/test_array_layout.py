"""The array's GDS view (issue 15): the composite cells of the compiled array (bias tree, switch
matrix) composed from their own subcircuits (ibtessa.compose), zero DRC errors in both decks and
LVS clean against the compiled netlist; a leaf turned to face the channel keeps its connections."""
import shutil

import pytest

from ibtessa import BUILD
from ibtessa.compiler.array import ArraySpec
from ibtessa.compiler.views import layout as L
from ibtessa.signoff.drc import klayout_drc, magic_drc
from ibtessa.signoff.lvs import lvs

A = ArraySpec(1, 1)


@pytest.fixture(scope="module", autouse=True)
def signoff_tools():
    missing = [t for t in ("magic", "netgen", "klayout", "xschem") if not shutil.which(t)]
    assert not missing, f"sign-off tools not on PATH: {', '.join(missing)}"


@pytest.fixture(scope="module")
def parts():
    out = BUILD / "layout" / "test_array_parts"
    out.mkdir(parents=True, exist_ok=True)
    sch = L.schematic(A, BUILD / "signoff" / "test_array_parts" / "sch")
    return sch, L.leaf_gds_for(A, sch, out)


@pytest.mark.parametrize("cell", [A.bias_tree, A.matrix])
def test_composite_cell_signs_off(parts, cell):
    sch, leaf_gds = parts
    gds = leaf_gds(cell)
    n, per = klayout_drc(gds, cell)
    assert n == 0, per
    n, msgs = magic_drc(gds, cell, flat=True)
    assert n == 0, msgs
    r = lvs(gds, cell, sch, outdir=BUILD / "signoff" / "test_array_parts" / cell)
    assert r.verdict == "CLEAN", r.details


def test_turned_leaf_faces_the_channel():
    """pin_edge_of finds a block's pin edge, and the orientation turns it towards the channel."""
    import klayout.db as db
    from ibtessa.compose import orientation, pin_edge_of
    from ibtessa.signoff.flow import generate
    gds, top = generate("bias_branch")
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    assert pin_edge_of(ly, c) == "top"
    for facing, want in (("up", "top"), ("down", "bottom")):
        t = orientation(ly, c, facing, db.DCplxTrans())
        bb = c.dbbox().transformed(t)
        pins = [s.dbbox().transformed(t) for s in c.shapes(ly.layer(71, 16)).each() if not s.is_text()]
        gap = min((bb.top - p.top) if want == "top" else (p.bottom - bb.bottom) for p in pins)
        assert gap < 2.0, (facing, gap)
