"""Block `bias` (constant_gm_bias): short-form spec check plus sanity checks that can fail."""
import re

import pytest

from ibtessa.cells.constant_gm_bias import benches as bias
from ibtessa.cells.constant_gm_bias.devices import CELL
from ibtessa.netlist import netlist
from ibtessa.sim import BUILD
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


def test_startup_fault_is_caught(cell_netlist):
    """Planted fault: start-up kick devices MS3/MS4 removed. The supply-ramp bench must then
    leave the bias in the zero-current state (so the start-up measurement can fail)."""
    src = cell_netlist.read_text()
    bad = "\n".join(l for l in src.splitlines() if not re.match(r"XMS[34] ", l)) + "\n"
    path = BUILD / "netlist" / "constant_gm_bias_fault_nostartup.spice"
    path.write_text(bad)
    res = bias.run_startup(Conditions(short=True), netlist=path, pairs=[("tt", 27.0)])
    assert all(r["ifinal"] < 1e-7 for r in res), res


def test_short_spec():
    text, ok = run_spec(["constant_gm_bias"], Conditions(short=True))
    print(text)
    # every measured condition must be reported, none may be missing
    assert "no measurement" not in text
    assert ok, text
