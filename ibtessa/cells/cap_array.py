"""Binary-weighted programmable MiM capacitor array `cap_array` (4 bits; variants
`cap_array_3b`, `cap_array_5b` from the same generator, xschem/gen_cap_array.py).

Topology: bit n has 2^n IDENTICAL unit caps sky130_fd_pr__cap_mim_m3_1 (W = L = unit_w_um),
each a separate instance (so each draws its own mismatch), all between pin a and an internal
node xn; one transmission_gate (ibtessa/cells/switch.py) connects xn to pin b when bit n is 1.
So C(a, b) = Cu * code (+ the small coupling through the off switches), code 1..2^N-1.
The switch is on the b side: b is meant to go to the op-amp's virtual-ground input (fixed DC
near Vcm), so the switch sees a fixed voltage and its junction capacitance lands on a
virtual-ground node, not in C(a, b). An off group floats (Cgroup in series with the small
off-switch junction capacitance to ground), so it loads pin a with a few tens of fF only.
Pins: a, b, b0..b{N-1} (active high, 1.8 V logic), vdd, vss.
"""
from __future__ import annotations

import math
import re

import numpy as np

from ibtessa.spec import Conditions, Measurement

# ---- sizes ------------------------------------------------------------------------------------
# Unit cap: C = ca * (W + dw)^2, ca = 2.0 fF/um^2, dw = 0.15 um (nominal); ll cap corner
# ca = 1.78 fF/um^2, dw = 0.055 um. W = L = 12.3 um: 310 fF nominal, 272 fF in ll, so that
# C(15) >= 4.0 pF even in the low-cap corner (11.5 um would give 3.56 pF in ll).
unit_w_um = unit_l_um = 12.3
NBITS_DEFAULT = 4
NBITS_SUPPORTED = (3, 4, 5)
F_MEAS_HZ = 100e3   # omega*Ron*C = 2*pi*1e5*2e3*5e-12 = 6e-3: Ron negligible
V_CM = 0.9          # DC level of a and b in the benches


def cell_name(nbits: int = NBITS_DEFAULT) -> str:
    if nbits not in NBITS_SUPPORTED:
        raise ValueError(f"cap bits must be one of {NBITS_SUPPORTED}, got {nbits}")
    return "cap_array" if nbits == NBITS_DEFAULT else f"cap_array_{nbits}b"


def pins(nbits: int = NBITS_DEFAULT):
    return ([("a", "inout"), ("b", "inout")] + [(f"b{i}", "in") for i in range(nbits)]
            + [("vdd", "inout"), ("vss", "inout")])


def devices(nbits: int = NBITS_DEFAULT):
    """Unit caps (kit devices) and switch instances (symbol, name, nets, symbol pins)."""
    from ibtessa.cells.switch import PINS as TG_PINS
    caps, tgs = [], []
    for n in range(nbits):
        for k in range(2 ** n):
            caps.append(dict(name=f"C{n}_{k}", kind="cap", W=unit_w_um, L=unit_l_um,
                             pins=dict(c0="a", c1=f"x{n}")))
        tgs.append(("transmission_gate.sym", f"XS{n}",
                    dict(a=f"x{n}", b="b", en=f"b{n}", vdd="vdd", vss="vss"), TG_PINS))
    return caps, tgs


def unit_cap_fF(ca_fF_um2: float = 2.0, dw_um: float = 0.15) -> float:
    return ca_fF_um2 * (unit_w_um + dw_um) * (unit_l_um + dw_um)


def _netlist(nbits: int):
    from ibtessa.cells.switch import add_junctions
    from ibtessa.netlist import netlist
    return add_junctions(netlist(cell_name(nbits)))


def _params(nbits: int) -> dict:
    return dict(cell=cell_name(nbits), nbits=nbits, freq=F_MEAS_HZ, vcm=V_CM)


_CAP_RE = re.compile(r"^CAP\s+(\d+)\s+(\d+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$")


def parse_caps(log: str, nbits: int) -> tuple[np.ndarray, np.ndarray]:
    """Bench lines `CAP run code C_ab C_a` (F) -> arrays [run, code] of C(a,b) and C at a."""
    rows = [m.groups() for m in map(_CAP_RE.match, log.splitlines()) if m]
    if not rows:
        return np.zeros((0, 2 ** nbits)), np.zeros((0, 2 ** nbits))
    nrun = max(int(r[0]) for r in rows) + 1
    cab = np.full((nrun, 2 ** nbits), np.nan)
    ca = np.full((nrun, 2 ** nbits), np.nan)
    for r, k, c1, c2 in rows:
        cab[int(r), int(k)] = float(c1)
        ca[int(r), int(k)] = float(c2)
    return cab, ca


def dnl_inl(c: np.ndarray):
    """c: [run, code 0..2^N-1]. LSB_avg = (C(max) - C(0)) / (2^N - 1) per run.
    DNL_k = (C(k) - C(k-1)) / LSB_avg - 1 (k = 1..), INL_k = (C(k) - C(0)) / LSB_avg - k."""
    c = np.atleast_2d(c)
    ncode = c.shape[1]
    lsb = (c[:, -1] - c[:, 0]) / (ncode - 1)
    dnl = np.diff(c, axis=1) / lsb[:, None] - 1.0
    inl = (c - c[:, :1]) / lsb[:, None] - np.arange(ncode)[None, :]
    return dnl, inl, lsb


def ac_jobs(cond: Conditions, nbits: int = NBITS_DEFAULT, extra_corners=(), tag="capac"):
    from ibtessa.sim import Job
    nl = _netlist(nbits)
    from ibtessa.netlist import netlist
    pts = list(cond.grid()) + [(c, 27.0) for c in extra_corners]
    return [Job(bench="cap_array_ac.sp.j2", name=f"{tag}{nbits}_{c}_{t:g}", corner=c, temp=t,
                vdd=1.8, params=_params(nbits), netlist={"cap_array": nl}) for c, t in pts]


def run_ac(cond: Conditions, nbits: int = NBITS_DEFAULT, extra_corners=()):
    """C(a,b) per code at each (corner, temp): list of dicts with cab_fF, ca_fF arrays."""
    from ibtessa.sim import run
    js = ac_jobs(cond, nbits, extra_corners)
    res = run(js, workers=3)
    out = []
    for j, r in zip(js, res):
        cab, ca = parse_caps(r.log, nbits)
        out.append(dict(corner=j.corner, temp=j.temp, cab_fF=cab[0] * 1e15, ca_fF=ca[0] * 1e15))
    return out


def run_mc(cond: Conditions, nbits: int = NBITS_DEFAULT, seed: int = 1000):
    """Fixed-seed MC (tt_mm, 27 C, 1.8 V). Returns cab [run, code] in F. Runs are split into
    up to 3 decks (seeds seed+run stay the same whatever the split)."""
    from ibtessa.sim import Job, run
    nmc = 10 if cond.short else cond.mc
    nl = _netlist(nbits)
    nj = min(3, nmc)
    chunks = [list(range(i, nmc, nj)) for i in range(nj)]
    js = [Job(bench="cap_array_mc.sp.j2", name=f"capmc{nbits}_{nmc}_{i}", corner="tt_mm",
              temp=27.0, vdd=1.8, seed=seed, nmc=nmc,
              params=dict(_params(nbits), runs=ch), netlist={"cap_array": nl})
          for i, ch in enumerate(chunks)]
    res = run(js, workers=3)
    cab = np.full((nmc, 2 ** nbits), np.nan)
    for r in res:
        c, _ = parse_caps(r.log, nbits)
        for run_i in r.job.params["runs"]:
            cab[run_i] = c[run_i]
    if np.isnan(cab).any():
        from ibtessa.sim import SimError
        raise SimError(f"cap_array MC: missing CAP lines (see {res[0].workdir}/ngspice.log)")
    return cab


def measure(cond: Conditions) -> list[Measurement]:
    nbits = int(cond.extra.get("cap_bits", NBITS_DEFAULT))
    cab = run_mc(cond, nbits)
    dnl, inl, _ = dnl_inl(cab)
    n = cab.shape[0]
    return [Measurement("dnl_lsb", f"tt_mm 27C 1.8V {n} MC runs {nbits}b seed 1000",
                        float(np.max(np.abs(dnl))))]
