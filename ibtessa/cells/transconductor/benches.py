"""Benches of `transconductor`, for any netlist of the cell (ibn fed by the CAB's constant-gm bias
cell, as in the CAB): transconductor_gm (DC sweep of Vid per KM code and trim; Gm range and
deviation), transconductor_thd (coherent-FFT THD), transconductor_mc (fixed-seed MC: Gm sigma,
offset). Rows: gm_range, gm_deviation, thd."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ibtessa.bench import Bench, Block
from ibtessa.cells.transconductor.devices import CELL, MIRROR_BITS, code_bits, km_of_bits
from ibtessa.spec import Measurement

VCTRL_MIN_V, VCTRL_MID_V, VCTRL_MAX_V = 0.0, 0.9, 1.8   # analog trim range (fixed, every corner)
VCM_IN_V = 0.9          # input common mode (array signals)
VOUT_V = 0.9            # outputs held at the op-amp virtual ground
VID_MAX_V = 0.3         # deviation range |Vid| <= 0.3 V
VID_STEP_V = 0.01
THD_AMP_V = 0.2         # 0.4 Vpp differential
THD_FREQ_HZ = 100e3
THD_CYCLES, THD_FFT_CYCLES = 3, 2   # simulate 3 cycles, FFT over the last 2
THD_TMAX_S = 10e-9
MC_SEED = 4242
MC_SHORT_RUNS = 8


def gm_pairs(bits: int = MIRROR_BITS) -> list[tuple[float, list[int]]]:
    """(vctrl, bits) settings of the DC bench: every KM code at both trim ends, plus mid trim at KM=1/max."""
    top = 2 ** bits - 1
    pairs = [(v, code_bits(c, bits)) for v in (VCTRL_MIN_V, VCTRL_MAX_V) for c in range(top + 1)]
    pairs += [(VCTRL_MID_V, code_bits(0, bits)), (VCTRL_MID_V, code_bits(top, bits))]
    return pairs


def thd_pairs(bits: int = MIRROR_BITS) -> list[tuple[float, list[int]]]:
    top = 2 ** bits - 1
    return [(VCTRL_MIN_V, code_bits(top, bits)), (VCTRL_MAX_V, code_bits(top, bits)),
            (VCTRL_MAX_V, code_bits(0, bits))]


def analyse_sweep(data: np.ndarray) -> dict:
    """data columns: vid, i_out(outp), i_out(outn). Returns Gm at Vid->0 (incremental, central
    difference) and the large-signal deviation max |Iout/Vid / Gm0 - 1| over 0 < |Vid| <= 0.3 V
    (Iout taken relative to its value at Vid = 0, i.e. the systematic offset current is removed)."""
    vid = data[:, 0]
    io = data[:, 1] - data[:, 2]
    i0 = int(np.argmin(np.abs(vid)))
    gm0 = (io[i0 + 1] - io[i0 - 1]) / (vid[i0 + 1] - vid[i0 - 1])
    sel = (np.abs(vid) > 1e-6) & (np.abs(vid) <= VID_MAX_V + 1e-9)
    ratio = (io[sel] - io[i0]) / vid[sel] / gm0 - 1.0
    inc = np.gradient(io, vid)[sel] / gm0 - 1.0
    return dict(gm0=gm0, dev_pct=float(np.max(np.abs(ratio)) * 100),
                dev_inc_pct=float(np.max(np.abs(inc)) * 100), ioff=float(io[i0]))


def thd_db(data: np.ndarray, freq: float = THD_FREQ_HZ, ncyc: int = THD_FFT_CYCLES,
           nharm: int = 9) -> float:
    t, y = data[:, 0], data[:, 1]
    t1 = t[-1]
    t0 = t1 - ncyc / freq
    n = 512 * ncyc
    tu = t0 + np.arange(n) * (ncyc / freq) / n
    yu = np.interp(tu, t, y)
    spec = np.abs(np.fft.rfft(yu - yu.mean()))
    fund = spec[ncyc]
    harm = np.array([spec[h * ncyc] for h in range(2, nharm + 1)])
    return float(20 * np.log10(np.sqrt(np.sum(harm ** 2)) / fund))


def bench_netlists(netlist=None) -> dict:
    """Netlists a transconductor bench includes: the cell under test (default: its schematic) and
    the CAB's constant-gm bias, which feeds ibn as it does in the CAB."""
    from ibtessa.netlist import netlist as xschem_netlist
    path = Path(netlist).resolve() if netlist else xschem_netlist(CELL)
    return {"transconductor": path, "constant_gm_bias": xschem_netlist("constant_gm_bias")}


def _base(bits):
    return dict(bits=bits, vcm=VCM_IN_V, vout=VOUT_V)


def gm_job(name, corner, temp, pairs, netlist=None, bits: int = MIRROR_BITS, nl=None):
    from ibtessa.sim import Job
    return Job("transconductor_gm.sp.j2", name, corner=corner, temp=temp,
               params=dict(_base(bits), vid_min=-VID_MAX_V, vid_max=VID_MAX_V, vid_step=VID_STEP_V,
                           vctrls=[pairs[0][0]], pairs=pairs),
               netlist=nl or bench_netlists(netlist))


def gm_jobs(cond, netlist=None, bits: int = MIRROR_BITS):
    nl = bench_netlists(netlist)
    return [gm_job(f"tc_gm_{c}_{t:g}", c, t, gm_pairs(bits), bits=bits, nl=nl) for c, t in cond.grid()]


def thd_jobs(cond, netlist=None, bits: int = MIRROR_BITS):
    from ibtessa.sim import Job
    nl = bench_netlists(netlist)
    return [Job("transconductor_thd.sp.j2", f"tc_thd_{c}_{t:g}", corner=c, temp=t,
                params=dict(_base(bits), amp=THD_AMP_V, freq=THD_FREQ_HZ, ncyc=THD_CYCLES,
                            nfft_cyc=THD_FFT_CYCLES, tmax=THD_TMAX_S, pairs=thd_pairs(bits)),
                netlist=nl) for c, t in cond.grid()]


def mc_jobs(cond, netlist=None, bits: int = MIRROR_BITS):
    from ibtessa.sim import Job
    if not cond.mc:
        return []
    top = 2 ** bits - 1
    n = cond.mc if not cond.short else min(cond.mc, MC_SHORT_RUNS)
    return [Job("transconductor_mc.sp.j2", f"tc_mc_{n}", corner="tt_mm", temp=27.0, seed=MC_SEED, nmc=n,
                params=dict(_base(bits),
                            pairs=[(VCTRL_MAX_V, code_bits(top, bits)), (VCTRL_MIN_V, code_bits(0, bits))]),
                netlist=bench_netlists(netlist), timeout_s=1800)]


def condition_text(corner, temp, vdd=1.8):
    return f"{corner} {temp:g}C {vdd:g}V"


def sweeps(r, bits: int = MIRROR_BITS) -> list[dict]:
    """Every (vctrl, KM) sweep of a transconductor_gm result, analysed."""
    sw = []
    for k, (vc, bl) in enumerate(r.job.params["pairs"]):
        a = analyse_sweep(r.data(f"gm_{k}.txt"))
        a.update(vctrl=vc, km=km_of_bits(bl), idd=-r[f"idd_{k}"], idd2=-r[f"idd2_{k}"],
                 vocm2=r[f"vocm2_{k}"], vb=r[f"vb_{k}"], iss=r[f"iss_{k}"], vx=r[f"vx_{k}"])
        sw.append(a)
    return sw


def characterize_results(res: dict, bits: int = MIRROR_BITS) -> dict:
    """Every number per (corner, temp) for measure() and the report, from the bench results."""
    out = {"grid": {}, "mc": None}
    for r in res.get("transconductor_mc", []):
        j = r.job
        gm = {k: np.array([r[f"gm_{k}_{i}"] for i in range(j.nmc)]) for k in range(2)}
        vos = np.array([r[f"vos_0_{i}"] for i in range(j.nmc)])
        out["mc"] = dict(n=j.nmc, seed=j.seed, gm_max=gm[0], gm_min=gm[1], vos=vos,
                         vos_min1=np.array([r[f"vos_1_{i}"] for i in range(j.nmc)]))
    for r in res["transconductor_gm"]:
        out["grid"].setdefault((r.job.corner, r.job.temp), {})["sweeps"] = sweeps(r, bits)
    for r in res["transconductor_thd"]:
        out["grid"].setdefault((r.job.corner, r.job.temp), {})["thd"] = [
            dict(vctrl=vc, km=km_of_bits(bl), thd_db=thd_db(r.data(f"thd_{k}.txt")))
            for k, (vc, bl) in enumerate(r.job.params["pairs"])]
    return out


def characterize(cond, bits: int = MIRROR_BITS, with_mc: bool = True, netlist=None) -> dict:
    """Run the benches; return every number per (corner, temp) for measure() and the report."""
    from ibtessa.sim import run
    jobs = {"transconductor_gm": gm_jobs(cond, netlist, bits),
            "transconductor_thd": thd_jobs(cond, netlist, bits),
            "transconductor_mc": mc_jobs(cond, netlist, bits) if with_mc else []}
    res = iter(run([j for js in jobs.values() for j in js], workers=3))
    return characterize_results({k: [next(res) for _ in js] for k, js in jobs.items()}, bits)


def measure(cond, res: dict) -> list[Measurement]:
    """Spec rows gm_range, gm_deviation, thd (one Measurement per corner/temp and quantity), plus
    informative figures (supply current, incremental deviation, MC sigma) under their own names."""
    ch = characterize_results(res)
    ms = []
    kmax = 2 ** MIRROR_BITS
    for (corner, temp), d in ch["grid"].items():
        c = condition_text(corner, temp)
        sw = d["sweeps"]
        lo = next(s for s in sw if s["vctrl"] == VCTRL_MIN_V and s["km"] == 1)
        hi = next(s for s in sw if s["vctrl"] == VCTRL_MAX_V and s["km"] == kmax)
        ms.append(Measurement("gm_min_uA_per_V", f"{c} KM=1 vctrl={VCTRL_MIN_V:g}", lo["gm0"] * 1e6))
        ms.append(Measurement("gm_max_uA_per_V", f"{c} KM={kmax} vctrl={VCTRL_MAX_V:g}", hi["gm0"] * 1e6))
        worst = max(sw, key=lambda s: s["dev_pct"])
        ms.append(Measurement("gm_dev_pct", f"{c} worst KM={worst['km']} vctrl={worst['vctrl']:g}",
                              worst["dev_pct"]))
        wi = max(sw, key=lambda s: s["dev_inc_pct"])
        ms.append(Measurement("gm_dev_incr_pct", f"{c} worst KM={wi['km']} vctrl={wi['vctrl']:g}",
                              wi["dev_inc_pct"]))
        wt = max(d["thd"], key=lambda s: s["thd_db"])
        ms.append(Measurement("thd_dB", f"{c} worst KM={wt['km']} vctrl={wt['vctrl']:g}", wt["thd_db"]))
        ms.append(Measurement("idd_uA", f"{c} standalone KM={kmax} vctrl={VCTRL_MAX_V:g} (incl. 10 uA ibn)",
                              hi["idd2"] * 1e6))
    mc = ch["mc"]
    if mc is not None:
        ms.append(Measurement("mc_gm_sigma_pct", f"tt_mm 27C {mc['n']} runs KM={kmax} vctrl={VCTRL_MAX_V:g}",
                              float(np.std(mc["gm_max"]) / np.mean(mc["gm_max"]) * 100)))
        ms.append(Measurement("mc_vos_sigma_mV", f"tt_mm 27C {mc['n']} runs KM={kmax} vctrl={VCTRL_MAX_V:g}",
                              float(np.std(mc["vos"]) * 1e3)))
    return ms


BLOCK = Block("transconductor", (Bench("transconductor_gm", "transconductor_gm.sp.j2", gm_jobs),
                                 Bench("transconductor_thd", "transconductor_thd.sp.j2", thd_jobs),
                                 Bench("transconductor_mc", "transconductor_mc.sp.j2", mc_jobs)), measure)
