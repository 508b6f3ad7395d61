from ibtessa.spec import BLOCKS, Check, Conditions, Measurement, check, format_lines, load_table, run_spec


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
    assert format_lines(lines).splitlines()[-1] == "0 passed, 1 failed"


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
