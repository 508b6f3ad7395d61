"""Benches of the capacitor arrays, for any netlist of the cell (schematic or extracted):
cap_array_ac (C(a,b) per code, benches/cap_array_ac.sp.j2) and cap_array_mc (fixed-seed Monte
Carlo DNL, benches/cap_array_mc.sp.j2). Row: cap_dnl (dnl_lsb)."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from ibtessa.bench import Bench, Block
from ibtessa.cells.cap_array.devices import NBITS_DEFAULT, cell_name
from ibtessa.spec import Measurement
from ibtessa.tools import SimError

F_MEAS_HZ = 100e3   # omega*Ron*C = 2*pi*1e5*2e3*5e-12 = 6e-3: Ron negligible
V_CM = 0.9          # DC level of a and b in the benches
MC_SEED = 1000
MC_SHORT_RUNS = 10


def schematic_netlist(nbits: int = NBITS_DEFAULT) -> Path:
    from ibtessa.netlist import add_junctions, netlist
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


def ac_jobs(cond, netlist=None, nbits: int = NBITS_DEFAULT, extra_corners=(), tag="capac"):
    from ibtessa.sim import Job
    nl = Path(netlist).resolve() if netlist else schematic_netlist(nbits)
    pts = list(cond.grid()) + [(c, 27.0) for c in extra_corners]
    return [Job(bench="cap_array_ac.sp.j2", name=f"{tag}{nbits}_{c}_{t:g}", corner=c, temp=t,
                vdd=1.8, params=_params(nbits), netlist={"cap_array": nl}) for c, t in pts]


def lead_jobs(cond, vdd: float = 1.8, netlist=None, nbits: int = NBITS_DEFAULT, freq_hz: float = 5e6,
              tag: str = "caplead"):
    """cap_array_ac at freq_hz (default the integrator's 5 MHz top end) and supply vdd: the LEAD
    lines give the phase lead of each code's a-b admittance, atan(omega Ron C) of the bit
    switches in series with their capacitors."""
    from ibtessa.sim import Job
    nl = Path(netlist).resolve() if netlist else schematic_netlist(nbits)
    return [Job(bench="cap_array_ac.sp.j2", name=f"{tag}{nbits}_{c}_{t:g}_{vdd:g}", corner=c, temp=t,
                vdd=vdd, params=dict(_params(nbits), freq=freq_hz), netlist={"cap_array": nl})
            for c, t in cond.grid()]


def leads_deg(log: str) -> dict[int, float]:
    """{code: phase lead (deg)} from the LEAD lines of a cap_array_ac log."""
    out = {}
    for line in log.splitlines():
        t = line.split()
        if len(t) == 3 and t[0] == "LEAD":
            out[int(t[1])] = float(t[2])
    return out


def ac_caps(results, nbits: int) -> list[dict]:
    out = []
    for r in results:
        cab, ca = parse_caps(r.log, nbits)
        out.append(dict(corner=r.job.corner, temp=r.job.temp, cab_fF=cab[0] * 1e15, ca_fF=ca[0] * 1e15))
    return out


def run_ac(cond, nbits: int = NBITS_DEFAULT, extra_corners=(), netlist=None):
    """C(a,b) per code at each (corner, temp): list of dicts with cab_fF, ca_fF arrays."""
    from ibtessa.sim import run
    return ac_caps(run(ac_jobs(cond, netlist, nbits, extra_corners), workers=3), nbits)


def mc_runs(cond) -> int:
    return MC_SHORT_RUNS if cond.short else cond.mc


def mc_jobs(cond, netlist=None, nbits: int = NBITS_DEFAULT, seed: int = MC_SEED, tag: str = "capmc"):
    """Fixed-seed MC (tt_mm, 27 C, 1.8 V), split into up to 3 decks (seeds seed+run stay the
    same whatever the split)."""
    from ibtessa.sim import Job
    nmc = mc_runs(cond)
    nl = Path(netlist).resolve() if netlist else schematic_netlist(nbits)
    nj = min(3, nmc)
    chunks = [list(range(i, nmc, nj)) for i in range(nj)]
    return [Job(bench="cap_array_mc.sp.j2", name=f"{tag}{nbits}_{nmc}_{i}", corner="tt_mm",
                temp=27.0, vdd=1.8, seed=seed, nmc=nmc,
                params=dict(_params(nbits), runs=ch), netlist={"cap_array": nl})
            for i, ch in enumerate(chunks)]


def mc_caps(results, nbits: int) -> np.ndarray:
    """C(a,b) [run, code] in F from the MC decks."""
    nmc = results[0].job.nmc
    cab = np.full((nmc, 2 ** nbits), np.nan)
    for r in results:
        c, _ = parse_caps(r.log, nbits)
        for run_i in r.job.params["runs"]:
            cab[run_i] = c[run_i]
    if np.isnan(cab).any():
        raise SimError(f"cap_array MC: missing CAP lines (see {results[0].workdir}/ngspice.log)")
    return cab


def run_mc(cond, nbits: int = NBITS_DEFAULT, seed: int = MC_SEED, netlist=None):
    from ibtessa.sim import run
    return mc_caps(run(mc_jobs(cond, netlist, nbits, seed), workers=3), nbits)


def _nbits(cond) -> int:
    return int(cond.extra.get("cap_bits", NBITS_DEFAULT))


def measure(cond, res: dict) -> list[Measurement]:
    nbits = _nbits(cond)
    cab = mc_caps(res["cap_array_mc"], nbits)
    dnl, inl, _ = dnl_inl(cab)
    n = cab.shape[0]
    return [Measurement("dnl_lsb", f"tt_mm 27C 1.8V {n} MC runs {nbits}b seed {MC_SEED}",
                        float(np.max(np.abs(dnl))))]


BLOCK = Block("cap_array", (
    Bench("cap_array_mc", "cap_array_mc.sp.j2",
          lambda cond, netlist=None: mc_jobs(cond, netlist, _nbits(cond))),
), measure)
