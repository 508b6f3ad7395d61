"""Benches of `transmission_gate` and its sized variants: switch_ron (benches/switch_ron.sp.j2)
for any netlist of a gate, schematic or extracted. Row switch_ron (ron_kohm) holds the full-size
gate (switch matrix) and the CAB routing switch (devices.ROUTING_SWITCH) alike; the capacitor
arrays' bit switches are sized for Ron x C instead (reports/switch.md)."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ibtessa.bench import Bench, Block
from ibtessa.conditions import VDDS_V
from ibtessa.spec import Measurement
from ibtessa.cells.transmission_gate.devices import CELL, ROUTING_SWITCH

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
    out = []
    for r in results:
        cell = r.job.params.get("cell", CELL)
        who = "" if cell == CELL else f"{cell} (routing) "
        out.append(Measurement("ron_kohm", f"{who}{r.job.corner} {r.job.temp:g}C {r.job.vdd:g}V "
                               f"Vin {VIN_MIN_V}..{VIN_MAX_V}", r["ron_max_kohm"]))
    return out


def switch_jobs(cond, netlist=None):
    """The switch_ron row's decks: the full-size gate and the CAB routing switch (schematics),
    or, given a netlist, the full-size gate with that netlist."""
    if netlist is not None:
        return ron_jobs(cond, netlist)
    return ron_jobs(cond) + ron_jobs(cond, tag="switchr", cell=ROUTING_SWITCH)


def measure(cond, res: dict) -> list[Measurement]:
    return ron_measurements(res["switch_ron"])


BLOCK = Block("transmission_gate", (Bench("switch_ron", "switch_ron.sp.j2", switch_jobs),), measure)


def details(cond, cell: str = CELL) -> list[dict]:
    """All bench numbers per condition (Ron worst and where, leakage, charge injection) of the
    gate `cell` (schematic)."""
    from ibtessa.sim import run
    js = ron_jobs(cond, tag=f"switchd_{cell}", cell=cell)
    res = run(js, workers=3)
    out = []
    for j, r in zip(js, res):
        d = r.data("ron.txt")  # columns: Vin, Ron (kOhm)
        out.append(dict(corner=j.corner, temp=j.temp, vdd=j.vdd, **r.meas,
                        vin_at_ron_max=float(d[np.argmax(d[:, 1]), 0])))
    return out
