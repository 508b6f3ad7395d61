"""Small PNG plots for the block reports (reports/img/*.png), from the project's own benches.

    python3 -m ibtessa.plots [--quick] [--only NAME ...]

One function per plot; each runs its benches through ibtessa.sim (job names start with `plot_`,
work directories under build/sim/) and writes one ~600x400 px PNG. --quick uses fewer corners /
temperatures / codes (used by tests/test_plots.py).
"""
from __future__ import annotations

import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from ibtessa import ROOT  # noqa: E402
from ibtessa.conditions import SHORT_GRID, TYPICAL, Conditions  # noqa: E402

IMG = ROOT / "reports" / "img"
FIGSIZE = (6.0, 4.0)
DPI = 100  # 600 x 400 px
WORKERS = 3
COLORS = {"tt": "k", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange",
          "hh": "tab:purple", "ll": "tab:brown"}


def save(fig, name: str, out: Path | None = None) -> Path:
    out = Path(out or IMG)
    out.mkdir(parents=True, exist_ok=True)
    path = out / name
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    return path


def _lbl(corner, temp):
    return f"{corner} {temp:g}C"


def bode_axes(title: str):
    fig, (am, ap) = plt.subplots(2, 1, figsize=FIGSIZE, sharex=True)
    am.set_title(title, fontsize=9)
    am.set_ylabel("|T| (dB)", fontsize=8)
    ap.set_ylabel("phase (deg)", fontsize=8)
    ap.set_xlabel("frequency (Hz)", fontsize=8)
    for a in (am, ap):
        a.set_xscale("log")
        a.grid(True, which="both", lw=0.3)
        a.tick_params(labelsize=7)
    return fig, am, ap


# ---- 1) op-amp loop gains -------------------------------------------------------------------------
def opamp_loopgain(quick: bool = False, out: Path | None = None) -> list[Path]:
    """Differential and CMFB loop gain Bode (benches opamp_loopgain / opamp_cmfb_loopgain, both
    already write tdb/tph via wrdata), 2 pF per output, at tt/27, ss/125, ff/-40 (quick: tt/27)."""
    from ibtessa.cells.opamp.benches import cmfb_jobs, loopgain_jobs
    from ibtessa.sim import run

    cond = Conditions(points=TYPICAL if quick else SHORT_GRID)
    jobs = loopgain_jobs(cond, tag="_plot") + cmfb_jobs(cond, tag="_plot")
    res = run(jobs, workers=WORKERS)
    paths = []
    for kind, fname, key, title in (
            ("lg", "loopgain.txt", "", "Op-amp differential loop gain T (unity feedback, 2 pF/out)"),
            ("cmfb", "cmfb_loopgain.txt", "cmfb_", "Op-amp CMFB loop gain (2 pF/out)")):
        fig, am, ap = bode_axes(title)
        for r in res:
            if not r.job.name.startswith(f"opamp_{kind}_"):
                continue
            d = r.data(fname)
            f, db, ph = d[:, 0], d[:, 1], d[:, 2]
            ph = np.unwrap(np.radians(ph)) * 180 / np.pi
            # start the phase near 0 deg at low frequency (unwrapped continuous curve)
            ph -= 360.0 * round(ph[0] / 360.0)
            c, t = r.job.corner, r.job.temp
            pm, fu = r[f"{key}pm_deg"], r[f"{key}fu_hz"]
            lab = f"{_lbl(c, t)}: fu {fu / 1e6:.1f} MHz, PM {pm:.0f}°"
            am.plot(f, db, color=COLORS[c], lw=1, label=lab)
            ap.plot(f, ph, color=COLORS[c], lw=1)
            am.plot([fu], [0], "o", color=COLORS[c], ms=3)
        am.axhline(0, color="gray", lw=0.5)
        ap.axhline(-180, color="gray", lw=0.5, ls="--")
        am.legend(fontsize=7, loc="lower left")
        fig.tight_layout()
        paths.append(save(fig, f"opamp_{'loopgain' if kind == 'lg' else 'cmfb_loopgain'}.png", out))
    return paths


# ---- 2) bias current vs temperature ---------------------------------------------------------------
def bias_temp(quick: bool = False, out: Path | None = None) -> list[Path]:
    """constant_gm_bias iout0 (into 0.6 V) and iout1 (into a diode nfet) vs temperature, per corner,
    at 1.8 V (the cell's bias_dc bench with vdds=[1.8])."""
    from ibtessa.cells.constant_gm_bias.benches import dc_jobs
    from ibtessa.conditions import PROCESS_CORNERS, RES_CORNERS, TEMPS_C
    from ibtessa.sim import run

    corners = ("tt", "ss", "ff") if quick else PROCESS_CORNERS + RES_CORNERS
    temps = TEMPS_C if quick else (-40.0, -10.0, 27.0, 60.0, 90.0, 125.0)
    jobs = dc_jobs(Conditions(), vdds=(1.8,), tag="plot_bias",
                   pairs=[(c, t) for c in corners for t in temps])
    res = run(jobs, workers=WORKERS)
    i0 = {(r.job.corner, r.job.temp): r["i0_0"] * 1e6 for r in res}
    i1 = {(r.job.corner, r.job.temp): r["i1_0"] * 1e6 for r in res}
    fig, ax = plt.subplots(figsize=FIGSIZE)
    for c in corners:
        ax.plot(temps, [i0[(c, t)] for t in temps], "-o", color=COLORS[c], ms=3, lw=1,
                label=f"{c} iout0")
        ax.plot(temps, [i1[(c, t)] for t in temps], "--", color=COLORS[c], lw=0.8)
    ref = i0[("tt", 27.0)]
    ax.axhspan(ref * 0.8, ref * 1.2, color="gray", alpha=0.1, lw=0)
    ax.set_title("Bias output current vs temperature, 1.8 V (solid: iout0 into 0.6 V, "
                 "dashed: iout1 into diode nfet; band: brief ±20 % of tt 27C;\nspec row limit revised to -50/+90 %, see spec/cab.toml)", fontsize=7)
    ax.set_xlabel("temperature (°C)", fontsize=8)
    ax.set_ylabel("current (µA)", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, ncol=2, loc="upper left")
    fig.tight_layout()
    return [save(fig, "bias_current_vs_temp.png", out)]


# ---- 3) transconductor large-signal Gm ------------------------------------------------------------
def _tc_gm_jobs(grid, codes, vctrl, extra_pairs=()):
    """Jobs of the transconductor's own DC bench (transconductor_gm.sp.j2, read-only use: it writes
    gm_<k>.txt = vid, i(outp leaving), i(outn leaving) per (vctrl, bits) pair)."""
    from ibtessa.cells.transconductor.benches import bench_netlists, gm_job
    from ibtessa.cells.transconductor.devices import code_bits

    nl = bench_netlists()
    pairs = [(vctrl, code_bits(k)) for k in codes] + list(extra_pairs)
    jobs = [gm_job(f"plot_tc_gm_{c}_{t:g}".replace("-", "m"), c, t, pairs, nl=nl) for c, t in grid]
    return jobs, pairs


def _large_signal_gm(d):
    """Iout/Vid with Iout = i_out(outp) - i_out(outn) relative to its Vid = 0 value (offset removed)."""
    vid, io = d[:, 0], d[:, 1] - d[:, 2]
    i0 = int(np.argmin(np.abs(vid)))
    sel = np.abs(vid) > 1e-6
    return vid[sel], (io[sel] - io[i0]) / vid[sel]


def transconductor_gm(quick: bool = False, out: Path | None = None) -> list[Path]:
    """Large-signal Gm = Iout/Vid vs Vid per KM code, vctrl at the top of its range, tt/27 (solid)
    and ss/125 (dashed)."""
    from ibtessa.cells.transconductor import benches as tc
    from ibtessa.cells.transconductor.devices import MIRROR_BITS, km
    from ibtessa.sim import run

    top = 2 ** MIRROR_BITS - 1
    codes = [0, top] if quick else list(range(top + 1))
    grid = TYPICAL if quick else SHORT_GRID[:2]
    jobs, pairs = _tc_gm_jobs(grid, codes, tc.VCTRL_MAX_V)
    res = run(jobs, workers=WORKERS)
    fig, ax = plt.subplots(figsize=FIGSIZE)
    cmap = plt.get_cmap("viridis")
    for r, ls in zip(res, ("-", "--")):
        for k, code in enumerate(codes):
            vid, g = _large_signal_gm(r.data(f"gm_{k}.txt"))
            lab = f"KM={km(code)}" if ls == "-" else None
            ax.plot(vid, g * 1e6, ls, color=cmap(code / max(top, 1)), lw=1, label=lab)
    ax.axvspan(-tc.VID_MAX_V, tc.VID_MAX_V, color="gray", alpha=0.06, lw=0)
    ax.set_title(f"Transconductor large-signal Gm = Iout/Vid (offset removed), vctrl={tc.VCTRL_MAX_V:g} V,\n"
                 f"outputs held at {tc.VOUT_V:g} V, ibn from constant-gm bias; solid tt 27C"
                 + ("" if quick else ", dashed ss 125C"), fontsize=8)
    ax.set_xlabel("Vid (V)", fontsize=8)
    ax.set_ylabel("Gm (µA/V)", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, ncol=4, loc="upper center")
    ax.set_ylim(0, 1.3 * ax.get_ylim()[1])
    fig.tight_layout()
    return [save(fig, "transconductor_gm_vs_vid.png", out)]


# ---- 4) CAB integrator -----------------------------------------------------------------------------
def cab_integrator(quick: bool = False, out: Path | None = None) -> list[Path]:
    """CAB integrator |vod/vid| and phase at the two range ends (cab.settings(): lo = KM 1, vctrl
    min, C code 15; hi = KM max, vctrl max, C code 1), tt/27 (quick) or tt/27, ss/125, ff/-40.
    Reference line (tt/27 only): Gm/(2 pi f C) with Gm the small-signal Gm of the transconductor
    bench at the same KM/vctrl (ibn from the constant-gm bias, outputs held at 0.9 V) and C = code x nominal unit
    cap (cap_array devices.unit_cap_fF())."""
    from ibtessa.cells.cab import benches as cab
    from ibtessa.cells.cap_array.devices import unit_cap_fF
    from ibtessa.cells.transconductor import benches as tc
    from ibtessa.sim import run

    grid = TYPICAL if quick else SHORT_GRID
    st = cab.settings()
    nl = cab.netlists()
    jobs = [cab.integrator_job(f"plot_cab_{case}_{c}_{t:g}".replace("-", "m"), c, t, s["km_bits"],
                               s["vctrl"], sum(b << n for n, b in enumerate(s["cap_bits"])), nl)
            for c, t in grid for case, s in st.items()]
    ref_pairs = [(s["vctrl"], s["km_bits"]) for s in st.values()]
    gjobs, _ = _tc_gm_jobs(TYPICAL, [], ref_pairs[0][0], extra_pairs=ref_pairs)
    gjobs[0].name = "plot_cab_gmref_tt_27"
    res = run(jobs + gjobs, workers=WORKERS)
    gref = res[-1]
    fig, am, ap = bode_axes("CAB Gm-C-opamp integrator vod/vid (transistor level, bias cell incl.)")
    am.set_ylabel("|H| (dB)", fontsize=8)
    styles = {"lo": "-", "hi": "--", "fu5": ":"}
    for r in res[:-1]:
        case = r.job.name.split("_")[2]
        c, t = r.job.corner, r.job.temp
        d = r.data("integrator.txt")
        f, db, ph = d[:, 0], d[:, 1], d[:, 2]
        lab = f"{case} {_lbl(c, t)}: fu {r['fu_hz'] / 1e6:.2f} MHz"
        am.plot(f, db, styles[case], color=COLORS[c], lw=1, label=lab)
        ap.plot(f, ph, styles[case], color=COLORS[c], lw=1)
    cu_f = unit_cap_fF() * 1e-15
    for k, (case, s) in enumerate(st.items()):
        a = tc.analyse_sweep(gref.data(f"gm_{k}.txt"))
        code = sum(b << n for n, b in enumerate(s["cap_bits"]))
        cf = code * cu_f
        f = np.logspace(3, 9, 50)
        am.plot(f, 20 * np.log10(a["gm0"] / (2 * math.pi * f * cf)), ":", color="gray", lw=1,
                label=f"ideal {case} Gm/sC: {a['gm0'] * 1e6:.1f} µA/V, {cf * 1e12:.2f} pF")
    am.axhline(0, color="gray", lw=0.5)
    am.set_ylim(-40, 100)
    ap.set_ylim(-200, 200)
    ap.set_yticks([-180, -90, 0, 90, 180])
    am.legend(fontsize=6, loc="upper right")
    fig.tight_layout()
    return [save(fig, "cab_integrator.png", out)]


PLOTS = {"opamp": opamp_loopgain, "bias": bias_temp, "transconductor": transconductor_gm,
         "cab": cab_integrator}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m ibtessa.plots", description=__doc__.splitlines()[0])
    ap.add_argument("--quick", action="store_true", help="fewer corners/temperatures/codes")
    ap.add_argument("--only", nargs="*", choices=sorted(PLOTS), help="only these plots")
    ap.add_argument("--out", type=Path, default=None, help=f"output directory (default {IMG})")
    a = ap.parse_args(argv)
    for name in a.only or PLOTS:
        t0 = time.time()
        for p in PLOTS[name](quick=a.quick, out=a.out):
            print(f"{p}  ({p.stat().st_size / 1024:.0f} kB, {time.time() - t0:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
