"""Configuration benches (tests/cases/*.toml): the transistor-level array, configured by shifting the
bitstream through the transistor-level scan chain, against the ideal Gm/C transfer function.

Short form (CI): integrator and low-pass at tt. The full run, all four cases at tt/27, ss/125 and
ff/-40, is `make -f config.mk config-benches` (not in CI; it writes reports/config_benches.md and
exits non-zero on a case outside 10 %). Pass: pole / zero / centre frequency within 10 %.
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
            assert got[a.switch_bit("cab0_0.gmb", "crossed")] == 1
            assert got[a.switch_bit("cab0_0.b", "cab0_1")] == 1
            assert got[a.switch_bit("cab0_1.a", "cab0_0")] == 1
        assert all(got[a.switch_bit(f"cab{r}_{c}.ctl", "reset")] == 0 for r, c in a.cabs)


def test_config_errors(tmp_path):
    p = tmp_path / "bad.toml"
    p.write_text("[array]\nrows = 9\n")
    with pytest.raises(ConfigError, match="rows"):
        load(p)
    p.write_text("[array]\nrows = 1\ncols = 1\n[[cab]]\nat = [0, 1]\nfu_hz = 1e6\n")
    with pytest.raises(ConfigError, match="outside"):
        load(p)


def test_integrator_lowpass_tt():
    _check(run_cases(["integrator", "lowpass"], grid=TYPICAL))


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
