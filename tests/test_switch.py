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


@pytest.fixture(scope="module")
def routing_details():
    from ibtessa.cells.transmission_gate.devices import ROUTING_SWITCH
    return switch.details(Conditions(short=True), cell=ROUTING_SWITCH)


def test_routing_switch_on_and_off(routing_details):
    """The CAB routing switch (sized variant): the same checks, Ron within the row's 2 kOhm."""
    assert len(routing_details) == 9
    for d in routing_details:
        assert 0.0 < d["ron_min_kohm"] <= d["ron_max_kohm"] <= 2.0
        assert d["ileak_off_na"] < 1000.0
        assert abs(d["qinj_fc"]) < 50.0


def test_sized_netlists_scale():
    """Sized gates: MN in 4 um fingers, MP in 6 um fingers, the six small devices unchanged."""
    from ibtessa.cells.transmission_gate.devices import ROUTING_SWITCH, bit_switch, sized_cells
    assert ROUTING_SWITCH in sized_cells() and bit_switch(3) in sized_cells()
    text = netlist(ROUTING_SWITCH).read_text()
    assert re.search(r"^XMN a en b pb sky130_fd_pr__nfet_01v8 L=0.15 W=28 nf=7", text, re.M)
    assert re.search(r"^XMP a en_b b nb sky130_fd_pr__pfet_01v8 L=0.15 W=60 nf=10", text, re.M)
    assert len(re.findall(r"sky130_fd_pr__[np]fet_01v8", text)) == len(DEVICES)


def test_spec_short():
    text, ok = run_spec(["transmission_gate"], Conditions(short=True))
    print(text)
    assert ok, text
