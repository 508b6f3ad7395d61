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


def test_lef_reads_in_openroad(parts, tmp_path):
    """The LEF abstract of a composed cell reads in OpenROAD with the sky130hd technology LEF:
    its size is the GDS bounding box and it carries one pin per port of the subcircuit."""
    import os
    import re
    import subprocess
    import klayout.db as db
    from ibtessa.compiler.views.lef import write
    from ibtessa.signoff.lvs import subckt_ports
    sch, leaf_gds = parts
    cell = A.bias_tree
    gds = leaf_gds(cell)
    lef = write(gds, cell, tmp_path / f"{cell}.lef")
    tlef = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef")
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_lef {tlef}\nread_lef {lef}\nset m [[ord::get_db] findMaster {cell}]\n"
                   "puts \"MASTER [$m getWidth] [$m getHeight] [llength [$m getMTerms]]\"\nexit\n")
    assert shutil.which("openroad"), "openroad not on PATH"
    p = subprocess.run(["openroad", "-no_init", "-exit", str(tcl)], capture_output=True, text=True, timeout=300)
    m = re.search(r"MASTER (\d+) (\d+) (\d+)", p.stdout)
    assert m, p.stdout[-800:] + p.stderr[-800:]
    ly = db.Layout()
    ly.read(str(gds))
    bb = ly.cell(cell).dbbox()
    assert abs(int(m.group(1)) / 1000 - bb.width()) < 0.01 and abs(int(m.group(2)) / 1000 - bb.height()) < 0.01
    assert int(m.group(3)) == len(subckt_ports(sch, cell))


def test_array_1x1_signs_off():
    """The whole 1x1 array as layout (bias core, bias tree, scan chain, switch matrix, CAB):
    zero DRC errors in both decks, LVS clean against the compiled netlist with the kit's
    standard cells compared at transistor level. (1x2 and 2x2: make signoff-arrays.)"""
    ok, text = L.signoff(A)
    assert ok, text
