"""Bench of `bias_branch`, for any netlist of the cell: bias_branch_dc (its output current into a
diode-connected nfet, an ibn pin's load, on vbp1/vbp2 of the schematic constant_gm_bias; over
corners, temperatures and supplies; benches/bias_branch_dc.sp.j2). The branch has no spec row of
its own (its current and headroom are rows of the CAB: cab_current, bias_tree_headroom), so the
block is not in ibtessa.bench.BLOCKS; the bench is used by the sign-off's post-layout check."""
from __future__ import annotations

from pathlib import Path

from ibtessa.cells.bias_branch.devices import CELL
from ibtessa.conditions import VDDS_V

W_LOAD_UM, L_LOAD_UM = 4.0, 1.0    # as the constant_gm_bias bias_dc bench's diode load


def netlists(netlist=None, bias_netlist=None) -> dict:
    from ibtessa.netlist import add_junctions, netlist as xschem_netlist
    return {CELL: Path(netlist).resolve() if netlist else add_junctions(xschem_netlist(CELL)),
            "constant_gm_bias": Path(bias_netlist).resolve() if bias_netlist
            else add_junctions(xschem_netlist("constant_gm_bias"))}


def dc_jobs(cond, netlist=None, vdds=VDDS_V, tag: str = "branch_dc", pairs=None, bias_netlist=None):
    """One deck per (corner, temp) of cond.grid() (or `pairs`), each sweeping `vdds`."""
    from ibtessa.sim import Job
    nl = netlists(netlist, bias_netlist)
    return [Job(bench="bias_branch_dc.sp.j2", name=f"{tag}_{c}_{int(t)}".replace("-", "m"), corner=c,
                temp=t, params=dict(vdds=list(vdds), wl=W_LOAD_UM, ll=L_LOAD_UM), netlist=nl)
            for c, t in (cond.grid() if pairs is None else pairs)]


def dc_currents(results) -> dict:
    """{(corner, temp, vdd): ib_A}."""
    return {(r.job.corner, r.job.temp, v): r[f"ib_{k}"]
            for r in results for k, v in enumerate(r.job.params["vdds"])}
