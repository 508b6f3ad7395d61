"""Block `bias` (constant_gm_bias): short-form spec check plus sanity checks that can fail."""
import re

import pytest

from ibtessa.cells.constant_gm_bias import benches as bias
from ibtessa.cells.constant_gm_bias.devices import CELL
from ibtessa.netlist import netlist
from ibtessa.spec import Conditions, run_spec

KIT = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_high_po"}


@pytest.fixture(scope="module")
def cell_netlist():
    return netlist(CELL)


def test_netlist_kit_devices_only(cell_netlist):
    text = cell_netlist.read_text()
    assert re.search(r"^\.subckt constant_gm_bias vdd vss vbp1 vbp2 vbn1 vbn2 iout0 iout1\s*$",
                     text, re.M)
    models = [next(w for w in l.split() if w.startswith("sky130") or "=" in w)
              for l in text.splitlines() if l.startswith("X")]
    assert models and set(models) <= KIT, set(models) - KIT
    assert "sky130_fd_pr__res_high_po" in models  # R_B is the kit poly resistor


def test_nominal_current_and_supply(cell_netlist):
    dc = bias.run_dc(Conditions(short=True, corners=("tt",), temps=(27.0,)),
                     cell_netlist)
    i0, i1 = dc[("tt", 27.0, 1.8)]
    assert 9e-6 < i0 < 11e-6 and 9e-6 < i1 < 11e-6  # ~10 uA unit current into both outputs
    lo, hi = dc[("tt", 27.0, 1.62)][0], dc[("tt", 27.0, 1.98)][0]
    assert abs(hi - lo) / i0 < 0.03  # cascoded loop: supply +-10 % moves I by under 3 %


# the fault runs at typical and at the cold fast corner, every supply waveform (step and ramps)
FAULT_PAIRS = [("tt", 27.0), ("ff", -40.0)]


def test_startup_fault_fails_the_row():
    """Planted fault: the start-up branch MS1..MS4 removed (ibtessa.signoff.faults.bias_no_startup,
    a copy of the schematic netlist). From 0 V the core must stay in its zero-current state (pA)
    for the supply step and every ramp, and the spec checker must FAIL row bias_startup."""
    from ibtessa.signoff import faults
    from ibtessa.sim import run
    from ibtessa.spec import FAIL, check, load_table
    bad = faults.bias_no_startup()
    assert "XMS" not in bad.read_text() and "XM1 " in bad.read_text()
    cond = Conditions(short=True)
    dc_jobs = bias.dc_jobs(cond, bad, vdds=(1.8,), tag="bias_dc_fault", pairs=FAULT_PAIRS)
    su_jobs = bias.startup_jobs(cond, bad, pairs=FAULT_PAIRS, tag="bias_su_fault")
    res = run(dc_jobs + su_jobs, workers=3)
    dc, su = res[:len(dc_jobs)], res[len(dc_jobs):]
    times = bias.startup_times(su)
    assert len(times) == len(FAULT_PAIRS) * len(bias.SUPPLIES)
    assert all(t["ifinal"] < 1e-9 for t in times), times   # stuck at zero current
    # the DC operating point still finds the running state: only a transient shows the fault
    assert all(i1 > 5e-6 for _, i1 in bias.dc_currents(dc).values())
    ms = bias.measure(cond, {"bias_dc": dc, "bias_startup": su})
    row = [r for r in load_table() if r.id == "bias_startup"]
    lines = check(row, ms)
    assert len(lines) == len(times) and all(l.verdict == FAIL for l in lines), \
        [(l.condition, l.value, l.verdict) for l in lines]


def test_startup_times_from_vdd_at_90_percent():
    """startup_time_us counts from VDD at 90 % to the current within 5 % for good."""
    import numpy as np
    t = np.linspace(0, 50e-6, 5001)
    i = np.where(t < 3e-6, 0.0, 10e-6)            # the current appears at 3 us
    su, final = bias.startup_time_us(t, i, 0.9)
    assert final == 10e-6 and abs(su - 2.1) < 0.02
    su, _ = bias.startup_time_us(t, np.zeros_like(t), 0.9)
    assert su == float("inf")


def test_short_spec():
    text, ok = run_spec(["constant_gm_bias"], Conditions(short=True))
    print(text)
    # every measured condition must be reported, none may be missing
    assert "no measurement" not in text
    assert ok, text
