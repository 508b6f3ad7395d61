"""Layout of the configuration scan chain (issue 15 groundwork): the kit's standard cells in
rows with tap cells, zero DRC errors in both decks, LVS clean against the compiled
scan_chain_<N>.spice with the flop and buffer compared transistor by transistor, every pin a
met4 stub on the top edge reachable from outside, and a planted open (one q -> D wire cut)
caught by LVS; the shift bench on the C-extracted 8-bit chain at tt 27 C without error."""
import json
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from ibtessa import ROOT
from ibtessa.cells.scan_chain import layout as sl
from ibtessa.cells.scan_chain import postlayout as spl
from ibtessa.cells.scan_chain.devices import DOUT_BUF_CELL, FLOP_CELL, pins
from ibtessa.signoff import faults as F
from ibtessa.signoff.drc import klayout_drc, magic_drc
from ibtessa.signoff.lvs import lvs

SIZES = (8, 25, 100)          # 25: the 1x1 array's chain
LU_TAP_DISTANCE_UM = 15.0     # the kit's latch-up rule: diffusion within 15 um of a tap


@pytest.fixture(scope="module", autouse=True)
def signoff_tools():
    missing = [t for t in ("magic", "netgen", "klayout", "ngspice") if not shutil.which(t)]
    assert not missing, f"sign-off tools not on PATH: {', '.join(missing)}"


@pytest.fixture(scope="module")
def gds():
    return {n: sl.build(n) for n in SIZES}


@pytest.fixture(scope="module")
def compiled_25(tmp_path_factory):
    """scan_chain_25.spice as `compile --rows 1 --cols 1` writes it."""
    out = tmp_path_factory.mktemp("compile") / "1x1"
    subprocess.run([sys.executable, "-m", "ibtessa", "compile", "--rows", "1", "--cols", "1",
                    "-o", str(out)], check=True, cwd=ROOT, capture_output=True)
    return out / "scan_chain_25.spice"


def meta(gds_path):
    return json.loads(gds_path.with_suffix(".json").read_text())


@pytest.mark.parametrize("n", SIZES)
def test_drc_both_decks(gds, n):
    cell = f"scan_chain_{n}"
    assert magic_drc(gds[n], cell) == (0, [])
    assert klayout_drc(gds[n], cell) == (0, {})


@pytest.mark.parametrize("n", SIZES)
def test_lvs_clean_transistor_level(gds, n, compiled_25):
    """LVS against the compiled chain, the flop and the buffer compared as the kit's own
    subckts (their transistors, from the kit's SPICE), not as black boxes."""
    cell = f"scan_chain_{n}"
    sch = sl.lvs_schematic(n, compiled_25 if n == 25 else None)
    r = lvs(gds[n], cell, sch)
    assert r.verdict == "CLEAN", r.details
    text = r.out.read_text()
    for kit_cell in (FLOP_CELL, DOUT_BUF_CELL):
        assert f"Circuit 1: {kit_cell}" in text and f"Circuit 2: {kit_cell}" in text
    flop = text.split(f"Circuit 1: {FLOP_CELL}", 1)[1]
    assert "sky130_fd_pr__pfet_01v8_hvt" in flop and "sky130_fd_pr__nfet_01v8" in flop
    top = text.split(f"Circuit 1: {cell}", 1)[1]   # the first block: the summary
    assert f"{FLOP_CELL} ({n})" in top and f"{DOUT_BUF_CELL} (1)" in top


def test_planted_open_fails_lvs(gds):
    """q3 -> D of flop 4 cut in a copy: LVS must fail."""
    bad = F.scan_open_q(gds[25], 3)
    r = lvs(bad, "scan_chain_25", sl.lvs_schematic(25), outdir=bad.parent)
    assert r.verdict == "NETLIST_MISMATCH", r.details


def test_postlayout_shift_8(gds):
    """The shift bench (109 checks) on Magic's C extraction of scan_chain_8 at tt 27 C 1.8 V:
    no error, and clock-to-q slower than with the kit's SPICE (which holds no junction areas
    or cell wiring) but far inside the 5 ns clock."""
    cond = spl.CONDITIONS[:1]
    m = spl.compare(8, gds[8], cond)
    ok, rows = spl.table(m, cond)
    assert ok, rows
    sch, post = m[("sch", *cond[0])], m[("pex_c", *cond[0])]
    assert post["nchecks"] == 109 and post["scan_errors"] == 0
    assert sch["tcq_rise_max_ps"] < post["tcq_rise_max_ps"] < 1000


SIZE_UM = {8: (50.19, 6.69), 25: (80.55, 9.41), 100: (141.27, 17.57)}   # measured, width x height


@pytest.mark.parametrize("n", SIZES)
def test_size(gds, n):
    """The size as measured (reports/signoff.md) and as the plan gives it; at most 1.5 x the
    flops' own area (7.36 x 2.72 um each) beyond the trunks and one position's worth per row."""
    m = meta(gds[n])
    pl = sl.plan(n)
    assert (m["width_um"], m["height_um"]) == pytest.approx(SIZE_UM[n], abs=0.01)
    assert m["bbox"][0] == pytest.approx(sl.LEFT_EDGE_UM, abs=0.01)
    assert m["bbox"][2] == pytest.approx(pl.width_um + sl.NWELL_OVERHANG_UM, abs=0.01)
    assert m["height_um"] == pytest.approx(pl.top_um + sl.MIN_PAD_UM / 2, abs=0.01)
    core_um2 = pl.width_um * pl.height_um
    assert core_um2 < 1.5 * (n + pl.rows) * 7.36 * 2.72


@pytest.mark.parametrize("n", SIZES)
def test_pins_on_top_edge(gds, n):
    """Every pin a met4 stub with its text on 71/16, ending at the top edge; nothing else of the
    cell reaches the top edge (a parent's met4 column lands on the stub from above)."""
    m = meta(gds[n])
    ly = db.Layout()
    ly.read(str(gds[n]))
    top = ly.cell(m["cell"])
    y_top = m["bbox"][3]
    texts = {s.text_string: s.dtext.x for s in top.shapes(ly.layer(71, 16)).each() if s.is_text()}
    assert sorted(texts) == sorted(pins(n))
    m4 = db.Region(top.begin_shapes_rec(ly.layer(71, 20))).merged()
    at_top = [p.bbox() for p in m4.each() if p.bbox().top * ly.dbu >= y_top - 1e-6]
    assert len(at_top) == len(texts)
    for name, x in texts.items():   # exactly one stub under each pin text
        assert sum(b.left * ly.dbu <= x <= b.right * ly.dbu for b in at_top) == 1, name
    edge = db.Region(db.DBox(m["bbox"][0], y_top - 0.3, m["bbox"][2], y_top).to_itype(ly.dbu))
    for li in ly.layer_indexes():
        if ly.get_info(li).layer != 71:
            assert (db.Region(top.begin_shapes_rec(li)) & edge).is_empty(), str(ly.get_info(li))


@pytest.mark.parametrize("n", SIZES)
def test_rows_taps_and_abutment(gds, n):
    """Cells on the 0.46 x 2.72 um grid, odd rows turned by 180 deg (shared rails), no point of
    a flop or the buffer further than the latch-up distance from a tap of its row."""
    ly = db.Layout()
    ly.read(str(gds[n]))
    top = ly.cell(meta(gds[n])["cell"])
    taps, cells = {}, []
    for inst in top.each_inst():
        t = inst.dcplx_trans
        box = t * db.DBox(0, 0, sl.CELL_W_UM[inst.cell.name], sl.ROW_H_UM)
        row = round(box.bottom / sl.ROW_H_UM)
        assert box.bottom == pytest.approx(row * sl.ROW_H_UM, abs=1e-6)
        assert box.left / sl.SITE_W_UM == pytest.approx(round(box.left / sl.SITE_W_UM), abs=1e-6)
        assert t.angle == (180 if row % 2 else 0) and not t.is_mirror()
        (taps.setdefault(row, []) if inst.cell.name == sl.TAP_CELL else cells).append((row, box))
    assert len(cells) == n + 1
    for row, b in cells:
        xs = [b.left + 0.1 * i for i in range(int(b.width() / 0.1) + 1)]
        far = max(min(max(0.0, t.left - x, x - t.right) for _, t in taps[row]) for x in xs)
        assert far < LU_TAP_DISTANCE_UM, (row, b, far)
