"""Scan chain: netlist sanity, gate-level (Icarus, kit Verilog) and transistor-level (ngspice) shift
tests, each with a planted error to prove that the check can fail."""
import re

import pytest

from ibtessa.bench import measure_block
from ibtessa.cells.scan_chain import benches as sc
from ibtessa.cells.scan_chain import devices as scd
from ibtessa.cells.scan_chain import schematic as scs
from ibtessa.netlist import check_kit_only
from ibtessa.sim import STDCELL_SPICE, run
from ibtessa.spec import Conditions, check, load_table


def _inst_lines(path):
    return sorted(l.split("*")[0].strip() for l in path.read_text().splitlines()
                  if l.strip() and l.strip()[0].lower() == "x")


def test_spice_netlist_uses_kit_cells_only():
    for n in (1, 8, 16):
        p = scs.write_spice(n)
        check_kit_only(p)
        text = p.read_text()
        assert f".subckt scan_chain_{n} " + " ".join(scd.pins(n)) in text
        cells = set(re.findall(r"(sky130_fd_sc_hd__\w+)\s*$", text, re.M))
        assert cells == {scd.FLOP_CELL, scd.DOUT_BUF_CELL}
        kit = STDCELL_SPICE.read_text()
        for c in cells:   # referenced from the kit, with the pin order the kit defines
            assert re.search(rf"^\.subckt {c} (CLK D VGND VNB VPB VPWR Q|A VGND VNB VPB VPWR X)$", kit, re.M)
        assert "MOS" not in text and "nfet" not in text   # nothing copied from the kit
        # chain: flop i takes q{i-1}
        for i in range(1, n):
            assert re.search(rf"^xff{i} clk q{i - 1} vss vss vdd vdd q{i} ", text, re.M)


def test_xschem_schematic_matches_generator():
    p = scs.xschem_netlist(8)
    assert _inst_lines(p) == _inst_lines(scs.write_spice(8))
    assert re.search(r"^\.subckt scan_chain_8 " + " ".join(scd.pins(8)) + r"\s*$",
                     p.read_text(), re.M)


def test_reference_sequence():
    stream, states = sc.test_sequence(8)
    assert states[7][:8] == [(0xA5 >> i) & 1 for i in range(8)]
    # phase 2 pushes the pattern out at dout, last flop first
    assert [states[7 + j][8] for j in range(8)] == [(0xA5 >> (7 - j)) & 1 for j in range(8)]
    assert states[15][:8] == [0] * 7 + [1]


def test_icarus_gate_level():
    r = sc.icarus(8)
    assert r["nchecks"] == 109 and r["errors"] == 0 and r["beh_errors"] == 0, r["log"][-500:]
    r16 = sc.icarus(16)
    assert r16["errors"] == 0 and r16["beh_errors"] == 0


def test_icarus_detects_planted_error():
    r = sc.icarus(8, plant_error=50)
    assert r["errors"] == 1 and r["beh_errors"] == 1


@pytest.fixture(scope="module")
def short_measurements():
    return measure_block("scan_chain", Conditions(short=True))


def test_transistor_level_short(short_measurements):
    ms = short_measurements
    assert all(m.quantity == "scan_errors" for m in ms)
    conds = [m.condition for m in ms]
    for c in ("tt 27C 1.8V", "ss 125C 1.8V", "ff -40C 1.8V", "ss 125C 1.62V", "Icarus"):
        assert any(x.startswith(c) for x in conds), c
    rows = [r for r in load_table() if r.block == "scan_chain"]
    assert [r.id for r in rows] == ["scan_shift"]
    lines = check(rows, ms)
    assert lines and all(l.passed for l in lines), [(l.condition, l.value) for l in lines]


def test_transistor_level_detects_planted_error_and_timing():
    jobs = [sc.shift_job(8, "tt", 27.0, 1.8, plant_error=60, tag="_plant")]
    r = run(jobs, workers=1)[0]
    assert r["nchecks"] == 109
    assert r["errors"] == 1
    t = sc.timing(r)
    assert 100 < t["tcq_rise_max_ps"] < 1000 and 100 < t["tcq_fall_max_ps"] < 1000
