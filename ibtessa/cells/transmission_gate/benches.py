"""Benches of `transmission_gate`: switch_ron (benches/switch_ron.sp.j2) for any netlist of the
cell, schematic or extracted. Rows: switch_ron (ron_kohm)."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ibtessa.bench import Bench, Block
from ibtessa.conditions import VDDS_V
from ibtessa.spec import Measurement
from ibtessa.cells.transmission_gate.devices import CELL

VIN_MIN_V, VIN_MAX_V = 0.6, 1.2


def schematic_netlist(cell: str = CELL) -> Path:
    from ibtessa.netlist import add_junctions, netlist
    return add_junctions(netlist(cell))


def ron_jobs(cond, netlist=None, tag: str = "switch", vdds=VDDS_V, cell: str = CELL):
    """One job per (corner, temp, vdd) of cond.grid(); netlist: the cell's SPICE (default: the
    schematic's, with junction geometry); cell: transmission_gate or a sized variant."""
    from ibtessa.sim import Job
    nl = Path(netlist).resolve() if netlist else schematic_netlist(cell)
    params = dict(vin_min=VIN_MIN_V, vin_max=VIN_MAX_V)
    if cell != CELL:
        params["cell"] = cell
    out = []
    for corner, temp in cond.grid():
        for vdd in vdds:
            out.append(Job(bench="switch_ron.sp.j2", name=f"{tag}_{corner}_{temp:g}_{vdd:g}",
                           corner=corner, temp=temp, vdd=vdd, params=params,
                           netlist={cell: nl}))
    return out


def ron_measurements(results) -> list[Measurement]:
    return [Measurement("ron_kohm", f"{r.job.corner} {r.job.temp:g}C {r.job.vdd:g}V Vin {VIN_MIN_V}..{VIN_MAX_V}",
                        r["ron_max_kohm"]) for r in results]


def measure(cond, res: dict) -> list[Measurement]:
    return ron_measurements(res["switch_ron"])


BLOCK = Block("transmission_gate", (Bench("switch_ron", "switch_ron.sp.j2", ron_jobs),), measure)


def details(cond) -> list[dict]:
    """All bench numbers per condition (Ron worst and where, leakage, charge injection)."""
    from ibtessa.sim import run
    js = ron_jobs(cond, tag="switchd")
    res = run(js, workers=3)
    out = []
    for j, r in zip(js, res):
        d = r.data("ron.txt")  # columns: Vin, Ron (kOhm)
        out.append(dict(corner=j.corner, temp=j.temp, vdd=j.vdd, **r.meas,
                        vin_at_ron_max=float(d[np.argmax(d[:, 1]), 0])))
    return out
