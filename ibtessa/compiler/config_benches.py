"""Configuration benches (tests/cases/*.toml): compile the array, configure it through the
transistor-level scan chain in ngspice, measure the response with a multi-tone transient and fit
the pole / zero / centre frequency against the ideal Gm/C transfer function.

Method (ngspice cannot run .ac from a transient end state): one transient. The configuration is
shifted in by the scan chain; the multi-tone input (tones at integer multiples k*fbase) runs from
t = 0; after settling, exactly one period of fbase is kept. For each tone the input and output
phasors come from a linear least-squares fit of [1, t, cos(2 pi f t), sin(2 pi f t) for every
tone] (with an integer number of cycles this is the coherent DFT, plus a DC-ramp term that absorbs
the slow drift of an open-loop integrator). H(f) = out/in per tone; scipy least_squares fits the
model of the case to H (log-magnitude and phase residuals).

Ideal transfer functions (w = 2 pi fu of each CAB, ibtessa/compiler/config.py):
  integrator  H = w/s                                  -> fu
  lowpass     H = w/(s + w)                            -> pole fu
  pi          CAB0 integrator w0, CAB1 sums (CAB0, in) with feedback, w1:
              H = w1 (s + w0) / (s (s + w1))           -> zero w0 (integrator gain Ki = w0, Kp = 1)
  bandpass    CAB0 (in, -CAB1, feedback) w0, CAB1 integrates CAB0 w1; output CAB0:
              H = w0 s / (s^2 + w0 s + w0 w1)          -> centre sqrt(w0 w1), Q = sqrt(w1/w0)
"""
from __future__ import annotations

import copy
import math
from pathlib import Path

import numpy as np

from ibtessa import BUILD, ROOT
from ibtessa.compiler.array import ArraySpec
from ibtessa.conditions import SHORT_GRID, TYPICAL
from ibtessa.compiler.config import Config, calibrate, load

CASES = ROOT / "tests/cases"
CLK_PER_NS = 20.0
TOL = 0.10


def _pwl(points) -> str:
    return " ".join(f"{t:.6g} {v:.4g}" for t, v in points)


def shift_waves(streams: list[list[int]], vdd: float, t0: float = 20e-9, gap: float = 200e-9,
                per: float = CLK_PER_NS * 1e-9, edge: float = 0.2e-9):
    """clk and din PWL points for the streams shifted one after another; returns (clk, din, t_end)."""
    clk, din = [(0, 0)], [(0, 0)]
    t = t0
    for s in streams:
        for b in s:
            # din changes half a period before the rising edge at t
            tv = t - per / 2
            din += [(tv, din[-1][1]), (tv + edge, b * vdd)]
            clk += [(t - edge / 2, 0), (t + edge / 2, vdd), (t + per / 2 - edge / 2, vdd),
                    (t + per / 2 + edge / 2, 0)]
            t += per
        t += gap
    return clk, din, t


def settle_config(cfg: Config) -> Config:
    c2 = copy.deepcopy(cfg)
    for cc in c2.cabs:
        cc.reset = True
    return c2


def build(case: str, corner: str = "tt", temp: float = 27.0, vdd: float = 1.8, path=None,
          bench: dict | None = None, name: str | None = None):
    """Return (Job, meta) for a case file tests/cases/<case>.toml (or `path`), its [bench] table
    (or `bench`), job name `name` (default cfg_<case>_<corner>_<temp>)."""
    from ibtessa.compiler.compile import compile_array
    from ibtessa.sim import Job
    cfg, raw = load(path or CASES / f"{case}.toml")
    b = bench if bench is not None else raw["bench"]
    a = cfg.array
    cal = calibrate(corner, temp, mirror_bits=a.mirror_bits, cap_bits=a.cap_bits)
    cfg.resolve(cal)
    out = BUILD / "config_benches" / f"{a.tag}_m{a.mirror_bits}_c{a.cap_bits}"
    files = compile_array(a, out, junctions=True)
    s1 = settle_config(cfg)
    s1.resolve(cal)
    streams = [s1.bitstream(), cfg.bitstream()]
    clk, din, tcfg = shift_waves(streams, vdd)
    f_feat = float(b["f_feature_hz"])
    fbase = f_feat / b.get("base_div", 8)
    ks = b.get("tones", [2, 3, 4, 6, 8, 11, 16, 23, 32])
    rng = np.random.default_rng(1)
    tones = [(k * fbase, float(rng.uniform(0, 360))) for k in ks]
    twin0 = tcfg + float(b.get("settle_s", 4e-6))
    tstop = twin0 + 1 / fbase
    fmax = max(f for f, _ in tones)
    params = dict(case=case, top=a.top, deck=str(files["merged"]), cabs=a.cabs, vctrl=cfg.vctrl(),
                  clk_pwl=_pwl(clk), din_pwl=_pwl(din), per=CLK_PER_NS, tones=tones,
                  amp=float(b.get("amp_v", 0.005)), fbase=fbase, tsettle=twin0 - tcfg, twin0=twin0,
                  tstop=tstop, tcfg=tcfg, tstep=f"{min(1 / fmax / 50, 5e-9):.3g}",
                  tmax=f"{min(1 / fmax / 40, 5e-9):.3g}")
    job = Job(bench="config_tran.sp.j2", name=name or f"cfg_{case}_{corner}_{temp:g}", corner=corner, temp=temp,
              vdd=vdd, params=params, timeout_s=3000)
    meta = dict(case=case, kind=b["kind"], cfg=cfg, tones=[f for f, _ in tones], twin0=twin0,
                tstop=tstop, out=b.get("output", [0, 0]), corner=corner, temp=temp)
    return job, meta


def phasors(t, ys, freqs, t0, t1, npts=8192):
    tu = np.linspace(t0, t1, npts, endpoint=False)
    cols = [np.ones_like(tu), (tu - t0) / (t1 - t0)]
    for f in freqs:
        cols += [np.cos(2 * np.pi * f * tu), np.sin(2 * np.pi * f * tu)]
    A = np.stack(cols, axis=1)
    out = []
    for y in ys:
        yu = np.interp(tu, t, y)
        c, *_ = np.linalg.lstsq(A, yu, rcond=None)
        out.append(np.array([c[2 + 2 * i] - 1j * c[3 + 2 * i] for i in range(len(freqs))]))
    return out


def _bp(f, p):
    """Band-pass: centre p[0], Q p[1], peak gain p[2]."""
    return p[2] * (1j * f / (p[0] * p[1])) / (1 - (f / p[0]) ** 2 + 1j * f / (p[0] * p[1]))


def ideal(kind: str, cfg: Config):
    """(model function H(f, p), ideal parameter vector, parameter names). With a [design]
    target the ideal is the requested response; otherwise the response of the CABs' settings."""
    t = cfg.target or {}
    cabs = cfg.cabs
    if kind == "integrator":
        fu = t.get("f_hz") or cabs[0].fu_hz
        return (lambda f, p: p[0] / (1j * f)), [fu], ["fu_hz"]
    if kind == "lowpass":
        if t:
            fp, g = t["f_hz"], t["gain"]
        else:
            c0 = cabs[0]
            fp = c0.fu_c_hz or c0.fu_hz
            g = c0.fu_hz / fp
        return (lambda f, p: p[1] / (1 + 1j * f / p[0])), [fp, g], ["fpole_hz", "dc_gain"]
    if kind == "pi":
        if t:
            fz, fp, kp = t["f_hz"], t["pole_ratio"] * t["f_hz"], t["kp"]
        else:
            c0, c1 = cabs
            fp = c1.fu_c_hz or c1.fu_hz
            kp = (c1.fu_b_hz or c1.fu_hz) / fp
            fz = c1.fu_hz * c0.fu_hz / (c1.fu_b_hz or c1.fu_hz)
        # H = Kp (s + wz) / s / (1 + s / wp)
        return ((lambda f, p: p[2] * (1 + p[0] / (1j * f)) / (1 + 1j * f / p[1])),
                [fz, fp, kp], ["fzero_hz", "fpole_hz", "kp"])
    if kind == "bandpass":
        if t:
            fc, q, g = t["f_hz"], t["q"], t["gain"]
        else:
            c0, c1 = cabs
            fc = math.sqrt((c0.fu_b_hz or c0.fu_hz) * c1.fu_hz)
            q = fc / (c0.fu_c_hz or c0.fu_hz)
            g = c0.fu_hz / (c0.fu_c_hz or c0.fu_hz)
        return _bp, [fc, q, g], ["fcentre_hz", "q", "peak_gain"]
    raise ValueError(kind)


def analyse(res, meta) -> dict:
    from scipy.optimize import least_squares
    d = res.data("resp.txt")
    t = d[:, 0]
    cfg = meta["cfg"]
    idx = cfg.array.cabs.index(tuple(meta["out"]))
    vin, vout = d[:, 1], d[:, 2 + idx]
    freqs = np.array(meta["tones"])
    pin, pout = phasors(t, [vin, vout], freqs, meta["twin0"], meta["tstop"])
    h = pout / pin
    model0, p0, names = ideal(meta["kind"], cfg)
    # one extra real pole fx models the op-amp / switch excess phase (ideal: infinite)
    fx0 = 10 * max(freqs)
    model = lambda f, p: model0(f, p[:-1]) / (1 + 1j * f / p[-1])
    p0 = np.array(list(p0) + [fx0], float)
    names = list(names) + ["fx_parasitic_hz"]
    hi = np.full(len(p0), 20.0)
    hi[-1] = 1e3

    def resid(p):
        e = np.log(model(freqs, p * p0) / h)
        return np.concatenate([e.real, np.angle(np.exp(1j * e.imag))])
    x0 = np.ones_like(p0)
    x0[-1] = 0.5
    fit = least_squares(resid, x0, bounds=(np.full(len(p0), 0.02), hi))
    p = fit.x * p0
    out = dict(case=meta["case"], corner=meta["corner"], temp=meta["temp"], kind=meta["kind"],
               freqs=freqs.tolist(), h_mag=np.abs(h).tolist(), h_ph_deg=np.degrees(np.angle(h)).tolist(),
               ideal_mag=np.abs(model0(freqs, p0[:-1])).tolist(),
               ideal_ph_deg=np.degrees(np.angle(model0(freqs, p0[:-1]))).tolist(),
               fit_rms=float(np.sqrt(np.mean(fit.fun ** 2))), idd_ua=res.meas.get("idd_ua"))
    for n, v, v0 in zip(names, p, p0):
        out[n] = float(v)
        out[n + "_ideal"] = float(v0)
        out[n + "_err_pct"] = float(100 * (v / v0 - 1))
    out["key"] = names[0]
    out["key_err_pct"] = out[names[0] + "_err_pct"]
    if meta["kind"] == "integrator":
        # phase of the measured H at the fitted unity frequency, against the ideal -90 deg
        ph = np.degrees(np.unwrap(np.angle(h)))
        out["phase_at_fu_deg"] = float(np.interp(math.log(out["fu_hz"]), np.log(freqs), ph))
    if meta["kind"] == "pi":
        # integral gain Ki = Kp x zero (rad/s), measured against the ideal
        out["ki_per_s"] = 2 * math.pi * out["kp"] * out["fzero_hz"]
        out["ki_per_s_ideal"] = 2 * math.pi * out["kp_ideal"] * out["fzero_hz_ideal"]
        out["ki_per_s_err_pct"] = float(100 * (out["ki_per_s"] / out["ki_per_s_ideal"] - 1))
    out["cabs"] = [dict(at=cc.at, targets_hz=cc.targets(), cap_code=cc.cap_code, km=cc.km,
                        vctrl=round(cc.vctrl, 4), ratio_err=round(cc.ratio_err, 4)) for cc in cfg.cabs]
    return out


def run_cases(cases, grid=TYPICAL, workers: int = 3) -> list[dict]:
    from ibtessa.sim import run
    jm = [build(c, co, t) for c in cases for co, t in grid]
    res = run([j for j, _ in jm], workers=workers)
    return [analyse(r, m) for r, (_, m) in zip(res, jm)]


def reanalyse(case: str, corner: str = "tt", temp: float = 27.0) -> dict:
    """Analyse an existing run again (build/sim/cfg_<case>_<corner>_<temp>/) without simulating."""
    from ibtessa.sim import Result
    job, meta = build(case, corner, temp)
    wd = BUILD / "sim" / job.name
    log = (wd / "ngspice.log").read_text()
    meas = {}
    for line in log.splitlines():
        p = line.split()
        if len(p) == 3 and p[0] == "MEAS":
            meas[p[1]] = float(p[2])
        elif len(p) >= 3 and p[1] == "=" and p[0] == "idd_ua":
            meas["idd_ua"] = float(p[2])
    return analyse(Result(job, wd, meas, log), meta)


def bode_png(results: list[dict], case: str, path, cfg: Config | None = None) -> Path:
    """Bode plot of one case: measured tones at every corner (markers) against the ideal (line);
    `cfg`: the configuration (default: loaded from tests/cases/<case>.toml)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rs = [r for r in results if r["case"] == case]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.5, 5), sharex=True)
    r0 = rs[0]
    model0, p0, _ = ideal(r0["kind"], cfg or load(CASES / f"{case}.toml")[0])
    f = np.logspace(np.log10(min(r0["freqs"]) / 1.5), np.log10(max(r0["freqs"]) * 1.5), 200)
    h = model0(f, p0)
    a1.semilogx(f, 20 * np.log10(np.abs(h)), "k-", label="ideal Gm/C")
    a2.semilogx(f, np.degrees(np.angle(h)), "k-")
    for r, m in zip(rs, "os^v"):
        lab = f"{r['corner']} {r['temp']:g}C"
        a1.semilogx(r["freqs"], 20 * np.log10(r["h_mag"]), m, mfc="none", label=lab)
        a2.semilogx(r["freqs"], r["h_ph_deg"], m, mfc="none")
    a1.set_ylabel("|H| (dB)")
    a2.set_ylabel("phase (deg)")
    a2.set_xlabel("f (Hz)")
    a1.set_title(f"{case}: transistor-level array, scan-chain configured")
    a1.grid(True, which="both", alpha=.3)
    a2.grid(True, which="both", alpha=.3)
    a1.legend(fontsize=8)
    from matplotlib.ticker import NullFormatter
    a2.xaxis.set_minor_formatter(NullFormatter())
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)
    return Path(path)


def results_markdown(results: list[dict], png_dir=None) -> str:
    """Tables (and Bode PNGs when png_dir is given) for reports/config_benches.md."""
    L = []
    for case in ("integrator", "lowpass", "pi", "bandpass"):
        rs = [r for r in results if r["case"] == case]
        if not rs:
            continue
        key = rs[0]["key"]
        L += [f"### {case}", ""]
        if png_dir:
            p = bode_png(results, case, Path(png_dir) / f"config_benches_{case}.png")
            L += [f"![{case} Bode plot]({p.name})", ""]
        extra = [k for k in rs[0] if k.endswith("_ideal") and not k.startswith((key, "fx_"))]
        hdr = ["corner", "CABs (fu per Gm Hz / code / KM per Gm / vctrl V)", f"{key} measured", "ideal", "error", "<= 10 %"]
        hdr += [e[:-6] + " (ideal)" for e in extra] + ["fx excess-phase pole", "fit rms", "I(vdd) uA"]
        L += ["| " + " | ".join(hdr) + " |", "|" + "---|" * len(hdr)]
        for r in rs:
            cabs = "; ".join(f"{tuple(c['at'])}: " + ",".join(f"{g} {f:.4g}" for g, f in c["targets_hz"].items())
                             + f"/{c['cap_code']}/" + ",".join(f"{g}{k}" for g, k in c["km"].items())
                             + f"/{c['vctrl']:.3f}" for c in r["cabs"])
            ok = "PASS" if abs(r["key_err_pct"]) <= 100 * TOL else "FAIL"
            row = [f"{r['corner']} {r['temp']:g} C", cabs, f"{r[key]:.4g}", f"{r[key + '_ideal']:.4g}",
                   f"{r['key_err_pct']:+.2f} %", ok]
            row += [f"{r[e[:-6]]:.3g} ({r[e]:.3g})" for e in extra]
            row += [f"{r['fx_parasitic_hz'] / 1e6:.2f} MHz", f"{r['fit_rms']:.3f}",
                    f"{r['idd_ua']:.0f}" if r.get("idd_ua") else "-"]
            L.append("| " + " | ".join(row) + " |")
        L.append("")
    return "\n".join(L)


def main(argv=None) -> int:
    """python -m ibtessa.compiler.config_benches [--short]: run the cases, write
    build/config_benches/results_full.json, reports/config_benches.md and its PNGs."""
    import argparse
    import json
    ap = argparse.ArgumentParser(prog="ibtessa.compiler.config_benches")
    ap.add_argument("--short", action="store_true", help="integrator and low-pass at tt only")
    ap.add_argument("--reuse", action="store_true", help="only rewrite the report from the JSON")
    args = ap.parse_args(argv)
    js = BUILD / "config_benches" / "results_full.json"
    if not args.reuse:
        if args.short:
            res = run_cases(["integrator", "lowpass"], grid=TYPICAL)
        else:
            res = run_cases(["integrator", "lowpass", "pi", "bandpass"], grid=SHORT_GRID)
        js.parent.mkdir(parents=True, exist_ok=True)
        js.write_text(json.dumps(res, indent=1, default=str))
    res = json.loads(js.read_text())
    head = (ROOT / "reports/config_benches_head.md").read_text()
    tail_p = ROOT / "reports/config_benches_tail.md"
    tail = tail_p.read_text() if tail_p.exists() else ""
    body = results_markdown(res, ROOT / "reports")
    (ROOT / "reports/config_benches.md").write_text(head + "\n## 5. Configuration benches: results\n\n" + body + "\n" + tail)
    bad = [r for r in res if abs(r["key_err_pct"]) > 100 * TOL]
    print(f"{len(res) - len(bad)}/{len(res)} within {100 * TOL:g} %")
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
