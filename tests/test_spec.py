from pathlib import Path

import pytest

from ibtessa import ROOT
from ibtessa.spec import (BLOCKS, UNMET, Check, Conditions, Measurement, SpecError, Unmet, check,
                          format_lines, format_unmet, listed_but_met, load_table, load_unmet, problems,
                          run_spec)


def test_table_has_all_fourteen_brief_rows():
    rows = [r for r in load_table() if r.kind == "brief"]
    assert [r.id for r in rows] == [
        "gm_range", "gm_deviation", "thd", "integrator_fu", "opamp_gain", "opamp_pm", "opamp_cmrr",
        "cmfb_pm", "switch_ron", "bias_current", "bias_startup", "cap_dnl", "cab_current", "cab_area"]
    for r in rows:
        assert r.brief and r.conditions and r.bench and r.checks
        assert r.block in BLOCKS


def test_revised_rows_carry_a_reason_and_the_brief_figure_stays():
    rows = {r.id: r for r in load_table()}
    assert "+-20 %" in rows["bias_current"].brief
    assert "hand analysis" in rows["bias_current"].revision
    unrevised = [r for r in rows.values() if not r.revision]
    assert len(unrevised) == len(rows) - 1


def test_missing_measurement_is_a_fail():
    rows = [r for r in load_table() if r.id == "switch_ron"]
    lines = check(rows, [])
    assert len(lines) == 1 and not lines[0].passed
    assert "no measurement" in format_lines(lines)
    assert format_lines(lines).splitlines()[-1] == "0 passed, 0 unmet (listed), 1 failed"


def test_pass_fail_and_nan():
    rows = [r for r in load_table() if r.id == "gm_range"]
    ms = [Measurement("gm_min_uA_per_V", "tt", 4.0), Measurement("gm_max_uA_per_V", "tt", 90.0),
          Measurement("gm_max_uA_per_V", "ss", 70.0), Measurement("gm_max_uA_per_V", "ff", float("nan"))]
    lines = check(rows, ms)
    assert [l.passed for l in lines] == [True, True, False, False]
    assert Check("q", min=-50, max=90).margin(-60) == -10


def test_block_without_cell_module_fails(monkeypatch):
    import ibtessa.spec as spec
    monkeypatch.setattr(spec, "measure_block", lambda b, c: ([], "no module"))
    text, ok = spec.run_spec(["switch"], Conditions(short=True))
    assert not ok and "FAIL" in text


def test_short_grid_is_typical_plus_two_extremes():
    assert Conditions(short=True).grid() == [("tt", 27.0), ("ss", 125.0), ("ff", -40.0)]
    assert len(Conditions().grid()) == 15


def test_cli_rejects_unknown_block_and_corner(capsys):
    from ibtessa.cli import main
    assert main(["spec", "--block", "nosuch"]) == 2
    assert "unknown block 'nosuch'" in capsys.readouterr().err
    assert main(["spec", "--block", "switch", "--corners", "zz"]) == 2
    assert "unknown corner 'zz'" in capsys.readouterr().err


# ---- the one list of unmet figures (spec/unmet.toml) ------------------------------------------------
def _entry(**kw):
    d = dict(id="e", row="switch_ron", brief="b", limit="l", measured="m", condition="c",
             date="2026-12-16", to_meet="t")
    d.update(kw)
    return Unmet(**d)


def test_unmet_list_loads_and_names_every_field():
    rows = {r.id for r in load_table()}
    unmet = load_unmet()
    assert unmet, "the list is empty: then `make release` may cut a release"
    for u in unmet:
        assert u.row == "" or u.row in rows
        assert u.brief and u.limit and u.measured and u.condition and u.date and u.to_meet
    ids = {u.id for u in unmet}
    # the brief figure behind the milestone-1 revision stays listed with its own check
    bias = next(u for u in unmet if u.row == "bias_current")
    assert bias.checks and bias.checks[0].min == -20.0 and bias.checks[0].max == 20.0
    assert {"cab_area", "postlayout_table", "array_density"} <= ids


def test_listed_row_failure_is_unmet_not_fail():
    rows = [r for r in load_table() if r.id == "switch_ron"]
    ms = [Measurement("ron_kohm", "tt", 2.5), Measurement("ron_kohm", "ss", 1.5)]
    lines = check(rows, ms, [_entry()])
    assert [l.verdict for l in lines] == [UNMET, "PASS"]
    assert not problems(lines)
    assert "UNMET (listed)" in format_lines(lines)


def test_unlisted_failure_fails_the_run():
    rows = [r for r in load_table() if r.id == "switch_ron"]
    lines = check(rows, [Measurement("ron_kohm", "tt", 2.5)], [_entry(row="cap_dnl")])
    assert lines[0].verdict == "FAIL"
    assert problems(lines) and "unlisted FAIL: switch_ron" in problems(lines)[0]


def test_listed_but_met_fails_the_run():
    rows = [r for r in load_table() if r.id == "switch_ron"]
    lines = check(rows, [Measurement("ron_kohm", "tt", 1.5)], [_entry(id="ron_listed")])
    assert listed_but_met(lines) == ["ron_listed"]
    assert any("listed but met" in p for p in problems(lines))
    assert "remove it from spec/unmet.toml" in format_lines(lines)


def test_entry_with_own_figure_both_ways():
    """A brief figure behind a revised limit: the row passes its revised limit, the entry's own
    check carries the brief's figure; met in every line -> the entry must go."""
    rows = [r for r in load_table() if r.id == "bias_current"]
    e = _entry(id="bias_brief", row="bias_current", checks=(Check("ibias_dev_pct", min=-20, max=20),))
    lines = check(rows, [Measurement("ibias_dev_pct", "ss", 35.0)], [e])
    assert [l.verdict for l in lines] == ["PASS", UNMET] and not problems(lines)
    lines = check(rows, [Measurement("ibias_dev_pct", "ss", 15.0)], [e])
    assert listed_but_met(lines) == ["bias_brief"]
    # not measured in this run -> no line, no verdict on the entry
    assert [l.row.id for l in check(rows, [], [e])] == ["bias_current"]


def test_malformed_unmet_list_is_a_clear_error(tmp_path, capsys):
    p = tmp_path / "u.toml"
    p.write_text('[[unmet]]\nid = "x"\nrow = "nosuch"\nbrief = "b"\nlimit = "l"\nmeasured = "m"\n'
                 'condition = "c"\ndate = "d"\nto_meet = "t"\n')
    with pytest.raises(SpecError, match="row 'nosuch'"):
        load_unmet(p)
    p.write_text('[[unmet]]\nid = "x"\nrwo = "gm_range"\n')
    with pytest.raises(SpecError, match="unknown key"):
        load_unmet(p)


def test_cli_prints_the_list(capsys):
    from ibtessa.cli import main
    assert main(["unmet"]) == 0
    out = capsys.readouterr().out
    for u in load_unmet():
        assert u.id in out and u.brief in out
    assert format_unmet([]) == "Unmet figures: none"


def test_release_refuses_while_the_list_holds_a_row(tmp_path, capsys):
    from ibtessa.release import release
    assert release([], outdir=tmp_path) == 2
    err = capsys.readouterr().err
    assert all(u.id in err for u in load_unmet())
    assert not any(tmp_path.iterdir())
    # with an empty list it writes the tarball of a compiled directory
    d = tmp_path / "1x1"
    d.mkdir()
    (d / "fpaa_1x1_datasheet.md").write_text("x")
    assert release([str(d)], unmet=[], outdir=tmp_path / "rel") == 0
    assert len(list((tmp_path / "rel").glob("ibtessa-*.tar.gz"))) == 1


def test_nothing_in_tests_is_skipped():
    """No skip, skipif or xfail anywhere in tests: an unmet figure lives in spec/unmet.toml only."""
    words = ("pytest.skip", "mark.skip", "skipif", "xfail", "importorskip")
    for f in (ROOT / "tests").rglob("*.py"):
        text = f.read_text()
        if f.name == "test_spec.py":
            text = text.split("def test_nothing_in_tests_is_skipped")[0]
        assert not any(w in text for w in words), f


def test_entry_failing_at_some_corners_is_judged_only_there():
    """An entry that fails only at fs is not 'met' by a run without fs; a run with fs judges it."""
    rows = [r for r in load_table() if r.id == "switch_ron"]
    e = _entry(id="ron_fs", at=("fs",))
    lines = check(rows, [Measurement("ron_kohm", "tt 27C 1.8V", 1.5)], [e])
    assert listed_but_met(lines) == [] and not problems(lines)
    lines = check(rows, [Measurement("ron_kohm", "fs -40C 1.8V", 1.5)], [e])
    assert listed_but_met(lines) == ["ron_fs"]
    lines = check(rows, [Measurement("ron_kohm", "fs -40C 1.8V", 2.5)], [e])
    assert lines[0].verdict == UNMET and not problems(lines)
