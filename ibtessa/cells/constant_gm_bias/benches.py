"""Benches of `constant_gm_bias`, for any netlist of the cell: bias_dc (output currents over
corners, temperatures and supplies, benches/bias_dc.sp.j2) and bias_startup (start-up from 0 V
for a supply step and three ramps, benches/bias_startup.sp.j2). Rows: bias_current (ibias_dev_pct), bias_startup (startup_us)."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ibtessa.bench import Bench, Block
from ibtessa.cells.constant_gm_bias.devices import CELL
from ibtessa.conditions import RES_CORNERS, VDDS_V
from ibtessa.spec import Measurement

W_LOAD_UM, L_LOAD_UM = 4.0, 1.0           # diode-connected nfet load (a CAB's ibn pin)
# supply waveforms of the start-up bench: name -> (0 -> VDD rise time us, time step ns); the step
# is a 1 ns edge. Start-up time = from VDD at 90 % to the current within SETTLE_TOL of final.
SUPPLIES = {"step": (0.001, 10), "ramp1us": (1.0, 10), "ramp10us": (10.0, 20), "ramp100us": (100.0, 100)}
SETTLE_WINDOW_US = 40.0                   # simulated time after the end of the ramp
SETTLE_TOL = 0.05
STUCK_FRACTION = 0.5                      # ifinal below this x the DC current = zero-current state


def netlists(netlist=None) -> dict:
    from ibtessa.netlist import netlist as xschem_netlist
    return {CELL: Path(netlist).resolve() if netlist else xschem_netlist(CELL)}


def dc_pairs(cond) -> list[tuple[str, float]]:
    pairs = list(cond.grid())
    if cond.short:
        extra = [("hh", -40.0), ("ll", 125.0)]
    else:
        extra = [(c, float(t)) for c in RES_CORNERS for t in cond.temps]
    for p in [("tt", 27.0)] + extra:
        if p not in pairs:
            pairs.append(p)
    return pairs


def _tag(corner, temp):
    return f"{corner}_{int(temp)}".replace("-", "m")


def dc_jobs(cond, netlist=None, vdds=VDDS_V, tag: str = "bias_dc", pairs=None):
    """One deck per (corner, temp) of dc_pairs(cond) (or `pairs`), each sweeping `vdds`."""
    from ibtessa.sim import Job
    nl = netlists(netlist)
    return [Job(bench="bias_dc.sp.j2", name=f"{tag}_{_tag(c, t)}", corner=c, temp=t,
                params=dict(vdds=list(vdds), wl=W_LOAD_UM, ll=L_LOAD_UM), netlist=nl)
            for c, t in (dc_pairs(cond) if pairs is None else pairs)]


def dc_currents(results) -> dict:
    """{(corner, temp, vdd): (i0_A, i1_A)} for iout0 (into 0.6 V) and iout1 (diode)."""
    out = {}
    for r in results:
        for k, v in enumerate(r.job.params["vdds"]):
            out[(r.job.corner, r.job.temp, v)] = (r[f"i0_{k}"], r[f"i1_{k}"])
    return out


def run_dc(cond, netlist=None) -> dict:
    from ibtessa.sim import run
    return dc_currents(run(dc_jobs(cond, netlist), workers=3))


def startup_time_us(t_s: np.ndarray, i_a: np.ndarray, t90_us: float, tol=SETTLE_TOL):
    """Start-up time (us): from VDD reaching 90 % of its final value (t90_us) to the time after
    which |i - final| <= tol*final holds for good; final = mean over the last 2 us. Negative when
    the current is already settled before VDD reaches 90 % (a ramp the loop tracks).
    Returns (startup_us, final_A); inf when the current never settles (or final <= 0)."""
    t_us = t_s * 1e6
    final = float(np.mean(i_a[t_us >= t_us[-1] - 2.0]))
    if not final > 0:
        return float("inf"), final
    bad = np.abs(i_a - final) > tol * abs(final)
    if not bad.any():
        return float(t_us[0]) - t90_us, final
    last_bad = int(np.nonzero(bad)[0][-1])
    if last_bad + 1 >= len(t_us):
        return float("inf"), final
    return float(t_us[last_bad + 1]) - t90_us, final


def startup_pairs(cond) -> list[tuple[str, float]]:
    """The grid plus the resistor corners: hh/-40 C and ll/125 C in the short form (the bias
    current's extremes, as bias_dc), hh and ll at every temperature in the full form."""
    pairs = list(cond.grid())
    extra = [("hh", -40.0), ("ll", 125.0)] if cond.short else \
        [(c, float(t)) for c in RES_CORNERS for t in cond.temps]
    for p in extra:
        if p not in pairs:
            pairs.append(p)
    return pairs


def startup_netlists(netlist=None) -> dict:
    """The cell's netlist (or `netlist`) with fet junction geometry (ibtessa.netlist.add_junctions):
    junction capacitance couples the supply edge into the gates and junction leakage is what can
    lift a core out of its zero-current state, so both belong in a start-up bench."""
    from ibtessa.netlist import add_junctions
    return {k: add_junctions(v) for k, v in netlists(netlist).items()}


def startup_jobs(cond, netlist=None, pairs=None, tag: str = "bias_su"):
    """One deck per (corner, temp), one transient per supply waveform of SUPPLIES (step and ramps),
    each from 0 V, i.e. from the zero-current state; a circuit that stays there ends with
    ifinal ~ 0 (see tests)."""
    from ibtessa.sim import Job
    nl = startup_netlists(netlist)
    sup = [dict(name=k, tramp_us=tr, tstop_us=tr + SETTLE_WINDOW_US, tstep_ns=step)
           for k, (tr, step) in SUPPLIES.items()]
    return [Job(bench="bias_startup.sp.j2", name=f"{tag}_{_tag(c, t)}", corner=c, temp=t,
                params=dict(supplies=sup, wl=W_LOAD_UM, ll=L_LOAD_UM), netlist=nl)
            for c, t in (startup_pairs(cond) if pairs is None else pairs)]


def startup_times(results) -> list[dict]:
    out = []
    for r in results:
        for s in r.job.params["supplies"]:
            d = r.data(f"startup_{s['name']}.txt")
            su, final = startup_time_us(d[:, 0], d[:, 1], 0.9 * s["tramp_us"])
            out.append(dict(corner=r.job.corner, temp=r.job.temp, ramp=s["name"], tramp_us=s["tramp_us"],
                            startup_us=su, ifinal=final))
    return out


def run_startup(cond, netlist=None, pairs=None) -> list[dict]:
    from ibtessa.sim import run
    return startup_times(run(startup_jobs(cond, netlist, pairs), workers=3))


def measure(cond, res: dict) -> list[Measurement]:
    dc = dc_currents(res["bias_dc"])
    ref0, ref1 = dc[("tt", 27.0, 1.8)]
    ms = []
    for (c, t, v), (i0, i1) in dc.items():
        d0 = 100.0 * (i0 / ref0 - 1.0)
        d1 = 100.0 * (i1 / ref1 - 1.0)
        worst = d0 if abs(d0) >= abs(d1) else d1
        ms.append(Measurement("ibias_dev_pct", f"{c} {t:g}C {v:g}V I={i0 * 1e6:.2f}uA", worst))
    for s in startup_times(res["bias_startup"]):
        val = s["startup_us"]
        # staying in (or settling to) the zero-current state is a failed start-up: the final
        # current against the DC current of the same corner and temperature (into the diode load)
        i_dc = dc.get((s["corner"], s["temp"], 1.8), (ref0, ref1))[1]
        stuck = not s["ifinal"] > STUCK_FRACTION * i_dc
        what = "step 1ns" if s["ramp"] == "step" else f"ramp {s['tramp_us']:g}us"
        if stuck:
            val, note = float("inf"), f" stuck I={s['ifinal'] * 1e12:.3g}pA"
        elif val < 0:
            val, note = 0.0, f" settled {-s['startup_us']:.3g}us before 90%"
        else:
            note = ""
        ms.append(Measurement("startup_us", f"{s['corner']} {s['temp']:g}C {what}{note}", val))
    return ms


BLOCK = Block("constant_gm_bias", (Bench("bias_dc", "bias_dc.sp.j2", dc_jobs),
                                   Bench("bias_startup", "bias_startup.sp.j2", startup_jobs)), measure)
