"""Post-layout re-measurement of the constant-gm bias and of the bias-tree branch (issue 14),
through the blocks' own benches with the extracted netlist in place of the schematic one:

  constant_gm_bias  bias_dc (iout0 into 0.6 V, iout1 into an ibn-like diode, 1.62/1.8/1.98 V) and
                    bias_startup (1 us and 100 us supply ramps), measured by the block's own
                    measure() into the spec quantities ibias_dev_pct and startup_us, checked
                    against the limits of spec/cab.toml (rows bias_current, bias_startup);
  bias_branch       bias_branch_dc (the branch on the schematic bias core into an ibn-like diode);
                    it has no spec row: the table reports schematic vs post-layout.

rows_for(cell, sch, rc, pairs) -> (ok, [(name, value, note)]) in the sign-off table's format.
"""
from __future__ import annotations

from ibtessa.conditions import SHORT_GRID, Conditions


def _limits() -> dict:
    from ibtessa.spec import load_table
    return {c.quantity: c for r in load_table() if r.block == "constant_gm_bias" for c in r.checks}


def bias_results(netlists: dict, pairs=SHORT_GRID, startup: bool = True, workers=None) -> dict:
    """{tag: {"bias_dc": [Result], "bias_startup": [Result]}} for each netlist {tag: path}, all
    decks in one pool."""
    from ibtessa.cells.constant_gm_bias import benches as B
    from ibtessa.sim import run
    cond = Conditions(points=tuple(pairs))
    jobs = {}
    for tag, path in netlists.items():
        jobs[(tag, "bias_dc")] = B.dc_jobs(cond, path, tag=f"signoff_bias_dc_{tag}", pairs=list(pairs))
        if startup:
            js = B.startup_jobs(cond, path, pairs=list(pairs))
            for j in js:   # the block names its start-up decks without a tag: make them unique
                j.name = f"signoff_{tag}_{j.name}"
            jobs[(tag, "bias_startup")] = js
    flat = [j for js in jobs.values() for j in js]
    res = iter(run(flat, workers=workers))
    out = {}
    for (tag, bench), js in jobs.items():
        out.setdefault(tag, {})[bench] = [next(res) for _ in js]
    return out


def bias_rows(res: dict, pairs=SHORT_GRID) -> tuple[bool, list]:
    """Rows for constant_gm_bias from bias_results({'sch': ..., 'pex_rc': ...})."""
    from ibtessa.cells.constant_gm_bias import benches as B
    from ibtessa.spec import Measurement
    lim = _limits()
    dc = {t: B.dc_currents(r["bias_dc"]) for t, r in res.items()}
    rows, ok = [], True
    for (c, t, v), (i0, i1) in dc["pex_rc"].items():
        s0, s1 = dc["sch"][(c, t, v)]
        rows.append((f"I iout0/iout1 {c} {t:g}C {v:g}V (uA)",
                     f"sch {s0 * 1e6:.2f}/{s1 * 1e6:.2f} / post-layout {i0 * 1e6:.2f}/{i1 * 1e6:.2f}",
                     f"{100 * (i0 / s0 - 1):+.1f} % / {100 * (i1 / s1 - 1):+.1f} %"))
    cond = Conditions(points=tuple(pairs))
    meas = {t: B.measure(cond, r) for t, r in res.items() if "bias_startup" in r}
    if not meas:   # dc only: the deviation from tt/27/1.8 V by hand (measure() needs both benches)
        for tag in dc:
            ref = dc[tag][("tt", 27.0, 1.8)][0]
            meas[tag] = [Measurement("ibias_dev_pct", f"{c} {t:g}C {v:g}V", 100 * (i0 / ref - 1))
                         for (c, t, v), (i0, _) in dc[tag].items()]
    for q in ("ibias_dev_pct", "startup_us"):
        if q not in lim or not any(m.quantity == q for m in meas["pex_rc"]):
            continue
        chk = lim[q]
        post = [m for m in meas["pex_rc"] if m.quantity == q]
        cond_of = lambda m: m.condition.split(" I=")[0]   # noqa: E731 (the condition names the current)
        sch = {cond_of(m): m.value for m in meas.get("sch", []) if m.quantity == q}
        fails = [m for m in post if not chk.margin(m.value) >= 0]
        ok &= not fails
        worst = min(post, key=lambda m: chk.margin(m.value))
        wsch = sch.get(cond_of(worst), float("nan"))
        rows.append((f"{q} worst, limit {chk.limit_text()}",
                     f"sch {wsch:.4g} / post-layout {worst.value:.4g}",
                     f"({worst.condition}) {'PASS' if not fails else f'FAIL {len(fails)} lines'}"))
        if q == "startup_us":
            for m in post:
                rows.append((f"start-up {m.condition} (us)", f"sch {sch.get(cond_of(m), float('nan')):.4g} / "
                             f"post-layout {m.value:.4g}", ""))
    return ok, rows


def branch_rows(netlists: dict, pairs=SHORT_GRID, workers=None) -> tuple[bool, list]:
    """Rows for bias_branch: its output current with each netlist (schematic bias core)."""
    from ibtessa.cells.bias_branch import benches as BB
    from ibtessa.sim import run
    cond = Conditions(points=tuple(pairs))
    jobs = {tag: BB.dc_jobs(cond, p, tag=f"signoff_branch_{tag}", pairs=list(pairs)) for tag, p in netlists.items()}
    res = iter(run([j for js in jobs.values() for j in js], workers=workers))
    cur = {tag: BB.dc_currents([next(res) for _ in js]) for tag, js in jobs.items()}
    rows, ok = [], True
    for k, i in cur["pex_rc"].items():
        s = cur["sch"][k]
        ok &= i > 0
        rows.append((f"I branch {k[0]} {k[1]:g}C {k[2]:g}V (uA)", f"sch {s * 1e6:.3f} / post-layout {i * 1e6:.3f}",
                     f"{100 * (i / s - 1):+.2f} %"))
    return ok, rows


def rows_for(cell: str, sch, rc, pairs=SHORT_GRID, startup: bool = True, workers=None) -> tuple[bool, list]:
    from ibtessa.netlist import add_junctions
    nls = {"sch": add_junctions(sch), "pex_rc": rc}
    if cell == "constant_gm_bias":
        return bias_rows(bias_results(nls, pairs, startup, workers), pairs)
    if cell == "bias_branch":
        return branch_rows(nls, pairs, workers)
    raise ValueError(f"no post-layout benches for {cell}")
