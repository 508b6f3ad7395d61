"""Post-layout shift test of `scan_chain_<N>`: the chain's own shift bench
(benches/scan_chain_shift.sp.j2, ibtessa.cells.scan_chain.benches.shift_job) on the compiled chain
(the kit's cell SPICE) and on Magic's C extraction of the layout, judged by the scan_shift row
(scan_errors = 0).

    extracted_netlist(gds, n) -> bench-ready C-extracted netlist
    compare(n, gds, conditions) -> {(tag, corner, temp, vdd): measurements}
    table(m, conditions) -> (ok, rows)      rows for the sign-off table; ok = no post-layout error

The extraction is hierarchical: each flop and the buffer come out as subckts extracted from the
kit's GDS (their transistors with junction areas, and the cell's own wiring capacitance, which
the kit's SPICE does not hold), the chain's wiring capacitance in the top cell.
"""
from __future__ import annotations

import re
from pathlib import Path

from ibtessa.cells.scan_chain.devices import DOUT_BUF_CELL, FLOP_CELL, cell_name

CONDITIONS = (("tt", 27.0, 1.8), ("ff", -40.0, 1.8), ("ss", 125.0, 1.62))   # corner, C, V
MAX_BITS = 32   # longer chains take too long at transistor level (N = 25: 290 s per condition)
EXT_SUFFIX = "_ext"


def scan_errors_max() -> float:
    """The limit of the scan_shift row (spec/cab.toml)."""
    from ibtessa.spec import load_table
    row = next(r for r in load_table() if r.id == "scan_shift")
    return next(c.max for c in row.checks if c.quantity == "scan_errors")


def extracted_netlist(gds, n: int) -> Path:
    """Magic's C extraction (hierarchical) of the layout: top subckt `scan_chain_<n>` with the
    compiled chain's pin order; the extracted standard cells renamed `<cell>_ext`, since the
    bench also includes the kit's subckts of the same names."""
    from ibtessa.cells.scan_chain.schematic import write_spice
    from ibtessa.signoff.pex import pex
    px = pex(gds, cell_name(n), write_spice(n), rc=False)["pex_c"]
    kit = rf"(?<![\w/])({FLOP_CELL}|{DOUT_BUF_CELL})(?![\w/#])"
    out = px.with_name(f"{cell_name(n)}_ext_c_bench.spice")
    out.write_text(re.sub(kit, rf"\1{EXT_SUFFIX}", px.read_text()))
    return out


def compare(n: int, gds, conditions=CONDITIONS, workers: int = 2) -> dict:
    """The shift bench at each (corner, temp, vdd) on the compiled chain ('sch') and on the
    extracted layout ('pex_c')."""
    from ibtessa.cells.scan_chain.benches import run_shift, shift_job, timing
    netlists = {"sch": None, "pex_c": extracted_netlist(gds, n)}
    jobs = []
    for tag, path in netlists.items():
        for corner, temp, vdd in conditions:
            job = shift_job(n, corner, temp, vdd, tag=f"_post_{tag}")
            if path is not None:
                job.netlist = {cell_name(n): Path(path).resolve()}
            jobs.append(job)
    out = {}
    for job, r in zip(jobs, run_shift(jobs, workers=workers)):
        tag = "sch" if job.name.endswith("_post_sch") else "pex_c"
        out[(tag, job.corner, job.temp, job.vdd)] = {
            "scan_errors": r.meas.get("errors", float("nan")),
            "nchecks": r.meas.get("nchecks", float("nan")), **timing(r)}
    return out


def table(m: dict, conditions=CONDITIONS) -> tuple[bool, list[tuple[str, str, str]]]:
    ok, rows, limit = True, [], scan_errors_max()
    for corner, temp, vdd in conditions:
        a, b = m[("sch", corner, temp, vdd)], m[("pex_c", corner, temp, vdd)]
        good = b["scan_errors"] <= limit   # NaN (no result) fails
        ok &= good
        cond = f"{corner} {temp:g}C {vdd:g}V"
        rows.append((f"scan_errors {cond}", f"sch {a['scan_errors']:g} / post-layout {b['scan_errors']:g}",
                     f"{b['nchecks']:g} checks, limit {limit:g} (scan_shift)"))
        rows.append((f"clk->q rise/fall {cond} (ps)",
                     f"sch {a['tcq_rise_max_ps']:.0f}/{a['tcq_fall_max_ps']:.0f} / "
                     f"post-layout {b['tcq_rise_max_ps']:.0f}/{b['tcq_fall_max_ps']:.0f}",
                     "worst over the shift, 5 fF on every q"))
    return ok, rows
