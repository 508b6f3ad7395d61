"""transmission_gate: short-form spec (Ron) plus sanity checks of the cell and its bench."""
import re

import pytest

from ibtessa.cells.transmission_gate import benches as switch
from ibtessa.cells.transmission_gate.devices import DEVICES
from ibtessa.netlist import add_junctions
from ibtessa.netlist import netlist
from ibtessa.spec import Conditions, run_spec


def test_netlist_kit_devices_only():
    text = netlist("transmission_gate").read_text()
    assert ".subckt transmission_gate a b en vdd vss" in text
    models = re.findall(r"sky130_fd_pr__\w+", text)
    assert models and set(models) <= {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
    assert len(models) == len(DEVICES)


def test_junction_netlist_has_areas():
    p = add_junctions(netlist("transmission_gate"))
    fets = [l for l in p.read_text().splitlines() if "_01v8" in l]
    assert fets and all(" ad=" in l and " ps=" in l for l in fets)


@pytest.fixture(scope="module")
def details():
    return switch.details(Conditions(short=True))


def test_switch_on_and_off(details):
    assert len(details) == 9  # 3 (corner, temp) x 3 supplies
    for d in details:
        # on: a real, finite Ron everywhere in 0.6..1.2 V
        assert 0.0 < d["ron_min_kohm"] <= d["ron_max_kohm"] <= 2.0
        assert 0.6 <= d["vin_at_ron_max"] <= 1.2
        # off: 0.6 V across the switch passes well under 1 uA (on it would be ~mA)
        assert d["ileak_off_na"] < 1000.0
        # charge injection into 1 pF is a few fC, not a broken deck
        assert abs(d["qinj_fc"]) < 50.0


def test_spec_short():
    text, ok = run_spec(["transmission_gate"], Conditions(short=True))
    print(text)
    assert ok, text
