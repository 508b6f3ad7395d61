"""Block `transconductor`: short-form spec check plus sanity checks that can fail."""
import re

import numpy as np
import pytest

from ibtessa.cells.transconductor import benches as tc
from ibtessa.cells.transconductor import devices as dv
from ibtessa.netlist import netlist
from ibtessa import BUILD
from ibtessa.sim import run
from ibtessa.spec import Conditions, run_spec

KIT = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_high_po",
       "sky130_fd_pr__cap_mim_m3_1"}


@pytest.fixture(scope="module")
def cell_netlist():
    return netlist("transconductor")


def _gm_run(path, pairs, name, corner="tt", temp=27.0):
    job = tc.gm_job(name, corner, temp, pairs, path)
    r = run([job], workers=1)[0]
    return [tc.analyse_sweep(r.data(f"gm_{k}.txt")) for k in range(len(pairs))]


def test_netlist_kit_devices_only(cell_netlist):
    text = cell_netlist.read_text()
    pins = " ".join(dv.pins())
    assert re.search(rf"^\.subckt transconductor {pins}\s*$", text, re.M)
    models = [next(w for w in l.split() if w.startswith("sky130")) for l in text.splitlines()
              if l.startswith("X")]
    assert models and set(models) <= KIT, set(models) - KIT
    # the netlist matches the device list of the cell module (sizes included)
    assert len(models) == len(dv.devices())
    assert re.search(rf"^XM3 d2 gb1 vx vx sky130_fd_pr__pfet_01v8 L={dv.l_quad_um:g} W={dv.w_quad_um:g} ",
                     text, re.M)


def test_km_steps_and_sign(cell_netlist):
    """Gm(code)/Gm(0) = KM = 1 + code within 2 %, positive Gm (current out of outp for vid > 0)."""
    pairs = [(tc.VCTRL_MID_V, dv.code_bits(c)) for c in range(2 ** dv.MIRROR_BITS)]
    res = _gm_run(cell_netlist, pairs, "tc_test_km")
    g = np.array([r["gm0"] for r in res])
    assert g[0] > 0
    assert np.all(np.abs(g / g[0] / (1 + np.arange(len(g))) - 1) < 0.02), g / g[0]


def _fault(cell_netlist, tag, edit):
    path = BUILD / "netlist" / f"transconductor_fault_{tag}.spice"
    path.write_text(edit(cell_netlist.read_text()))
    return path


def test_fault_offset_pair_half_width(cell_netlist):
    """Planted fault: offset pair M3/M4 at half width -> the linear-range (deviation) row must fail."""
    def edit(t):
        return re.sub(r"^(XM[34] .* W=)(\S+)", lambda m: f"{m.group(1)}{float(m.group(2)) / 2:g}", t, flags=re.M)
    path = _fault(cell_netlist, "halfpair", edit)
    assert re.search(rf"^XM3 .* W={dv.w_quad_um / 2:g} ", path.read_text(), re.M)
    pairs = [(v, dv.code_bits(0)) for v in (tc.VCTRL_MIN_V, tc.VCTRL_MID_V, tc.VCTRL_MAX_V)]
    res = _gm_run(path, pairs, "tc_test_fault_halfpair")
    assert max(r["dev_pct"] for r in res) > 1.0, res


def test_fault_mirror_switch_shorted(cell_netlist):
    """Planted fault: bit-0 gate switch of both N mirrors shorted on -> KM=1 code gives ~2x Gm."""
    def edit(t):
        return re.sub(r"^(XTN([12])N0 )d([12]) b0 gn\2_0", lambda m: f"{m.group(1)}d{m.group(3)} vdd gn{m.group(2)}_0",
                      t, flags=re.M)
    path = _fault(cell_netlist, "sw0", edit)
    assert "XTN1N0 d1 vdd gn1_0" in path.read_text()
    # pull-downs fight the shorted switch; compare against nominal KM=1
    nom = _gm_run(cell_netlist, [(tc.VCTRL_MID_V, dv.code_bits(0))], "tc_test_sw_nom")[0]["gm0"]
    bad = _gm_run(path, [(tc.VCTRL_MID_V, dv.code_bits(0))], "tc_test_sw_bad")[0]["gm0"]
    assert abs(bad / nom - 1) > 0.05, (bad, nom)


def test_short_spec():
    text, ok = run_spec(["transconductor"], Conditions(short=True, mc=8))
    print(text)
    assert "no measurement" not in text
    assert ok, text
