"""Benches of `opamp`, for any netlist of the cell: opamp_loopgain (differential loop gain by
probe, DC gain, output CM; benches/opamp_loopgain.sp.j2), opamp_cmfb_loopgain (CMFB loop gain,
on the cmprobe variant of the netlist), opamp_cmrr (fixed-seed MC), opamp_tran (slew, swing;
report only). Rows: opamp_gain, opamp_pm, opamp_cmrr, cmfb_pm, opamp_vocm."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from ibtessa.bench import Bench, Block
from ibtessa.cells.opamp.devices import CELL
from ibtessa.spec import Measurement

C_LOAD_F = 2e-12  # per output (spec rows opamp_pm, cmfb_pm)
VCM_V = 0.9
MC_SEED = 4242  # fixed MC seed base for the CMRR bench


def cmprobe_netlist(path: Path) -> Path:
    """Variant of the cell netlist for the CMFB loop-gain bench: the gates of the output-stage
    loads M7/M8 get their own net vcmfbx, and vcmfb/vcmfbx become pins, so the bench can put a
    loop-gain probe between the CMFB output and the loads. Nothing else changes.
    An extracted netlist (no XM7/XM8 names, one line per finger, nodes `net` or `net.<k>` after
    RC extraction) is cut the same way: every nfet with its drain or source (Magic writes either
    first) on outp/outn and its gate on vcmfb (the loads' fingers) gets its gate on vcmfbx; the
    wiring's R/C stay on vcmfb."""
    lines = Path(path).read_text().splitlines()
    extracted = not any(re.match(r"^xm[78]\s", l.lower()) for l in lines)
    base = lambda n: n.split(".")[0].lower()
    out, seen = [], 0
    for line in lines:
        low = line.lower()
        f = line.split()
        if low.startswith(".subckt opamp "):
            line = line.replace(".subckt opamp ", ".subckt opamp_cmprobe ", 1) + " vcmfb vcmfbx"
        elif not extracted and re.match(r"^xm[78]\s", low):
            assert f[2] == "vcmfb", line
            f[2] = "vcmfbx"
            line = " ".join(f)
            seen += 1
        elif (extracted and len(f) > 5 and low.startswith("x") and "nfet" in f[5].lower()
              and {base(f[1]), base(f[3])} & {"outp", "outn"} and base(f[2]) == "vcmfb"):
            f[2] = "vcmfbx"
            line = " ".join(f)
            seen += 1
        out.append(line)
    if seen < 2 or (not extracted and seen != 2):
        raise RuntimeError(f"{path}: expected the two CMFB-driven loads XM7/XM8, found {seen}")
    dst = Path(path).with_name("opamp_cmprobe.spice")
    dst.write_text("\n".join(out) + "\n")
    return dst


def _cond_text(corner: str, temp: float, vdd: float, extra: str = "") -> str:
    return f"{corner} {temp:g}C {vdd:g}V 2pF/out" + (f" {extra}" if extra else "")


def _netlist(netlist=None) -> Path:
    from ibtessa.netlist import netlist as xschem_netlist
    return Path(netlist).resolve() if netlist else xschem_netlist(CELL)


def _prm() -> dict:
    return dict(cload=f"{C_LOAD_F:g}", vcm=VCM_V)


def _tag(corner, temp, tag=""):
    return f"{corner}_{int(temp)}{tag}"


def loopgain_jobs(cond, netlist=None, vdd: float = 1.8, tag: str = ""):
    from ibtessa.sim import Job
    p = _netlist(netlist)
    return [Job(bench="opamp_loopgain.sp.j2", name=f"opamp_lg_{_tag(c, t, tag)}", corner=c, temp=t,
                vdd=vdd, params=_prm(), netlist={"opamp": p}) for c, t in cond.grid()]


# devices whose small-signal parameters the hand analysis reads at the operating point
OP_DEVICES = (("m1", "nfet"), ("mt", "nfet"), ("m3d", "pfet"), ("m3c", "pfet"), ("ms1", "nfet"),
              ("m5", "pfet"), ("m7", "nfet"))


def op_jobs(cond, netlist=None, vdd: float = 1.8):
    """Operating point (benches/opamp_op.sp.j2): gm, gds, id of OP_DEVICES, for ibtessa.hand."""
    from ibtessa.sim import Job
    p = _netlist(netlist)
    return [Job(bench="opamp_op.sp.j2", name=f"opamp_op_{_tag(c, t)}", corner=c, temp=t, vdd=vdd,
                params=dict(_prm(), devices=OP_DEVICES), netlist={"opamp": p}) for c, t in cond.grid()]


def cmfb_jobs(cond, netlist=None, vdd: float = 1.8, tag: str = ""):
    from ibtessa.sim import Job
    pc = cmprobe_netlist(_netlist(netlist))
    return [Job(bench="opamp_cmfb_loopgain.sp.j2", name=f"opamp_cmfb_{_tag(c, t, tag)}", corner=c,
                temp=t, vdd=vdd, params=_prm(), netlist={"opamp_cmprobe": pc}) for c, t in cond.grid()]


def cmrr_jobs(cond, netlist=None, vdd: float = 1.8, tag: str = ""):
    from ibtessa.sim import Job
    p = _netlist(netlist)
    nmc = 10 if cond.short else min(cond.mc, 20)
    return [Job(bench="opamp_cmrr.sp.j2", name=f"opamp_cmrr_{_tag(c, t, tag)}", corner=f"{c}_mm",
                temp=t, vdd=vdd, seed=MC_SEED, nmc=nmc, params=_prm(), netlist={"opamp": p})
            for c, t in cond.grid()]


def tran_jobs(cond, netlist=None, vstep_v: float = 1.2):
    from ibtessa.sim import Job
    p = _netlist(netlist)
    return [Job(bench="opamp_tran.sp.j2", name=f"opamp_tran_{c}_{int(t)}", corner=c, temp=t,
                params=dict(cload=f"{C_LOAD_F:g}", vcm=VCM_V, vstep=vstep_v), netlist={"opamp": p})
            for c, t in cond.grid()]


def measure(cond, res: dict) -> list[Measurement]:
    ms = []
    for lg, cm, rr in zip(res["opamp_loopgain"], res["opamp_cmfb_loopgain"], res["opamp_cmrr"]):
        c, t = lg.job.corner, lg.job.temp
        ms.append(Measurement("dc_gain_dB", _cond_text(c, t, lg.job.vdd), lg["dc_gain_db"]))
        ms.append(Measurement("pm_deg", _cond_text(c, t, lg.job.vdd, f"fu={lg['fu_hz']/1e6:.1f}MHz"),
                              lg["pm_deg"]))
        ms.append(Measurement("cmfb_pm_deg", _cond_text(c, t, cm.job.vdd,
                                                        f"fu={cm['cmfb_fu_hz']/1e6:.1f}MHz"),
                              cm["cmfb_pm_deg"]))
        # output CM accuracy: spec row opamp_vocm (catches an opened CMFB sense device)
        ms.append(Measurement("vocm_err_mV", _cond_text(c, t, lg.job.vdd),
                              1e3 * (lg["vocm_v"] - VCM_V)))
        ms.append(Measurement("fu_MHz", _cond_text(c, t, lg.job.vdd), lg["fu_hz"] / 1e6))
        ms.append(Measurement("cmfb_dc_gain_dB", _cond_text(c, t, cm.job.vdd), cm["cmfb_dc_gain_db"]))
        ms.append(Measurement("idd_uA", _cond_text(c, t, lg.job.vdd), lg["idd_ua"]))
        cm_runs = [rr[f"cmrr_run{k}_db"] for k in range(rr.job.nmc)]  # SimError if a run is missing
        ms.append(Measurement("cmrr_dB", _cond_text(c, t, rr.job.vdd,
                                                    f"MC {rr.job.nmc} seeds {MC_SEED}+ worst"),
                              min(cm_runs)))
    return ms


BLOCK = Block("opamp", (Bench("opamp_loopgain", "opamp_loopgain.sp.j2", loopgain_jobs),
                        Bench("opamp_cmfb_loopgain", "opamp_cmfb_loopgain.sp.j2", cmfb_jobs),
                        Bench("opamp_cmrr", "opamp_cmrr.sp.j2", cmrr_jobs)), measure)


def characterize(cond, vstep_v: float = 1.2, netlist=None) -> list[dict]:
    """Large-signal figures without a spec limit (report only): differential slew rate (30-70 %
    of a vstep_v differential step, gain -1 capacitive amplifier, 2 pF per output) and the
    differential output swing (incremental gain within 10 % of its mid value, gain -1 resistive
    amplifier). One dict per (corner, temp)."""
    from ibtessa.sim import run
    out = []
    for r in run(tran_jobs(cond, netlist, vstep_v), workers=3):
        d = r.data("swing.txt")
        x, y = d[:, 0], d[:, 1]
        g = -np.gradient(y, x)
        i0 = int(np.argmin(abs(x)))
        ok = abs(g / g[i0] - 1) < 0.1
        lo = hi = i0
        while lo > 0 and ok[lo - 1]:
            lo -= 1
        while hi < len(x) - 1 and ok[hi + 1]:
            hi += 1
        out.append(dict(corner=r.job.corner, temp=r.job.temp,
                        sr_pos_v_per_us=r["sr_pos_v_per_s"] / 1e6,
                        sr_neg_v_per_us=r["sr_neg_v_per_s"] / 1e6,
                        swing_diff_v=(float(min(y[lo], y[hi])), float(max(y[lo], y[hi]))),
                        vocm_v=r["tran_vocm_v"]))
    return out
