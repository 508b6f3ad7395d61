import math

import pytest

from ibtessa.sim import Job, SimError, parse_output, run, run_job


def test_rc_lowpass_pole_matches_equation(tmp_path):
    r_ohm, c_pF = 10e3, 10.0
    res = run([Job(bench="harness_rc_lowpass.sp.j2", name="rc", params=dict(r_ohm=r_ohm, c_pF=c_pF),
                   vdd=1.62)], root=tmp_path)[0]
    expected = 1 / (2 * math.pi * r_ohm * c_pF * 1e-12)
    assert res["f3db"] == pytest.approx(expected, rel=0.01)
    assert res["vdd_seen"] == pytest.approx(1.62)


def test_corners_run_in_parallel(tmp_path):
    jobs = [Job(bench="harness_rc_lowpass.sp.j2", name=f"rc_{c}", corner=c, temp=t,
                params=dict(r_ohm=1e3, c_pF=1.0)) for c, t in [("ss", 125), ("ff", -40), ("tt_mm", 27)]]
    res = run(jobs, workers=3, root=tmp_path)
    assert [r.job.corner for r in res] == ["ss", "ff", "tt_mm"]
    assert all(r["f3db"] == pytest.approx(159.15e6, rel=0.01) for r in res)


def test_unknown_corner_is_a_clear_error(tmp_path):
    with pytest.raises(SimError, match="unknown process corner 'xx'"):
        run_job(Job(bench="harness_rc_lowpass.sp.j2", name="bad", corner="xx",
                    params=dict(r_ohm=1, c_pF=1)), root=tmp_path)


def test_failing_deck_is_a_clear_error(tmp_path):
    with pytest.raises(SimError, match="did not converge or did not load|exited with code"):
        run_job(Job(bench="harness_diverge.sp.j2", name="diverge"), root=tmp_path)


def test_missing_measurement_names_itself(tmp_path):
    res = run_job(Job(bench="harness_rc_lowpass.sp.j2", name="rc2", params=dict(r_ohm=1e3, c_pF=1)),
                  root=tmp_path)
    with pytest.raises(SimError, match="'nosuch' missing"):
        res["nosuch"]


def test_missing_tool_is_a_clear_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimError, match="'ngspice' is not on PATH"):
        run_job(Job(bench="harness_rc_lowpass.sp.j2", name="x", params=dict(r_ohm=1, c_pF=1)), root=tmp_path)


def test_parse_output_reads_meas_and_echo_lines():
    m = parse_output("f3db                =  1.591549e+06\nMEAS gain_db -3.5\njunk line\n")
    assert m == {"f3db": 1.591549e6, "gain_db": -3.5}
