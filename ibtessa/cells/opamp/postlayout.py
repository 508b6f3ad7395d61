"""Post-layout re-measurement of the op-amp: its own benches (ibtessa.cells.opamp.benches, written
for any netlist of the cell) on the schematic netlist and on the extracted RC netlist, judged
against the op-amp rows of spec/cab.toml (opamp_gain, opamp_pm, opamp_cmrr, cmfb_pm, opamp_vocm).

    compare({"sch": path, "pex_rc": path}, corners) -> {(tag, corner, temp): {quantity: value}}
    table(m, corners) -> (ok, rows)        rows for the sign-off table; ok = post-layout passes
"""
from __future__ import annotations

from ibtessa.cells.opamp import benches as B
from ibtessa.conditions import Conditions

ROWS = ("opamp_gain", "opamp_pm", "opamp_cmrr", "cmfb_pm", "opamp_vocm")
SHOWN = (("dc_gain_dB", "DC gain (dB)"), ("pm_deg", "PM, 2 pF/out (deg)"), ("fu_MHz", "loop fu (MHz)"),
         ("cmrr_dB", "CMRR, 10 MC worst (dB)"), ("cmfb_pm_deg", "CMFB PM (deg)"),
         ("vocm_err_mV", "output CM - vcm (mV)"), ("idd_uA", "supply current (uA)"))


def limits() -> dict:
    from ibtessa.spec import load_table
    return {c.quantity: c for r in load_table() if r.id in ROWS for c in r.checks}


def compare(netlists: dict, corners, benches=("opamp_loopgain", "opamp_cmfb_loopgain", "opamp_cmrr"),
            workers: int | None = None, prefix: str = "") -> dict:
    """Run the op-amp benches on each netlist at each (corner, temp); measured quantities per
    (tag, corner, temp). benches: a subset (the loop-gain bench alone for a short check)."""
    from ibtessa.sim import run
    cond = Conditions(points=tuple(corners), short=True)
    fns = {"opamp_loopgain": B.loopgain_jobs, "opamp_cmfb_loopgain": B.cmfb_jobs,
           "opamp_cmrr": B.cmrr_jobs}
    jobs, keys = [], []
    for tag, path in netlists.items():
        for b in benches:
            js = fns[b](cond, path, tag=f"_post{prefix}_{tag}")
            jobs += js
            keys += [(tag, b)] * len(js)
    res = run(jobs, workers=workers)
    out = {}
    nan = float("nan")
    for (tag, b), r in zip(keys, res):
        m = out.setdefault((tag, r.job.corner.replace("_mm", ""), r.job.temp), {})
        g = lambda k: r.meas.get(k, nan)   # a figure the bench could not find (e.g. no 0 dB
        if b == "opamp_loopgain":          # crossing) is NaN, which fails its limit
            m.update(dc_gain_dB=g("dc_gain_db"), pm_deg=g("pm_deg"), fu_MHz=g("fu_hz") / 1e6,
                     vocm_err_mV=1e3 * (g("vocm_v") - B.VCM_V), idd_uA=g("idd_ua"))
        elif b == "opamp_cmfb_loopgain":
            m.update(cmfb_pm_deg=g("cmfb_pm_deg"))
        else:
            v = [g(f"cmrr_run{k}_db") for k in range(r.job.nmc)]
            m.update(cmrr_dB=nan if any(x != x for x in v) else min(v))
    return out


def table(m: dict, corners, tags=("sch", "pex_rc")) -> tuple[bool, list[tuple[str, str, str]]]:
    """(ok, rows): one row per quantity and condition, schematic / post-layout, the limit with
    its spec row; ok when every post-layout value with a limit is within it."""
    lim = limits()
    ok, rows = True, []
    for corner, temp in corners:
        for q, text in SHOWN:
            a, b = (m.get((t, corner, temp), {}).get(q) for t in tags)
            if b is None:
                continue
            c = lim.get(q)
            note = ""
            if c is not None:
                good = b == b and c.margin(b) >= 0
                ok &= good
                note = f"limit {c.limit_text()} -> {'PASS' if good else 'FAIL'}"
            sa = f"{a:.2f}" if a is not None else "-"
            rows.append((f"{text} {corner} {temp:g}C", f"sch {sa} / post-layout {b:.2f}", note))
    return ok, rows
