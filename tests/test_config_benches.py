"""Configuration benches (tests/cases/*.toml): the transistor-level array, configured by shifting the
bitstream through the transistor-level scan chain, against the ideal Gm/C transfer function.

Short form (CI): integrator and low-pass at tt. The full run, all four cases at tt/27, ss/125 and
ff/-40, is `make -f config.mk config-benches` (not in CI; it writes reports/config_benches.md and
exits non-zero on a case outside 10 %). Pass: pole / zero / centre frequency within 10 %.
"""
from __future__ import annotations

import pytest

from ibtessa.config import ConfigError, load
from ibtessa.config_benches import CASES, TOL, run_cases

GRID_FULL = (("tt", 27.0), ("ss", 125.0), ("ff", -40.0))


def _check(results):
    bad = [f"{r['case']} {r['corner']}: {r['key']} {r[r['key']]:.4g} vs ideal {r[r['key'] + '_ideal']:.4g} "
           f"({r['key_err_pct']:+.1f} %)" for r in results if abs(r["key_err_pct"]) > 100 * TOL]
    assert not bad, "; ".join(bad)


def test_cases_parse_and_bitstreams():
    """Each case resolves (synthetic calibration, no simulation) to a bitstream of the array's length
    whose named bits carry the case's routing."""
    from ibtessa import bitmap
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
    _check(run_cases(["integrator", "lowpass"], grid=(("tt", 27.0),)))
