"""Configuration benches (tests/cases/*.toml): the transistor-level array, configured by shifting the
bitstream through the transistor-level scan chain, against the ideal Gm/C transfer function.

Short form (CI): all four cases at tt. The full run, all four cases at tt/27, ss/125 and
ff/-40, is `make -f config.mk config-benches` (not in CI; it writes reports/config_benches.md and
exits non-zero on a case outside 10 %). Pass: pole / zero / centre frequency within 10 % (the
brief); every other parameter of the transfer function within 10 % or listed in spec/unmet.toml.
"""
from __future__ import annotations

import pytest

from ibtessa.compiler.config import ConfigError, load
from ibtessa.conditions import TYPICAL
from ibtessa.compiler.config_benches import CASES, TOL, run_cases



def _check(results):
    bad = [f"{r['case']} {r['corner']}: {r['key']} {r[r['key']]:.4g} vs ideal {r[r['key'] + '_ideal']:.4g} "
           f"({r['key_err_pct']:+.1f} %)" for r in results if abs(r["key_err_pct"]) > 100 * TOL]
    assert not bad, "; ".join(bad)


def test_cases_parse_and_bitstreams():
    """Each case resolves (synthetic calibration, no simulation) to a bitstream of the array's length
    whose named bits carry the case's routing."""
    from ibtessa.compiler import bitmap
    cal = {"corner": "synthetic", "km": [1, 2, 4, 8], "vctrl": [0.0, 0.9, 1.8],
           "a_rad_per_s": {str(k): [9.6e6, 26e6, 46e6] for k in (1, 2, 4, 8)}}
    expect = {"integrator": {"cab0_0.sw_in": 1, "cab0_0.sw_fb": 0},
              "lowpass": {"cab0_0.sw_in": 1, "cab0_0.sw_fb": 1},
              "pi": {"cab0_1.sw_fb": 1, "cab0_1.sw_out": 1, "cab0_0.sw_out": 0},
              "bandpass": {"cab0_0.sw_fb": 1, "cab0_1.sw_fb": 0}}
    for case, exp in expect.items():
        cfg, raw = load(CASES / f"{case}.toml")
        assert raw["bench"]["kind"] == case
        cfg.resolve(cal)
        stream = cfg.bitstream()
        order = cfg.array.bits()
        assert len(stream) == len(order)
        got = bitmap.from_flops(list(reversed(stream)), order)
        for k, v in exp.items():
            assert got[k] == v, (case, k)
        a = cfg.array
        if case == "bandpass":
            assert got["cab0_0.sw_bx"] == 1 and got["cab0_0.sw_b"] == 0
            assert got[a.switch_bit("cab0_0.b", "cab0_1")] == 1
            assert got[a.switch_bit("cab0_1.a", "cab0_0")] == 1
        assert all(got[f"cab{r}_{c}.rst"] == 0 for r, c in a.cabs)
        # gains set independently, as mirror ratios of the CAB's own transconductors
        km = {cc.at: cc.km for cc in cfg.cabs}
        if case == "lowpass":            # DC gain 2 = KM_A / KM_C
            assert km[(0, 0)]["a"] == 2 * km[(0, 0)]["c"]
        if case == "pi":                 # Kp 2 = KM_B / KM_C of the summer, A = B
            assert km[(0, 1)]["b"] == km[(0, 1)]["a"] == 2 * km[(0, 1)]["c"]
        if case == "bandpass":           # peak gain 1 = KM_A / KM_C; Q from KM_B / KM_C (pre-distorted)
            assert km[(0, 0)]["a"] == km[(0, 0)]["c"]
        for cc in cfg.cabs:
            t = cc.targets()
            assert set(cc.km) == set(t) and cc.ratio_err < 0.07, (case, cc)
            for g, k in cc.km.items():   # the KM ratios follow the targets' ratios
                assert abs(k / cc.km[max(t, key=t.get)] / (t[g] / max(t.values())) - 1) < 0.15, (case, cc)
                assert [got[f"cab{cc.at[0]}_{cc.at[1]}.km{g}{i}"] for i in range(a.mirror_bits)] == \
                    [(k - 1) >> i & 1 for i in range(a.mirror_bits)]


def test_config_errors(tmp_path):
    p = tmp_path / "bad.toml"
    p.write_text("[array]\nrows = 9\n")
    with pytest.raises(ConfigError, match="rows"):
        load(p)
    p.write_text("[array]\nrows = 1\ncols = 1\n[[cab]]\nat = [0, 1]\nfu_hz = 1e6\n")
    with pytest.raises(ConfigError, match="outside"):
        load(p)


# Every parameter of each case's ideal transfer function (issue 18): the key (pole / zero / centre
# frequency, the brief's figure) must be within 10 %; every other parameter within 10 % too, or
# listed with its measured value in spec/unmet.toml (quantity cfg_<case>_<param>_err_pct). The PI's
# high pole (placed 10x above the zero to bound the summer) is reported, not held.
PARAMS = {"integrator": ("fu_hz",), "lowpass": ("fpole_hz", "dc_gain"),
          "pi": ("fzero_hz", "kp", "ki_per_s"), "bandpass": ("fcentre_hz", "q", "peak_gain")}
PHASE_TOL_DEG = 5.0


def _measurements(results):
    from ibtessa.spec import Measurement
    ms = []
    for r in results:
        c = f"{r['case']} {r['corner']} {r['temp']:g}C"
        for p in PARAMS[r["case"]]:
            ms.append(Measurement(f"cfg_{r['case']}_{p}_err_pct", c, r[f"{p}_err_pct"]))
        if r["case"] == "integrator":
            ms.append(Measurement("cfg_integrator_phase_err_deg", c, r["phase_at_fu_deg"] + 90.0))
    return ms


def _hold(results):
    """Key within 10 % (hard); other parameters within 10 % or listed; a listed one that is met
    fails (remove its entry)."""
    from ibtessa.spec import check, format_lines, load_unmet, problems
    _check(results)
    ms = _measurements(results)
    unmet = load_unmet()
    listed = {c.quantity for u in unmet for c in u.checks}
    lines = check([], ms, unmet)
    print(format_lines(lines))
    bad = [f"{m.quantity} = {m.value:+.2f} at {m.condition}" for m in ms
           if m.quantity not in listed and abs(m.value) > (PHASE_TOL_DEG if "phase" in m.quantity else 100 * TOL)]
    assert not bad, "unlisted: " + "; ".join(bad)
    assert not problems(lines), problems(lines)


def test_all_cases_tt():
    """CI: every case at tt/27, each parameter of its transfer function held."""
    res = run_cases(["integrator", "lowpass", "pi", "bandpass"], grid=TYPICAL, workers=2)
    _hold(res)


def test_calibration_is_keyed_by_the_compiled_array(monkeypatch, tmp_path):
    """An array with 2 mirror bits and 3 capacitor bits is calibrated on its own CAB: the
    transconductor_m2 netlist, 2 KM bits, KM 1/2/4, code 4 of the 3-bit array (no simulation:
    the decks are captured)."""
    import ibtessa.compiler.config as config
    import ibtessa.sim as sim
    seen = []

    class Fake:
        def __init__(self, job):
            self.job = job

        def __getitem__(self, k):
            return 1e6

    def fake_run(jobs, workers=None, root=None):
        seen.extend(jobs)
        return [Fake(j) for j in jobs]
    monkeypatch.setattr(sim, "run", fake_run)
    monkeypatch.setattr(config, "CAL_DIR", tmp_path)
    cal = config.calibrate("ss", 125.0, mirror_bits=2, cap_bits=3)
    assert (cal["mirror_bits"], cal["cap_bits"], cal["km"], cal["code"]) == (2, 3, [1, 2, 4], 4)
    assert seen and all(j.params["gm_cell"] == "transconductor_m2" and len(j.params["km_bits"]) == 2
                        and j.params["cap_cell"] == "cap_array_3b" and len(j.params["cap_bits"]) == 3
                        for j in seen)
    assert "transconductor_m2" in sim.render(seen[0])
    # the 3/4-bit calibration of the same corner is a different cache entry
    assert config.calibrate("ss", 125.0)["mirror_bits"] == 3 and len(list(tmp_path.glob("*.json"))) == 2
