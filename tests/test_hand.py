"""Equations of ibtessa.hand against values computed by hand."""
import math

import pytest

from ibtessa import hand
from ibtessa.devices import gamma_fit, lambda_fit, sqrt_law_fit
from ibtessa.spec import load_table

import numpy as np


def test_transconductor_gm():
    # K = 1/2 * 60 uA/V^2 * 0.75 = 22.5 uA/V^2 ; Gm = 2 * 22.5 * 0.2 * 8 = 72 uA/V
    k = hand.k_uA_per_V2(60.0, 0.75)
    assert k == pytest.approx(22.5)
    assert hand.transconductor_gm_uA_per_V(k, 0.2, 8) == pytest.approx(72.0)


def test_km_code():
    assert hand.km_code([0, 0, 0]) == 1
    assert hand.km_code([1, 1, 1]) == 8
    assert hand.km_code([1, 0, 1]) == 6


def test_linear_range():
    # Iss/(2 K Vb) = 12 / (2 * 22.5 * 0.3) = 0.8889 V
    assert hand.linear_range_V(12.0, 22.5, 0.3) == pytest.approx(0.88889, rel=1e-4)


def test_integrator_fu_is_hertz_not_omega():
    # 80 uA/V / (2 pi 2.5 pF) = 5.093 MHz
    assert hand.integrator_fu_Hz(80.0, 2.5) == pytest.approx(5.0930e6, rel=1e-4)


def test_constant_gm():
    # m = 4: gm = 1/R ; I = 2/(K' W/L R^2) * 1/4 = 2/(100e-6 * 4 * 4e8) /4 = 3.125 uA
    assert hand.constant_gm_gm_uA_per_V(20e3) == pytest.approx(50.0)
    assert hand.constant_gm_current_uA(100.0, 4.0, 20e3) == pytest.approx(3.125)


def test_opamp_small_signal():
    assert hand.stage_gain(12.0, 0.07, 0.03) == pytest.approx(120.0)
    assert hand.db(1000.0) == pytest.approx(60.0)
    # GBW = p2: atan(1) = 45 deg -> PM = 45 deg
    assert hand.opamp_pm_deg(10e6, 10e6) == pytest.approx(45.0)
    # 2 * 100 uA/V * 1 MOhm / 0.01 = 20000 -> 86.02 dB
    assert hand.cmrr_dB(100.0, 1e6, 0.01) == pytest.approx(86.0206, rel=1e-5)


def test_dnl_sigma():
    assert hand.dnl_sigma_lsb(0.001, 4) == pytest.approx(0.001 * math.sqrt(15))


def test_sqrt_law_fit_recovers_known_device():
    vgs = np.linspace(0, 1.8, 361)
    kp, w, l, vt = 200e-6, 2.0, 0.5, 0.6
    ids = 0.5 * kp * w / l * np.clip(vgs - vt, 0, None) ** 2
    vt_fit, kp_fit = sqrt_law_fit(vgs, ids, w, l)
    assert vt_fit == pytest.approx(vt, abs=0.01)
    assert kp_fit == pytest.approx(200.0, rel=0.01)


def test_lambda_and_gamma_fits():
    vds = np.linspace(0.2, 1.8, 161)
    ids = 10e-6 * (1 + 0.1 * vds)
    assert lambda_fit(vds, ids) == pytest.approx(0.1 / 1.09, rel=1e-3)
    assert gamma_fit(0.5, 0.5 + 0.4 * (math.sqrt(1.4) - math.sqrt(0.8)), 0.6) == pytest.approx(0.4)


def test_verdict_follows_the_prediction():
    from ibtessa.spec import Check, Row
    row = Row("x", "x", "switch", "b", (Check("ron_kohm", max=2.0),), "", "")
    assert hand.verdict(row, {"values": {"ron_kohm": 1.5}}) == "confirmed"
    assert hand.verdict(row, {"values": {"ron_kohm": 2.5}}).startswith("at risk")
    assert hand.verdict(row, {"values": {}}) == "no prediction"


def test_hand_analysis_covers_every_brief_row():
    """Runs the ngspice device extraction (cached in build/) and the whole analysis."""
    from ibtessa.spec import load_table
    result = hand.analyse()
    text = hand.report(result)
    for row in load_table():
        if row.kind == "brief":
            assert f"| {row.id} |" in text
            assert row.brief in text
            assert hand.verdict(row, result[row.id]) != "no prediction"


def test_opamp_equations_from_operating_point():
    op = dict(gm_m1=200e-6, gds_m1=2e-6, gm_m3d=75e-6, gds_m3d=0.5e-6, gm_m3c=56e-6, gds_m3c=0.4e-6,
              gds_ms1=0.1e-6, gm_m5=370e-6, gds_m5=2.7e-6, gm_m7=366e-6, gds_m7=2.5e-6, gds_mt=4e-6)
    a1, a2, a = hand.opamp_gain_from_op(op)
    assert a1 == pytest.approx(200 / (75 - 56 + 2 + 0.5 + 0.4 + 0.1))
    assert a2 == pytest.approx(370 / 5.2) and a == pytest.approx(a1 * a2)
    assert hand.opamp_cmrr_from_op(op, 0.01, 0.0) == pytest.approx(hand.db(2 * 200 / 4 / 0.01))


@pytest.mark.parametrize("q,pred,meas,flag", [
    ("dc_gain_dB", 54.0, 56.5, False), ("dc_gain_dB", 81.4, 56.6, True), ("icab_uA", 240.0, 344.0, True),
    ("icab_uA", 300.0, 260.0, False), ("ibias_dev_pct", 20.0, 25.0, False), ("startup_us", 1.2, 0.0, True),
    ("ron_kohm", math.inf, 0.5, True)])
def test_compare_flags(q, pred, meas, flag):
    assert hand.compare(q, pred, meas)[1] is flag


def test_hand_tracks_the_last_measurement():
    """Every brief row shows prediction, last measured value and their ratio; the op-amp gain from
    the operating point is within 3 dB of the measurement; the switch Ron is finite; every flagged
    row carries its explanation."""
    result = hand.analyse()
    rows = hand.tracking(result)
    brief = [r for r in load_table() if r.kind == "brief"]
    assert len(brief) == 14 and {r[0] for r in rows} == {r.id for r in brief}
    by = {(r[0], r[1]): r for r in rows}
    assert by[("opamp_gain", "dc_gain_dB")][6] == "ok", by[("opamp_gain", "dc_gain_dB")]
    assert by[("switch_ron", "ron_kohm")][2] != "inf"
    for r in rows:
        assert r[6] == "ok" or r[6] == "not compared" or ("FLAGGED: " in r[6] and "no explanation" not in r[6]), r
        if r[6] != "not compared":
            assert r[3] not in ("-", "no measurement") and r[5] != "-", r
    text = hand.tracking_table(rows)
    assert text.count("\n") == len(rows) + 1


def test_cab_current_is_the_sum_of_the_drawn_branches():
    """The CAB current hand analysis adds the branches of the drawn cells: four bias-tree branches,
    three transconductors at top KM (outputs 2 x KM x unit ratio x residual) and the op-amp."""
    from ibtessa.cells.transconductor import devices as t
    c = hand.cab_current_uA(10.0)
    ib = c["branch"]
    assert ib == pytest.approx(2.5)   # W/L 2/2 against the bias cell's 8/2 output
    assert ib == pytest.approx(10.0 * hand.tree_wl_ratio())
    g = c["gm"]
    assert g["_km"] == 2 ** t.MIRROR_BITS
    assert g["out"] == pytest.approx(2 * g["_km"] * g["_unit"] * g["_residual"])
    assert g["tail"] == pytest.approx(ib * hand.wl_ratio(t.devices(), "MNP", "MB") *
                                      hand.wl_ratio(t.devices(), "MTAIL", "MPB"))
    assert c["total"] == pytest.approx(4 * ib + 3 * c["gm_each"] + sum(c["opamp"].values()))
    # linear in the reference current
    assert hand.cab_current_uA(20.0)["total"] == pytest.approx(2 * c["total"])


def test_bias_startup_equation():
    """t = C_vbn1 Vgs1 / I + ln(20) max(C/gm): doubling every gate capacitance doubles it."""
    from ibtessa.devices import CornerParams, FetParams
    n = FetParams(0.6, 228.0, 0.07, 0.4)
    p = FetParams(0.96, 64.0, 0.03, 0.45)
    cp = CornerParams("tt", 27.0, 1.0, n, p, 3600.0, 2.0)
    a = hand.bias_startup_us(cp, {"r": 9500.0, "cggn": 5e-15, "cggp": 5e-15}, 10.0)
    b = hand.bias_startup_us(cp, {"r": 9500.0, "cggn": 1e-14, "cggp": 1e-14}, 10.0)
    assert b["startup_us"] == pytest.approx(2 * a["startup_us"])
    assert a["t2_us"] == pytest.approx(math.log(20) * max(a["taus_ns"].values()) / 1e3)
    assert a["slow"] == "vbp2"   # the weak L=10 pfet diode M12
