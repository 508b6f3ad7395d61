"""Device parameters for hand analysis, extracted from the kit's models by ngspice.

For each corner and channel length: threshold voltage and effective square-law K' (from the
maximum slope of sqrt(Id) of a diode-connected device), channel-length modulation lambda (gds/Id
at a mid-rail operating point), body-effect coefficient gamma (BSIM vth at two source-bulk
voltages), the res_high_po resistance of a W=1 L=10 um resistor, and MiM capacitance density.
Results are cached in build/hand/device_params.json, keyed by the kit (PDK path, model file).
"""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass

import numpy as np

from ibtessa import BUILD
from ibtessa.conditions import PROCESS_CORNERS, RES_CORNERS, TEMPS_C, temp_tag
from ibtessa.sim import Job, run

CACHE = BUILD / "hand" / "device_params.json"
W_UM = 2.0
L_UM = (0.15, 0.5, 1.0)
VSB_V = 0.6
TWO_PHI_F_V = 0.8  # 2*phi_F assumed for the body-effect fit
RES_W_UM, RES_L_UM = 1.0, 10.0
MIM_AREA_UM2 = 100.0
CORNERS = PROCESS_CORNERS + RES_CORNERS


@dataclass
class FetParams:
    vt_V: float  # extrapolated threshold, magnitude
    kp_uA_per_V2: float  # K' = mu*Cox (effective), I = K'/2 W/L (Vgs-Vt)^2
    lambda_per_V: float
    gamma_sqrtV: float


@dataclass
class CornerParams:
    corner: str
    temp_C: float
    l_um: float
    nfet: FetParams
    pfet: FetParams
    r_high_po_ohm: float  # W=1 L=10 um
    cmim_fF_per_um2: float


def sqrt_law_fit(vgs: np.ndarray, ids: np.ndarray, w_um: float, l_um: float) -> tuple[float, float]:
    """Vt and K' (uA/V^2) from the point of maximum d(sqrt Id)/dVgs."""
    sq = np.sqrt(np.clip(ids, 0, None))
    slope = np.gradient(sq, vgs)
    i = int(np.argmax(slope))
    vt = vgs[i] - sq[i] / slope[i]
    kp = 2 * slope[i] ** 2 * l_um / w_um
    return float(vt), float(kp * 1e6)


def lambda_fit(vds: np.ndarray, ids: np.ndarray, at_v: float = 0.9) -> float:
    gds = np.gradient(ids, vds)
    i = int(np.argmin(abs(vds - at_v)))
    return float(gds[i] / ids[i])


def gamma_fit(vt0: float, vtb: float, vsb: float = VSB_V) -> float:
    return float((vtb - vt0) / (np.sqrt(TWO_PHI_F_V + vsb) - np.sqrt(TWO_PHI_F_V)))


def extract(corners=CORNERS, temps=TEMPS_C, lengths=L_UM, use_cache=True) -> list[CornerParams]:
    from ibtessa.tools import MODEL_LIB, kit_key
    # keyed by the kit (PDK path and model file): another PDK_ROOT or model re-extracts
    key = {"corners": list(corners), "temps": list(temps), "lengths": list(lengths),
           "kit": kit_key(), "model_lib": str(MODEL_LIB)}
    if use_cache and CACHE.exists():
        data = json.loads(CACHE.read_text())
        if data.get("key") == key:
            return [_from_dict(d) for d in data["params"]]
    jobs = [
        Job(bench="device_params.sp.j2", name=f"devparams_{c}_L{l:g}", corner=c,
            params=dict(temps=list(temps), w=W_UM, l=l, vsb=VSB_V))
        for c in corners for l in lengths
    ]
    out = []
    for res in run(jobs):
        c, l = res.job.corner, res.job.params["l"]
        for t in temps:
            s = temp_tag(t)
            nd, pd = res.data(f"nid_{s}.txt"), res.data(f"pid_{s}.txt")
            nvt, nkp = sqrt_law_fit(nd[:, 0], nd[:, 1], W_UM, l)
            pvt, pkp = sqrt_law_fit(-pd[:, 0], pd[:, 1], W_UM, l)
            nds, pds = res.data(f"nds_{s}.txt"), res.data(f"pds_{s}.txt")
            m = res.meas
            nfet = FetParams(nvt, nkp, lambda_fit(nds[:, 0], nds[:, 1]),
                             gamma_fit(m[f"vtn0_{s}"], m[f"vtnb_{s}"]))
            pfet = FetParams(pvt, pkp, lambda_fit(-pds[:, 0], pds[:, 1]),
                             gamma_fit(abs(m[f"vtp0_{s}"]), abs(m[f"vtpb_{s}"])))
            out.append(CornerParams(c, float(t), float(l), nfet, pfet, m[f"rres_{s}"],
                                    m[f"cmim_{s}"] * 1e15 / MIM_AREA_UM2))
    CACHE.parent.mkdir(parents=True, exist_ok=True)
    CACHE.write_text(json.dumps({"key": key, "params": [asdict(p) for p in out]}, indent=1))
    return out


def _from_dict(d: dict) -> CornerParams:
    d = dict(d)
    d["nfet"], d["pfet"] = FetParams(**d["nfet"]), FetParams(**d["pfet"])
    return CornerParams(**d)


def lookup(params: list[CornerParams], corner: str, temp_C: float, l_um: float = 0.5) -> CornerParams:
    for p in params:
        if p.corner == corner and p.temp_C == temp_C and p.l_um == l_um:
            return p
    raise KeyError(f"no device parameters for corner {corner}, {temp_C} C, L={l_um} um")
