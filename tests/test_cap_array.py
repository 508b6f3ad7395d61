"""cap_array: short-form spec (DNL over 10 fixed-seed MC runs) plus sanity checks."""
import re

import numpy as np
import pytest

from ibtessa.cells.cap_array import benches as ca
from ibtessa.cells.cap_array.devices import NBITS_SUPPORTED, cell_name, unit_cap_fF, unit_l_um, unit_w_um
from ibtessa.netlist import netlist
from ibtessa.spec import Conditions, run_spec


@pytest.mark.parametrize("nbits", NBITS_SUPPORTED)
def test_netlist_identical_units(nbits):
    text = netlist(cell_name(nbits)).read_text()
    caps = re.findall(r"^XC\S+ a x(\d) sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+)", text, re.M)
    assert len(caps) == 2 ** nbits - 1
    assert {(w, l) for _, w, l in caps} == {(str(unit_w_um), str(unit_l_um))}
    for n in range(nbits):  # 2^n units on bit n
        assert sum(1 for x, _, _ in caps if int(x) == n) == 2 ** n
    assert len(re.findall(r"^XS\d x\d b b\d vdd vss transmission_gate", text, re.M)) == nbits


def test_dnl_math():
    c = np.array([[0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.5, 3.0]])
    dnl, inl, lsb = ca.dnl_inl(c)
    assert np.allclose(dnl[0], 0) and np.allclose(inl[0], 0)
    assert np.allclose(dnl[1], [0.0, 0.5, -0.5]) and np.allclose(inl[1], [0, 0, 0.5, 0])


def test_ac_code_range():
    d = ca.run_ac(Conditions(short=True, corners=("tt",)))[0]
    c = d["cab_fF"]
    assert c[-1] >= 4000.0          # largest code >= 4.0 pF
    assert c[1] <= 500.0            # smallest code <= 0.5 pF
    assert np.all(np.diff(c) > 0)   # monotonic
    assert c[0] < 0.05 * c[1]       # all-off coupling is a small fraction of an LSB
    assert c[1] == pytest.approx(unit_cap_fF(), rel=0.01)


def test_mc_is_random_and_reproducible():
    a = ca.run_mc(Conditions(short=True))
    b = ca.run_mc(Conditions(short=True))
    assert a.shape == (10, 16)
    assert np.array_equal(a, b)                  # fixed seed
    assert np.std(a[:, -1]) > 0                  # mismatch really drawn per run


def test_spec_short():
    text, ok = run_spec(["cap_array"], Conditions(short=True))
    print(text)
    assert ok, text
