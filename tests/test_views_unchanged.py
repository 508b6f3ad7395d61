"""The array text views (netlists, Verilog model and testbench, Makefile, datasheet, bit map) are
rendered from ibtessa/templates/; they must stay byte-identical to the golden copies in
tests/cases/golden/<RxC>_c<cap bits>_m<mirror bits>/, generated from the f-string code before
the move to templates (commit 3ce5ba9); the datasheets were regenerated when they were filled
from the spec results (issue 16). The junction-geometry copies (ibtessa.netlist.add_junctions,
rewritten through klayout.db.Netlist) must be netlist-equivalent to tests/cases/golden/junctions/."""
from __future__ import annotations

import random
import shutil
from pathlib import Path

import pytest

from ibtessa.compiler import bitmap
from ibtessa.compiler.array import ArraySpec
from ibtessa.compiler.views import datasheet, spice, verilog

GOLDEN = Path(__file__).parent / "cases" / "golden"
CASES = sorted(p.name for p in GOLDEN.iterdir() if p.is_dir() and p.name != "junctions")


def _spec(case: str) -> ArraySpec:
    size, cb, mb = case.split("_")
    r, c = map(int, size.split("x"))
    return ArraySpec(r, c, int(cb[1:]), int(mb[1:]))


def _files(a: ArraySpec) -> dict[str, Path]:
    """{cell: path} as views.spice.write returns it, without running xschem (names only)."""
    cells = list(spice.xschem_cells(a)) + [a.cap_cell, a.gm_cell, a.cab, a.bias_tree, a.matrix, a.chain]
    return {c: Path(f"{c}.spice") for c in cells}


def golden_datasheet(a: ArraySpec) -> str:
    """The datasheet filled from fixed copies of the spec results and the calibration
    (tests/cases/golden/spec_results.json, calibration_m3_c4_tt_27.json) and of the unmet list
    (unmet.toml), so that a new `make spec` or a change of the list does not change the goldens."""
    return datasheet.datasheet(a, GOLDEN / "spec_results.json", GOLDEN / "calibration_m3_c4_tt_27.json",
                               GOLDEN / "unmet.toml")


def rendered(a: ArraySpec) -> dict[str, str]:
    files = _files(a)
    out = {f"{a.cab}.spice": spice.cab_spice(a), f"{a.bias_tree}.spice": spice.bias_tree_spice(a),
           f"{a.matrix}.spice": spice.matrix_spice(a),
           f"{a.top}.spice": spice.top_spice(a, [p.name for p in files.values()]),
           "Makefile": spice.makefile(a, files | {a.top: Path(f"{a.top}.spice")}),
           f"{a.top}_config.v": verilog.model(a), f"{a.top}_datasheet.md": golden_datasheet(a)}
    if a.gm_cell != "transconductor":
        out[f"{a.gm_cell}.spice"] = spice.transconductor_variant(a.mirror_bits)
    rnd = random.Random(7)
    vals = {b: rnd.randint(0, 1) for b in a.bits()}
    out["tb.v"] = verilog.testbench(a, bitmap.to_bitstream(vals, a.bits()))
    return out


@pytest.mark.parametrize("case", CASES)
def test_rendered_views_match_golden(case):
    a = _spec(case)
    got = rendered(a)
    golden = {p.name for p in (GOLDEN / case).iterdir()} - {f"{a.top}_bitmap.json"}
    assert set(got) == golden
    for name, text in got.items():
        assert text == (GOLDEN / case / name).read_text(), f"{case}/{name} differs from the golden copy"


@pytest.mark.parametrize("case", ["1x1_c4_m3", "1x2_c4_m3", "1x1_c4_m2"])
def test_compiled_views_match_golden(case, tmp_path):
    from ibtessa.compiler.compile import compile_array
    a = _spec(case)
    compile_array(a, tmp_path / case)
    for g in (GOLDEN / case).iterdir():
        if g.name.endswith("_datasheet.md"):   # filled from reports/: the rendered default
            assert (tmp_path / case / g.name).read_text() == datasheet.datasheet(a), g.name
        elif g.name != "tb.v":
            assert (tmp_path / case / g.name).read_text() == g.read_text(), g.name


JUNC = sorted(p.name for p in (GOLDEN / "junctions").glob("*.spice") if not p.stem.endswith("_junc"))


@pytest.mark.parametrize("name", JUNC)
def test_junctions_netlist_equivalent(name, tmp_path):
    """add_junctions (through klayout.db.Netlist) gives the same netlist as the original line
    rewriter: same circuits, pins, devices, connections and parameters, ad/as/pd/ps included."""
    from ibtessa import spiceio
    from ibtessa.netlist import add_junctions
    src = tmp_path / name
    shutil.copy(GOLDEN / "junctions" / name, src)
    new = add_junctions(src)
    ref = GOLDEN / "junctions" / name.replace(".spice", "_junc.spice")
    assert spiceio.canonical(new) == spiceio.canonical(ref)
    assert spiceio.canonical(new).count("AD=") == ref.read_text().count(" ad=")
    # idempotent: a copy that already has the junction geometry is left as it is
    again = add_junctions(new)
    assert spiceio.canonical(again) == spiceio.canonical(ref)


def test_spice_bitmap_reads_golden_top():
    for case in CASES:
        a = _spec(case)
        smap = spice.spice_bitmap((GOLDEN / case / f"{a.top}.spice").read_text())
        assert [smap[i] for i in range(len(smap))] == ["cfg_" + b.replace(".", "_") for b in a.bits()]
