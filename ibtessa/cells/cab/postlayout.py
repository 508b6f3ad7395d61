"""Post-layout re-measurement of the CAB: its benches written for any CAB netlist (the in-place
integrator cab_integrator_ac and the tiled supply current cab_tiled_dc, ibtessa.cells.cab.benches)
on the compiled schematic cell and on the cell extracted from the CAB layout (Magic, C only:
the flat RC netlist of the whole CAB is too large to simulate in the sign-off flow), judged
against the CAB rows of spec/cab.toml (integrator_fu, cab_current) and, for the excess phase,
against the unmet list's 10 deg (issue 13).

    compare({"sch": None, "pex_c": path}, corners) -> {(tag, corner, temp): {quantity: value}}
    table(m, corners) -> (ok, rows)        rows for the sign-off table
"""
from __future__ import annotations

from ibtessa.cells.cab import benches as B
from ibtessa.conditions import Conditions

ROWS = ("integrator_fu", "cab_current")
SHOWN = (("fu_min_MHz", "fu, KM 1, min trim, C max (MHz)"), ("fu_max_MHz", "fu, top KM, max trim, C min (MHz)"),
         ("ph_lo_deg", "phase at fu, lo (deg)"), ("ph_hi_deg", "phase at fu, hi (deg)"),
         ("fu5_MHz", f"fu, top KM, max trim, C code {B.FU5_CAP_CODE} (MHz)"),
         ("excess_phase_deg", "excess phase there (deg)"),
         ("icab_uA", "CAB current, worst configuration (uA)"))


def limits() -> dict:
    from ibtessa.spec import load_table
    return {c.quantity: c for r in load_table() if r.id in ROWS for c in r.checks}


def compare(netlists: dict, corners, workers: int | None = None) -> dict:
    """Both benches on each netlist ({tag: None (schematic) or extracted CAB path}) at each
    (corner, temp); measured quantities per (tag, corner, temp)."""
    from ibtessa.sim import run
    cond = Conditions(points=tuple(corners), short=True)
    jobs, keys = [], []
    for tag, path in netlists.items():
        nl = {"cab": path} if path else None
        js = B.inplace_jobs(cond, nl, tag=f"cabpost_{tag}")
        jobs += js
        keys += [(tag, "int")] * len(js)
        js = B.tiled_dc_jobs(cond, nl, tag=f"cabpostdc_{tag}")
        jobs += js
        keys += [(tag, "dc")] * len(js)
    res = run(jobs, workers=workers)
    out, nan = {}, float("nan")
    for (tag, kind), r in zip(keys, res):
        m = out.setdefault((tag, r.job.corner, r.job.temp), {})
        g = lambda k: r.meas.get(k, nan)   # noqa: E731
        if kind == "int":
            case = r.job.params["case"]
            if case == "lo":
                m.update(fu_min_MHz=g("fu_hz") / 1e6, ph_lo_deg=g("ph_fu_deg"))
            elif case == "hi":
                m.update(fu_max_MHz=g("fu_hz") / 1e6, ph_hi_deg=g("ph_fu_deg"))
            else:
                m.update(fu5_MHz=g("fu_hz") / 1e6, excess_phase_deg=abs(g("ph_fu_deg")) - 90.0)
        else:       # the worst of 1.8 V and 1.98 V
            m["icab_uA"] = max(m.get("icab_uA", -1.0), g("icab_worst_ua"))
    return out


def table(m: dict, corners, tags=("sch", "pex_c")) -> tuple[bool, list[tuple[str, str, str]]]:
    """(ok, rows): one row per quantity and condition, schematic / post-layout, the limit with
    its spec row (excess phase: the unmet list's +-10 deg); ok when every post-layout value
    with a limit is within it."""
    lim = limits()
    ok, rows = True, []
    for corner, temp in corners:
        for q, text in SHOWN:
            a, b = (m.get((t, corner, temp), {}).get(q) for t in tags)
            if b is None:
                continue
            note = ""
            c = lim.get(q)
            if c is not None:
                good = b == b and c.margin(b) >= 0
                ok &= good
                note = f"limit {c.limit_text()} -> {'PASS' if good else 'FAIL'}"
            elif q == "excess_phase_deg":
                note = f"unmet list: within +-10 -> {'PASS' if abs(b) <= 10 else 'FAIL (listed)'}"
            sa = f"{a:.3f}" if a is not None else "-"
            rows.append((f"{text} {corner} {temp:g}C", f"sch {sa} / post-layout {b:.3f}", note))
    return ok, rows
