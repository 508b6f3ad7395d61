"""Configurable analog block (CAB) at transistor level: constant-gm bias, transconductor, op-amp and
two feedback capacitor arrays as the Gm-C-opamp integrator.

Rows: integrator_fu (fu_min_MHz: lowest Gm - KM=1, lowest trim - with the largest capacitor code;
fu_max_MHz: highest Gm - top KM, highest trim - with the smallest code), cab_current (icab_uA at the
highest KM and trim, at 1.98 V, the whole CAB including the bias core, as in a 1x1 array), and
cab_area (from the CAB layout; no layout yet -> no measurement -> FAIL).
"""
from __future__ import annotations

from ibtessa.cells import cap_array, transconductor
from ibtessa.spec import Conditions, Measurement

VDD_MAX_V = 1.98
CAP_CELL = "cap_array"


def _netlists() -> dict:
    from ibtessa.netlist import add_junctions, netlist
    return {c: add_junctions(netlist(c)) for c in ("constant_gm_bias", "transconductor", "opamp", CAP_CELL)}


# Capacitor code of the "fu5" setting (top KM and trim): the integrator nearest the top of the
# brief's range (code 10: fu 4.7..5.6 MHz at tt/27, ss/125, ff/-40, measured), where its excess phase is held.
FU5_CAP_CODE = 10
EXCESS_PHASE_FREQ_MHZ = 5.0


def settings(mirror_bits: int = transconductor.MIRROR_BITS, cap_bits: int = 4) -> dict:
    top_km = [1] * mirror_bits
    return {
        "lo": dict(km_bits=[0] * mirror_bits, vctrl=transconductor.VCTRL_MIN_V, cap_bits=[1] * cap_bits),
        "hi": dict(km_bits=top_km, vctrl=transconductor.VCTRL_MAX_V, cap_bits=[1] + [0] * (cap_bits - 1)),
        "fu5": dict(km_bits=top_km, vctrl=transconductor.VCTRL_MAX_V,
                    cap_bits=[(FU5_CAP_CODE >> n) & 1 for n in range(cap_bits)]),
    }


def jobs(cond: Conditions, tag: str = "cab", netlists: dict | None = None):
    from ibtessa.sim import Job
    nl = netlists or _netlists()
    out = []
    for corner, temp in cond.grid():
        for case, s in settings().items():
            out.append(Job(bench="integrator_ac.sp.j2", name=f"{tag}_{case}_{corner}_{temp:g}",
                           corner=corner, temp=temp, params=dict(s, cap_cell=CAP_CELL), netlist=nl))
        out.append(Job(bench="integrator_ac.sp.j2", name=f"{tag}_idd_{corner}_{temp:g}", corner=corner,
                       temp=temp, vdd=VDD_MAX_V, params=dict(settings()["hi"], cap_cell=CAP_CELL), netlist=nl))
    return out


def measure(cond: Conditions) -> list[Measurement]:
    from ibtessa.sim import run
    res = run(jobs(cond), workers=3)
    ms = []
    for i in range(0, len(res), 4):
        lo, hi, fu5, idd = res[i:i + 4]
        c = f"{lo.job.corner} {lo.job.temp:g}C"
        ms.append(Measurement("fu_min_MHz", f"{c} KM=1 vctrl=min C=max ph={lo['ph_fu_deg']:.0f}",
                              lo["fu_hz"] / 1e6))
        ms.append(Measurement("fu_max_MHz", f"{c} KM=max vctrl=max C=min ph={hi['ph_fu_deg']:.0f}",
                              hi["fu_hz"] / 1e6))
        # excess phase of the integrator whose fu is nearest 5 MHz: phase at its fu against -90 deg
        # (positive = lag); the unmet list holds it to +-10 deg (issue 13)
        ms.append(Measurement("excess_phase_deg",
                              f"{c} KM=max vctrl=max C={FU5_CAP_CODE}u fu={fu5['fu_hz'] / 1e6:.2f}MHz",
                              abs(fu5["ph_fu_deg"]) - 90.0))
        ms.append(Measurement("icab_uA", f"{c} {VDD_MAX_V}V KM=max vctrl=max", idd["idd_ua"]))
    return ms
