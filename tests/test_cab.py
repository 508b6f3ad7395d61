"""CAB level: the Gm-C-opamp integrator (bias, transconductor, op-amp, two capacitor arrays, all at
transistor level) against the integrator range row, plus the CAB current and area rows."""
import pytest

from ibtessa.cells import cab
from ibtessa.spec import Conditions, check, format_lines, load_table


@pytest.fixture(scope="module")
def short_meas():
    return cab.measure(Conditions(short=True))


def _lines(meas, row_id):
    rows = [r for r in load_table() if r.id == row_id]
    lines = check(rows, meas)
    print(format_lines(lines))
    return lines


def test_integrator_unity_frequency_range(short_meas):
    lines = _lines(short_meas, "integrator_fu")
    assert len(lines) == 2 * 3  # fu_min and fu_max at tt/27, ss/125, ff/-40
    assert all(l.passed for l in lines)


def test_integrator_phase_at_unity_is_near_90(short_meas):
    # the low end is an almost ideal integrator; excess phase is reported, not held
    for m in short_meas:
        if m.quantity == "fu_min_MHz":
            ph = float(m.condition.split("ph=")[1])
            assert 80 <= abs(ph) <= 100, m


@pytest.mark.xfail(strict=True, reason="known FAIL at 27 and 125 C: with transconductor rev 3 the CAB draws "
                   "344 uA (tt/27) and 425 uA (ss/125) at 1.98 V, KM=8, against 300 uA; 278 uA at ff/-40 "
                   "passes (reports/cab.md, reports/transconductor.md)")
def test_cab_current(short_meas):
    assert all(l.passed for l in _lines(short_meas, "cab_current"))


@pytest.mark.xfail(strict=True, reason="known FAIL: no CAB layout yet, so the area row has no measurement")
def test_cab_area(short_meas):
    assert all(l.passed for l in _lines(short_meas, "cab_area"))
