"""CAB level: the Gm-C-opamp integrator (bias, transconductor, op-amp, two capacitor arrays, all at
transistor level) against the integrator range row, plus the CAB current and area rows."""
import pytest

from ibtessa.bench import measure_block
from ibtessa.spec import Conditions, check, format_lines, load_table, load_unmet, problems


@pytest.fixture(scope="module")
def short_meas():
    return measure_block("cab", Conditions(short=True))


def _lines(meas, row_id):
    rows = [r for r in load_table() if r.id == row_id]
    lines = check(rows, meas, [u for u in load_unmet() if u.row == row_id])
    print(format_lines(lines))
    return lines


def test_integrator_unity_frequency_range(short_meas):
    lines = [l for l in _lines(short_meas, "integrator_fu") if not l.listed]
    assert len(lines) == 2 * 3  # fu_min and fu_max at tt/27, ss/125, ff/-40
    assert all(l.passed for l in lines)


def test_integrator_phase_at_unity_is_near_90(short_meas):
    # the low end is an almost ideal integrator; excess phase is reported, not held
    for m in short_meas:
        if m.quantity == "fu_min_MHz":
            ph = float(m.condition.split("ph=")[1])
            assert 80 <= abs(ph) <= 100, m


def test_cab_current(short_meas):
    """Held against the table and the unmet list: fails on an unlisted failure and on a listed
    figure that is met (its entry must then leave spec/unmet.toml)."""
    lines = _lines(short_meas, "cab_current")
    assert lines and not problems(lines)


def test_cab_area(short_meas):
    lines = _lines(short_meas, "cab_area")
    assert lines and not problems(lines)


def test_integrator_excess_phase_near_5MHz(short_meas):
    """The integrator set near the top of the range (fu ~ 5 MHz): its excess phase is measured at
    every grid point and held (+-10 deg) by its derived row (issue 13; met since rev 5)."""
    lines = _lines(short_meas, "integrator_excess_phase")
    ex = [l for l in lines if l.check.quantity == "excess_phase_deg"]
    assert len(ex) == 3 and not problems(lines)
    for l in ex:
        fu = float(l.condition.split("fu=")[1].rstrip("MHz"))
        assert 2.5 < fu < 10, l.condition


def test_floorplan_budget_from_device_lists():
    """The floorplan budget adds every block of the tiled CAB (device lists; layouts in the report)."""
    from ibtessa.cells.cab import floorplan
    bl = floorplan.blocks(with_layouts=False)
    names = " ".join(b["name"] for b in bl)
    assert "transconductor" in names and "op-amp" in names and "scan flops" in names
    s = floorplan.summary(bl)
    assert s["total_um2"] > s["placed_um2"] > 0 and s["budget_um2"] == 200.0 * 200.0
    assert "200 x 200 um" in floorplan.report(bl)
