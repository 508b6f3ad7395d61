"""Op-amp block: short-form spec (tt/27, ss/125, ff/-40) must pass; netlist holds kit devices
only; the CMFB probe netlist differs from the cell only at the M7/M8 gates; output CM accuracy
sanity check; a planted fault (CMFB sense device M9 opened) must move the output CM far
outside what the healthy cell shows."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from ibtessa import BUILD
from ibtessa.bench import measure_block
from ibtessa.cells.opamp import benches as opamp
from ibtessa.cells.opamp.devices import DEVICES
from ibtessa.netlist import check_kit_only, netlist
from ibtessa.conditions import TYPICAL
from ibtessa.sim import run
from ibtessa.spec import Conditions, check, format_lines, load_table

KIT = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1",
       "sky130_fd_pr__res_high_po")


@pytest.fixture(scope="module")
def short_meas():
    return measure_block("opamp", Conditions(short=True))


def test_netlist_kit_only():
    p = netlist("opamp")
    check_kit_only(p)
    text = p.read_text()
    hdr = next(l for l in text.splitlines() if l.startswith(".subckt"))
    assert hdr.split()[2:] == ["vdd", "vss", "inp", "inn", "vcm", "ibn", "outp", "outn"]
    devs = [l for l in text.splitlines() if l[:1].upper() == "X"]
    assert len(devs) == len(DEVICES)
    for l in devs:
        assert any(k in l for k in KIT), l


def test_cmprobe_netlist_only_splits_vcmfb():
    p = netlist("opamp")
    pc = opamp.cmprobe_netlist(p)
    a, b = p.read_text().splitlines(), pc.read_text().splitlines()
    diff = [(x, y) for x, y in zip(a, b) if x != y]
    assert len(diff) == 3  # header + XM7 + XM8
    assert all(re.match(r"^XM[78] \S+ vcmfbx ", y) for _, y in diff[1:])


def test_short_spec_passes(short_meas):
    rows = [r for r in load_table() if r.block == "opamp"]
    lines = check(rows, short_meas)
    text = format_lines(lines)
    print(text)
    assert len(lines) == 5 * 3, text  # 5 quantities (incl. output CM row) x 3 conditions
    assert all(l.passed for l in lines), text


def test_output_cm_and_current(short_meas):
    err = [m.value for m in short_meas if m.quantity == "vocm_err_mV"]
    idd = [m.value for m in short_meas if m.quantity == "idd_uA"]
    fu = [m.value for m in short_meas if m.quantity == "fu_MHz"]
    assert len(err) == 3 and max(abs(e) for e in err) < 30.0, err
    assert max(idd) < 130.0, idd  # brief: about 100 uA (ibn's 10 uA included)
    assert min(fu) > 20.0, fu  # unity-gain loop crossover well above 20 MHz


def test_planted_fault_cmfb_sense_open():
    """Open the drain of CMFB sense device M9: the output CM must leave the healthy band."""
    p = netlist("opamp")
    bad = BUILD / "netlist" / "opamp_fault_m9open.spice"
    lines = p.read_text().splitlines()
    n = 0
    for i, l in enumerate(lines):
        if l.startswith("XM9 "):
            f = l.split()
            f[1] = "cx_open"
            lines[i] = " ".join(f)
            n += 1
    assert n == 1
    bad.write_text("\n".join(lines) + "\n")
    r = run(opamp.loopgain_jobs(Conditions(points=TYPICAL), bad, tag="_fault_m9open"))[0]
    assert abs(r["vocm_v"] - opamp.VCM_V) > 0.05, r["vocm_v"]
    # and the spec checker (not the bench) rejects it through the output-CM row
    rows = [row for row in load_table() if row.id in ("opamp_vocm", "cmfb_pm")]
    from ibtessa.spec import Measurement
    lines = check(rows, [Measurement("vocm_err_mV", "fault", 1e3 * (r["vocm_v"] - opamp.VCM_V))])
    assert any(not l.passed for l in lines if l.row.id == "opamp_vocm")
