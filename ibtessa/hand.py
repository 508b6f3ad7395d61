"""Hand analysis as code (milestone 1).

Square-law equations with device parameters extracted from the kit by ngspice (ibtessa.devices).
Convention: K = 1/2 * K' * W/L (the thesis' K, I = K (Vgs - Vt)^2); K' = mu*Cox.
Frequencies are in Hz (f), never omega, unless the name says rad_per_s.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from ibtessa.devices import CornerParams, extract, lookup
from ibtessa.conditions import PROCESS_CORNERS, RES_CORNERS, TEMPS_C
from ibtessa.spec import load_table

VDD_V = 1.8
VDD_MAX_V = 1.98
VCM_V = 0.9


# ---------------------------------------------------------------- equations
def k_uA_per_V2(kp_uA_per_V2: float, w_over_l: float) -> float:
    """Thesis K = 1/2 K' W/L."""
    return 0.5 * kp_uA_per_V2 * w_over_l


def transconductor_gm_uA_per_V(k_uA_per_V2: float, vb_V: float, km: int) -> float:
    """Bias-offset cross-coupled transconductor with output mirror gain KM: Gm = 2 K Vb KM."""
    return 2.0 * k_uA_per_V2 * vb_V * km


def km_code(bits: list[int]) -> int:
    """KM = 1 + sum b_n 2^n."""
    return 1 + sum(b << n for n, b in enumerate(bits))


def linear_range_V(iss_uA: float, k_uA_per_V2: float, vb_V: float) -> float:
    """Differential input range of the quad before a device cuts off: |vid| <= Iss/(2 K Vb)."""
    return iss_uA / (2.0 * k_uA_per_V2 * vb_V)


def integrator_fu_Hz(gm_uA_per_V: float, c_pF: float) -> float:
    """Gm-C-opamp integrator unity-gain frequency f_u = Gm / (2 pi C) (C per side, fully differential)."""
    return gm_uA_per_V * 1e-6 / (2 * math.pi * c_pF * 1e-12)


def constant_gm_gm_uA_per_V(r_ohm: float, m: float = 4.0) -> float:
    """Beta-multiplier (source-degenerated side m times wider): gm = 2(1 - 1/sqrt m)/R; gm = 1/R for m = 4."""
    return 2.0 * (1 - 1 / math.sqrt(m)) / r_ohm * 1e6


def constant_gm_current_uA(kp_uA_per_V2: float, w_over_l: float, r_ohm: float, m: float = 4.0) -> float:
    """I = 2 / (K' W/L R^2) * (1 - 1/sqrt m)^2."""
    kp = kp_uA_per_V2 * 1e-6
    return 2.0 / (kp * w_over_l * r_ohm**2) * (1 - 1 / math.sqrt(m)) ** 2 * 1e6


def gm_at_id_uA_per_V(kp_uA_per_V2: float, w_over_l: float, id_uA: float) -> float:
    """Square law: gm = sqrt(2 K' W/L Id)."""
    return math.sqrt(2 * kp_uA_per_V2 * w_over_l * id_uA)


def stage_gain(gm_over_id: float, lam_n: float, lam_p: float) -> float:
    """Common-source stage with a current-source load: A = gm/(gds_n + gds_p) = (gm/Id)/(lambda_n + lambda_p)."""
    return gm_over_id / (lam_n + lam_p)


def opamp_gain_from_op(op: dict) -> tuple[float, float, float]:
    """Differential DC gain of the two-stage op-amp from the devices' gm/gds at the operating point
    (S): stage 1 = input pair M1 into the diode load M3d with the cross-coupled M3c (a negative
    differential conductance -gm3c), bleed MS1: A1 = gm1 / (gm3d - gm3c + gds1 + gds3d + gds3c + gdsS1);
    stage 2 = common-source M5 into the CMFB-driven load M7: A2 = gm5 / (gds5 + gds7).
    Returns (A1, A2, A1 A2)."""
    g1 = op["gm_m3d"] - op["gm_m3c"] + op["gds_m1"] + op["gds_m3d"] + op["gds_m3c"] + op["gds_ms1"]
    a1 = op["gm_m1"] / g1
    a2 = op["gm_m5"] / (op["gds_m5"] + op["gds_m7"])
    return a1, a2, a1 * a2


def opamp_cmrr_from_op(op: dict, pair_mismatch: float = 0.01, load_mismatch: float = 0.01) -> float:
    """CMRR (dB) of the first stage from the operating point: the tail output conductance gdsT turns
    a common-mode input into a differential one through the pair's and the loads' gm mismatch
    (each of the same order, uncorrelated): CMRR = 2 gm1 / gdsT / sqrt(dpair^2 + dload^2)."""
    return db(2 * op["gm_m1"] / op["gds_mt"] / math.hypot(pair_mismatch, load_mismatch))


def db(x: float) -> float:
    return 20 * math.log10(x)


def opamp_pm_deg(gbw_Hz: float, p2_Hz: float, z_Hz: float | None = None) -> float:
    """Two-stage Miller: PM = 90 - atan(GBW/p2) (- atan(GBW/z) for a RHP zero; None = nulled)."""
    pm = 90 - math.degrees(math.atan(gbw_Hz / p2_Hz))
    if z_Hz is not None:
        pm -= math.degrees(math.atan(gbw_Hz / z_Hz))
    return pm


def cmrr_dB(gm1_uA_per_V: float, r_tail_ohm: float, mismatch: float) -> float:
    """Fully differential pair: CM-to-DM conversion by gm mismatch; CMRR = 2 gm1 r_tail / (dgm/gm)."""
    return db(2 * gm1_uA_per_V * 1e-6 * r_tail_ohm / mismatch)


def tg_ron_ohm(vin_V: float, vdd_V: float, n: CornerParams, wl_n: float, wl_p: float,
               bulk_switched: bool = False) -> float:
    """CMOS transmission gate in triode at small Vds: G = K'n W/L (Vdd - Vin - Vtn(Vsb)) + K'p W/L (Vin - |Vtp|(Vsb)).
    Bulks at the rails: Vsb = Vin (nfet), Vdd - Vin (pfet); bulk_switched (the bulks tied to the
    signal while on, as in cells/transmission_gate): Vsb = 0, no body effect."""
    vsb_n, vsb_p = (0.0, 0.0) if bulk_switched else (vin_V, vdd_V - vin_V)
    vtn = n.nfet.vt_V + n.nfet.gamma_sqrtV * (math.sqrt(0.8 + vsb_n) - math.sqrt(0.8))
    vtp = n.pfet.vt_V + n.pfet.gamma_sqrtV * (math.sqrt(0.8 + vsb_p) - math.sqrt(0.8))
    g = n.nfet.kp_uA_per_V2 * 1e-6 * wl_n * max(vdd_V - vin_V - vtn, 0.0)
    g += n.pfet.kp_uA_per_V2 * 1e-6 * wl_p * max(vin_V - vtp, 0.0)
    return math.inf if g == 0 else 1.0 / g


def dnl_sigma_lsb(sigma_unit_rel: float, bits: int) -> float:
    """Binary array of identical units: the worst (MSB) transition compares 2^(N-1) units with
    2^(N-1)-1 units; sigma(DNL) = sigma_unit * sqrt(2^N - 1) in LSB."""
    return sigma_unit_rel * math.sqrt(2**bits - 1)


# ---------------------------------------------------------------- design assumptions for the predictions
@dataclass(frozen=True)
class Plan:
    vb_hi_V: float = 0.30  # highest bias offset (linear range shrinks as Vb grows)
    km_max: int = 8
    iss_uA: float = 12.0  # quad tail current
    gm_over_id: float = 12.0  # op-amp devices in moderate inversion
    opamp_i2_uA: float = 40.0  # second-stage current per side
    opamp_i1_uA: float = 20.0  # first-stage tail current
    cl_pF: float = 2.0
    cc_pF: float = 1.2
    c_unit_pF: float = 0.27  # MiM unit capacitor (about 11.6 x 11.6 um)
    cap_bits: int = 4
    tg_wl_n: float = 4.0 / 0.15
    tg_wl_p: float = 4.0 / 0.15
    bias_wl: float = 4.0  # constant-gm reference device W/L (L = 1 um)
    bias_r_ohm: float = 20000.0
    mim_sigma_10x10: float = 0.00053  # relative sigma of a 10x10 um MiM (recipes s2, from the model)


PLAN = Plan()


def _p(params, c, t, l=0.5):
    return lookup(params, c, t, l)


# corners of the op-amp operating-point runs (typical and the extremes of the CI short form)
OP_GRID = (("tt", 27.0), ("ss", 125.0), ("ff", -40.0), ("sf", -40.0), ("fs", -40.0), ("ss", -40.0),
           ("ff", 125.0))


def opamp_op(grid=OP_GRID) -> dict[tuple[str, float], dict]:
    """gm, gds, id (S, A) of the op-amp's devices at the operating point per (corner, temp), by
    ngspice (ibtessa.cells.opamp.benches.op_jobs); cached in build/hand/opamp_op.json keyed by
    the kit and the op-amp netlist."""
    import hashlib
    import json
    from ibtessa import BUILD
    from ibtessa.cells.opamp import benches as ob
    from ibtessa.conditions import Conditions
    from ibtessa.netlist import netlist
    from ibtessa.sim import run
    from ibtessa.tools import kit_key
    nl = netlist("opamp")
    key = hashlib.sha1((kit_key() + nl.read_text() + repr(grid)).encode()).hexdigest()[:12]
    cache = BUILD / "hand" / "opamp_op.json"
    if cache.exists():
        d = json.loads(cache.read_text())
        if d.get("key") == key:
            return {(c, float(t)): v for c, t, v in d["op"]}
    res = run(ob.op_jobs(Conditions(points=grid), netlist=nl))
    out = {(r.job.corner, float(r.job.temp)): dict(r.meas) for r in res}
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps({"key": key, "op": [[c, t, v] for (c, t), v in out.items()]}, indent=1))
    return out


# ---------------------------------------------------------------- CAB current from the drawn devices
def wl_ratio(devs, out: str, ref: str) -> float:
    """Current-mirror ratio (W/L m)_out / (W/L m)_ref of two devices of a cell's devices() list."""
    by = {d.name: d for d in devs}
    for n in (out, ref):
        if n not in by:
            raise KeyError(f"device {n} not in the cell's devices() (the CAB current hand analysis names it)")
    f = lambda d: d.W / d.L * d.m  # noqa: E731
    return f(by[out]) / f(by[ref])


def bias_ref_uA(kp_uA_per_V2: float, r_ohm: float) -> float:
    """Constant-gm (beta-multiplier) current of the drawn cell (cells/constant_gm_bias/devices.py):
    I = 2 (1 - 1/sqrt m)^2 / (K' (W/L)_1 R_B^2), M2 = m x M1; every output (M15..M18) 1:1."""
    from ibtessa.cells.constant_gm_bias import devices as b
    return constant_gm_current_uA(kp_uA_per_V2, b.w_n_um / b.l_n_um, r_ohm, b.m_ratio)


def tree_branch_uA(i_ref_uA: float) -> float:
    """One bias-tree branch (compiler.array: W/L of the PMOS cascode source against the bias
    cell's 1:1 output M15)."""
    from ibtessa.cells.constant_gm_bias import devices as b
    from ibtessa.compiler import array
    return i_ref_uA * (array.w_tree_um / array.l_tree_um) / (b.w_p_um / b.l_p_um)


def tree_wl_ratio() -> float:
    """W/L of a bias-tree branch against the bias cell's 1:1 output M15."""
    from ibtessa.cells.constant_gm_bias import devices as b
    from ibtessa.compiler import array
    return (array.w_tree_um / array.l_tree_um) / (b.w_p_um / b.l_p_um)


def transconductor_current_uA(i_ibn_uA: float, km: int | None = None) -> dict[str, float]:
    """Supply current of one enabled transconductor (cells/transconductor/devices.py) at top KM
    (every mirror bit on) and maximum trim, by the mirror ratios of its devices from the ibn diode
    MB (inputs at vcm, outputs held at vcm by the CMFB: both halves balanced). Branches (uA):
      pb   MNP (MB mirror) into the PMOS bias diode MPB
      tail MTAIL = MPB x W/L ratio                       (Iss)
      fol  SA1 + SA2 (MB mirrors): each sinks its follower's current plus I_R (PM + PT copies),
           so the control stage draws exactly SA1 + SA2 from the supply while I_R < SA
      trim ST (MB mirror): steered into the PT diode at max trim (or into vdd through STB)
      cmfb CT1 + CT2 (MB mirrors)
      i0   PSR (MPB mirror) into the I0 reference diode NSR
      out  both output branches: the diode MD carries the residual r = Iss/2 - I0 per side
           (I0 = NSR mirror MS1), and KM output units of (W/L)_MO/(W/L)_MD each mirror it,
           sourced by the CMFB-driven PMOS loads ML."""
    from ibtessa.cells.transconductor import devices as t
    devs = t.devices()
    bits = t.MIRROR_BITS
    km = km or 2 ** bits
    i_pb = i_ibn_uA * wl_ratio(devs, "MNP", "MB")
    iss = i_pb * wl_ratio(devs, "MTAIL", "MPB")
    i_psr = i_pb * wl_ratio(devs, "PSR", "MPB")
    i0 = i_psr * wl_ratio(devs, "MS1", "NSR")
    r = max(iss / 2 - i0, 0.0)
    unit = wl_ratio(devs, "MO1", "MD1")
    out = 2 * r * unit * km
    return dict(pb=i_pb, tail=iss, fol=i_ibn_uA * (wl_ratio(devs, "SA1", "MB") + wl_ratio(devs, "SA2", "MB")),
                trim=i_ibn_uA * wl_ratio(devs, "ST", "MB"),
                cmfb=i_ibn_uA * (wl_ratio(devs, "CT1", "MB") + wl_ratio(devs, "CT2", "MB")),
                i0=i_psr, out=out, _residual=r, _unit=unit, _km=km)


def opamp_current_uA(i_ibn_uA: float) -> dict[str, float]:
    """Supply current of the op-amp (cells/opamp/devices.py) by its mirror ratios from the ibn
    diode MB0: tail MT, start-up sinks MS1 + MS2, CMFB tails MTA + MTB (through the PMOS diodes
    M15/M16), the CMFB mirror M17 (half of both CMFB tails into the diode M18) and the two
    second-stage NMOS loads M7/M8 (M18 mirrors) that the PMOS M5/M6 feed."""
    from ibtessa.cells.opamp.devices import DEVICES as devs
    i_ta = i_ibn_uA * wl_ratio(devs, "MTA", "MB0")
    i_tb = i_ibn_uA * wl_ratio(devs, "MTB", "MB0")
    i17 = 0.5 * (i_ta + i_tb) * wl_ratio(devs, "M17", "M15")
    return dict(tail=i_ibn_uA * wl_ratio(devs, "MT", "MB0"),
                startup=i_ibn_uA * (wl_ratio(devs, "MS1", "MB0") + wl_ratio(devs, "MS2", "MB0")),
                cmfb=i_ta + i_tb + i17,
                stage2=i17 * (wl_ratio(devs, "M7", "M18") + wl_ratio(devs, "M8", "M18")))


def cab_current_uA(i_ref_uA: float) -> dict:
    """The tiled CAB (the row's bench: three transconductors enabled at top KM and max trim, the
    op-amp, and the four bias-tree branches, one per ibn pin; switches and logic draw no static
    current): {part: uA} and the total."""
    ib = tree_branch_uA(i_ref_uA)
    gm = transconductor_current_uA(ib)
    oa = opamp_current_uA(ib)
    gm_sum = sum(v for k, v in gm.items() if not k.startswith("_"))
    parts = {"tree": 4 * ib, "gm": 3 * gm_sum, "opamp": sum(oa.values())}
    return dict(parts=parts, total=sum(parts.values()), branch=ib, gm=gm, gm_each=gm_sum, opamp=oa)


def bias_kit(corners=PROCESS_CORNERS + RES_CORNERS, temps=TEMPS_C) -> dict[tuple[str, float], dict]:
    """Kit values of the drawn constant-gm bias by ngspice (benches/hand_bias.sp.j2), per
    (corner, temp): r = R_B (res_high_po at its W, L and its ~0.1 V drop), cggn / cggp = gate
    capacitance per gate area (F/um^2) of the core's nfet / pfet in saturation at 10 uA. Cached in
    build/hand/bias_kit.json keyed by the kit and the geometry."""
    import json
    from ibtessa import BUILD
    from ibtessa.cells.constant_gm_bias import devices as b
    from ibtessa.conditions import temp_tag
    from ibtessa.sim import Job, run
    from ibtessa.tools import kit_key
    geo = dict(w=b.w_r_um, l=b.l_r_um, v=0.1, wf=b.w_n_um, lf=b.l_n_um, nff=b.nf_n, ibias=10e-6)
    key = dict(kit=kit_key(), geo=geo, corners=list(corners), temps=list(temps))
    cache = BUILD / "hand" / "bias_kit.json"
    if cache.exists():
        d = json.loads(cache.read_text())
        if d.get("key") == key:
            return {(c, float(t)): v for c, t, v in d["kit"]}
    res = run([Job(bench="hand_bias.sp.j2", name=f"hand_bias_{c}", corner=c, params=dict(temps=list(temps), **geo))
               for c in corners])
    out = {(r.job.corner, float(t)): {q: r[f"{q}_{temp_tag(t)}"] for q in ("r", "cggn", "cggp")}
           for r in res for t in temps}
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps({"key": key, "kit": [[c, t, v] for (c, t), v in out.items()]}, indent=1))
    return out


SETTLE_LN = math.log(1 / 0.05)   # a first-order pole settles to within 5 % in ln(20) = 3.0 time constants


def bias_startup_us(p: CornerParams, kit: dict, i_ref_uA: float) -> dict:
    """Start-up of the drawn constant-gm bias from a supply step (cells/constant_gm_bias/devices.py):
    (1) the start-up kick (MS3/MS4 pull vbp1/vbp2 low) turns every pfet on; the pfet sources then
        charge the nfet gate line vbn1 (gates of M1, M2, M14, MS2) to Vgs1 = Vt + sqrt(2I/(K' W/L))
        at about the loop's current: t1 = C_vbn1 Vgs1 / I;
    (2) the loop then settles with its slowest node, a gate line C loaded by the conductance gm of
        the diode that sets it (vbn1: M1; vbn2: M11; vbp1: M6; vbp2: M12, the weak L=10 diode):
        t2 = ln(20) max(C/gm); gm = sqrt(2 K' W/L I) at I_ref.
    Returns the node time constants (ns), t1, t2 and the start-up time (us)."""
    from ibtessa.cells.constant_gm_bias import devices as b
    devs = b.devices()
    by = {d.name: d for d in devs}
    i = i_ref_uA * 1e-6
    cg = {"nfet": kit["cggn"], "pfet": kit["cggp"]}
    def cnode(n):
        return sum(d.W * d.L * cg[d.kind] for d in devs if d.kind in cg and d.pins["G"] == n)
    taus = {}
    for node, dev in (("vbn1", "M1"), ("vbn2", "M11"), ("vbp1", "M6"), ("vbp2", "M12")):
        d = by[dev]
        fp = p.nfet if d.kind == "nfet" else p.pfet
        gm = math.sqrt(2 * fp.kp_uA_per_V2 * 1e-6 * d.W / d.L * i)
        taus[node] = cnode(node) / gm
    m1 = by["M1"]
    vgs1 = p.nfet.vt_V + math.sqrt(2 * i / (p.nfet.kp_uA_per_V2 * 1e-6 * m1.W / m1.L))
    t1 = cnode("vbn1") * vgs1 / i
    slow = max(taus, key=taus.get)
    t2 = SETTLE_LN * taus[slow]
    return dict(taus_ns={k: v * 1e9 for k, v in taus.items()}, slow=slow, t1_us=t1 * 1e6, t2_us=t2 * 1e6,
                c_vbn1_fF=cnode("vbn1") * 1e15, vgs1_V=vgs1, startup_us=(t1 + t2) * 1e6)


def analyse(params: list[CornerParams] | None = None, plan: Plan = PLAN, op_grid=OP_GRID) -> dict[str, dict]:
    """Return per spec row: prediction text, predicted worst figures and the verdict."""
    params = params or extract()
    grid = [(c, t) for c in PROCESS_CORNERS for t in TEMPS_C]
    out: dict[str, dict] = {}

    # --- transconductor: K spread over corners/temps decides the Vb trim ratio
    kp = {ct: _p(params, *ct).pfet.kp_uA_per_V2 for ct in grid}
    kp_min, kp_max = min(kp.values()), max(kp.values())
    g0_max = 80.0 / plan.km_max  # unit-mirror Gm needed at KM = 8
    k_min = g0_max / (2 * plan.vb_hi_V)  # smallest K (hot, slow) must still give 80 uA/V at Vb_hi
    w_over_l = 2 * k_min / kp_min
    k_max = k_uA_per_V2(kp_max, w_over_l)
    vb_lo = 5.0 / (2 * k_max)  # largest K (cold) must still reach 5 uA/V at KM = 1
    gm_min = transconductor_gm_uA_per_V(k_max, vb_lo, 1)
    gm_max = transconductor_gm_uA_per_V(k_min, plan.vb_hi_V, plan.km_max)
    out["gm_range"] = dict(
        prediction=f"PMOS quad W/L={w_over_l:.2f}, K' {kp_min:.0f}..{kp_max:.0f} uA/V^2 over corners/temps; "
        f"Vb trim {vb_lo*1e3:.0f}..{plan.vb_hi_V*1e3:.0f} mV (ratio {plan.vb_hi_V/vb_lo:.2f} = 2 K'max/K'min) "
        f"gives Gm {gm_min:.1f}..{gm_max:.1f} uA/V at every corner",
        values={"gm_min_uA_per_V": gm_min, "gm_max_uA_per_V": gm_max})

    lr_worst = min(linear_range_V(plan.iss_uA, k_uA_per_V2(kp[ct], w_over_l), plan.vb_hi_V) for ct in grid)
    out["gm_deviation"] = dict(
        prediction=f"square law: Gm exactly 2KVb while all four quad devices conduct, |vid| <= Iss/(2KVb) = "
        f"{lr_worst:.2f} V worst (Iss={plan.iss_uA:g} uA, Vb={plan.vb_hi_V} V) > 0.3 V; residual deviation "
        "from mobility degradation and body effect only (not in the square law)",
        values={"gm_dev_pct": 0.0, "linear_range_V": lr_worst})
    # odd-order model i = G (v + a3 v^3): the deviation row bounds a3 = dev/(0.3 V)^2, and
    # HD3 = a3 A^2 / 4 at peak A = 0.2 V (0.4 Vpp differential)
    a3 = 0.01 / 0.3**2
    thd = db(a3 * 0.2**2 / 4)
    out["thd"] = dict(
        prediction=f"cubic model bounded by the deviation row (1 % at 0.3 V -> a3 = {a3:.3f} /V^2): HD3 = a3 A^2/4 "
        f"= {thd:.1f} dB at 0.2 V peak; square-law even terms cancel in the fully differential quad",
        values={"thd_dB": thd})

    # --- integrator: the drawn capacitor array (cells/cap_array: unit MiM, 2^N - 1 units at the top code)
    from ibtessa.cells.cap_array import devices as ca
    cu = ca.unit_w_um * ca.unit_l_um * _p(params, "tt", 27.0).cmim_fF_per_um2 / 1e3
    c_min = cu
    c_max = cu * (2**ca.NBITS_DEFAULT - 1)
    fu_lo = integrator_fu_Hz(5.0, c_max)
    fu_hi = integrator_fu_Hz(80.0, c_min)
    out["integrator_fu"] = dict(
        prediction=f"f_u = Gm/(2 pi C): drawn array C = {c_min:.3f}..{c_max:.2f} pF ({ca.NBITS_DEFAULT}-bit, unit MiM "
        f"{ca.unit_w_um:g} x {ca.unit_l_um:g} um = {cu*1e3:.0f} fF); f_u {fu_lo/1e6:.3f}..{fu_hi/1e6:.1f} MHz at "
        f"Gm 5..80 uA/V (upper end op-amp limited; 5 MHz needs C <= {80e-6/(2*math.pi*5e6)*1e12:.2f} pF at 80 uA/V)",
        values={"fu_min_MHz": fu_lo / 1e6, "fu_max_MHz": fu_hi / 1e6})

    # --- op-amp: PM from the plan's two-pole model; gain and CMRR from the small-signal equations
    # with the op-amp's own devices' gm/gds at the operating point (benches/opamp_op.sp.j2)
    worst_pm = 1e9
    for ct in grid:
        gm1 = plan.gm_over_id * plan.opamp_i1_uA / 2
        gm6 = plan.gm_over_id * plan.opamp_i2_uA
        gbw = gm1 * 1e-6 / (2 * math.pi * plan.cc_pF * 1e-12)
        p2 = gm6 * 1e-6 / (2 * math.pi * (plan.cl_pF + 0.5) * 1e-12)
        worst_pm = min(worst_pm, opamp_pm_deg(gbw, p2))
    ops = opamp_op(op_grid)
    gains = {ct: opamp_gain_from_op(o) for ct, o in ops.items()}
    cmrrs = {ct: opamp_cmrr_from_op(o) for ct, o in ops.items()}
    gw = min(gains, key=lambda ct: gains[ct][2])
    cw = min(cmrrs, key=cmrrs.get)
    worst_gain, worst_cmrr = db(gains[gw][2]), cmrrs[cw]
    og = ops[gw]
    out["opamp_gain"] = dict(
        prediction=f"A1 = gm1/(gm3d - gm3c + gds1 + gds3d + gds3c + gdsS1) x A2 = gm5/(gds5 + gds7) with gm/gds "
        f"of the op-amp's devices at the operating point (ngspice .op, {len(ops)} corners): worst "
        f"{worst_gain:.1f} dB at {gw[0]} {gw[1]:g} C (A1 = {gains[gw][0]:.1f}: gm1 {og['gm_m1']*1e6:.0f}, "
        f"gm3d {og['gm_m3d']*1e6:.0f}, gm3c {og['gm_m3c']*1e6:.0f} uS; A2 = {gains[gw][1]:.1f})",
        values={"dc_gain_dB": worst_gain})
    out["opamp_pm"] = dict(
        prediction=f"GBW = gm1/(2 pi Cc) = {gbw/1e6:.1f} MHz, p2 = gm6/(2 pi (CL+Cpar)) = {p2/1e6:.1f} MHz, "
        f"zero nulled: PM = {worst_pm:.1f} deg worst", values={"pm_deg": worst_pm})
    out["opamp_cmrr"] = dict(
        prediction=f"2 gm1/gdsT/sqrt(dpair^2 + dload^2) with gm1, gdsT at the operating point and 1 % pair "
        f"and 1 % load mismatch: worst {worst_cmrr:.1f} dB at {cw[0]} {cw[1]:g} C (gm1 {ops[cw]['gm_m1']*1e6:.0f} uS, "
        f"gdsT {ops[cw]['gds_mt']*1e6:.2f} uS)", values={"cmrr_dB": worst_cmrr})
    out["cmfb_pm"] = dict(
        prediction="CM loop: CMFB pair gm ~ half the differential gm1 and the same second-stage pole -> "
        f"PM >= the differential loop's ({worst_pm:.0f} deg) with the same Miller capacitors",
        values={"cmfb_pm_deg": worst_pm})

    # --- switch
    from ibtessa.cells.transmission_gate import devices as tgd
    wl_n, wl_p = tgd.w_n_um / tgd.l_sw_um, tgd.w_p_um / tgd.l_sw_um
    worst_ron, worst_at = 0.0, ""
    for (c, t) in grid:
        p = _p(params, c, t, l=tgd.l_sw_um)
        for vdd in (1.62, 1.8, 1.98):
            for i in range(13):
                vin = 0.6 + 0.05 * i
                r = tg_ron_ohm(vin, vdd, p, wl_n, wl_p, bulk_switched=True)
                if r > worst_ron:
                    worst_ron, worst_at = r, f"{c} {t:g} C {vdd} V vin={vin:.2f} V"
    out["switch_ron"] = dict(
        prediction=f"triode Ron of the TG as drawn (nfet W/L={wl_n:.0f}, pfet W/L={wl_p:.0f}, bulks switched "
        f"to the signal: no body effect; K', Vt extracted at L = {tgd.l_sw_um:g} um) over 0.6..1.2 V and 1.62..1.98 V: "
        f"worst {worst_ron/1e3:.3f} kOhm at {worst_at}",
        values={"ron_kohm": worst_ron / 1e3})

    # --- constant-gm bias
    rows = []
    nom = _p(params, "tt", 27.0, 1.0)
    ref = constant_gm_current_uA(nom.nfet.kp_uA_per_V2, plan.bias_wl, plan.bias_r_ohm)
    for c in PROCESS_CORNERS + RES_CORNERS:
        for t in TEMPS_C:
            p = _p(params, c, t, 1.0)
            r = p.r_high_po_ohm / nom.r_high_po_ohm * plan.bias_r_ohm
            i = constant_gm_current_uA(p.nfet.kp_uA_per_V2, plan.bias_wl, r)
            rows.append(((i / ref - 1) * 100, c, t))
    fet_only = [x for x in rows if x[1] in PROCESS_CORNERS]
    lo, hi = min(rows), max(rows)
    flo, fhi = min(fet_only), max(fet_only)
    out["bias_current"] = dict(
        prediction=f"I = 2(1-1/sqrt m)^2/(K' W/L R^2) ~ 1/(mu R^2): K' falls {fet_only and ''}with temperature "
        f"while res_high_po R rises; fet corners x temps: {flo[0]:+.0f} % ({flo[1]} {flo[2]:g} C) .. "
        f"{fhi[0]:+.0f} % ({fhi[1]} {fhi[2]:g} C); with resistor corners hh/ll: {lo[0]:+.0f} % ({lo[1]} {lo[2]:g} C)"
        f" .. {hi[0]:+.0f} % ({hi[1]} {hi[2]:g} C); supply enters only through lambda (~1-2 %)",
        values={"ibias_dev_pct": [lo[0], hi[0]]})
    su = {}
    for ct in [(c, t) for c in PROCESS_CORNERS + RES_CORNERS for t in TEMPS_C]:
        p1 = _p(params, *ct, 1.0)
        su[ct] = bias_startup_us(p1, bias_kit()[ct], bias_ref_uA(p1.nfet.kp_uA_per_V2, bias_kit()[ct]["r"]))
    sw = max(su, key=lambda ct: su[ct]["startup_us"])
    st = su[("tt", 27.0)]
    w = su[sw]
    out["bias_startup"] = dict(
        prediction=f"supply step, from the drawn devices: the kick turns the pfets on and they charge vbn1 "
        f"(C {st['c_vbn1_fF']:.0f} fF of gates) to Vgs1 {st['vgs1_V']:.2f} V at I_ref: t1 = C Vgs1/I = "
        f"{st['t1_us']*1e3:.0f} ns; then the slowest gate line settles to 5 %: ln(20) C/gm, node time constants "
        + ", ".join(f"{k} {v:.1f}" for k, v in st["taus_ns"].items()) + f" ns ({st['slow']}: the weak diode "
        f"M12, W/L 8/10, on 5 pfet gates): t2 = {st['t2_us']*1e3:.0f} ns; tt 27 C {st['startup_us']*1e3:.0f} ns, "
        f"worst {w['startup_us']*1e3:.0f} ns at {sw[0]} {sw[1]:g} C; a ramp slower than this is tracked "
        "(settled before VDD reaches 90 %): well inside 10 us", values={"startup_us": w["startup_us"]})

    # --- capacitor array
    sig_u = plan.mim_sigma_10x10 * 10.0 / math.sqrt(plan.c_unit_pF / 0.206 * 100.0)
    sd = dnl_sigma_lsb(sig_u, plan.cap_bits)
    out["cap_dnl"] = dict(
        prediction=f"MiM unit sigma {sig_u*100:.3f} % (model sw_mm_cmim/sqrt(area)); worst transition "
        f"sigma(DNL) = sigma_u sqrt(2^N-1) = {sd:.4f} LSB; 4 sigma = {4*sd:.3f} LSB << 0.25 LSB; "
        "switch junction parasitics to the substrate do not load a-b", values={"dnl_lsb": 4 * sd})

    # --- CAB current: branch by branch from the drawn devices, the bias from the constant-gm equation
    kit = bias_kit()
    rb = {ct: k["r"] for ct, k in kit.items()}
    cab = {}
    for ct in grid:
        p = _p(params, *ct, 1.0)
        i_ref = bias_ref_uA(p.nfet.kp_uA_per_V2, rb[ct])
        c18 = cab_current_uA(i_ref)
        # +10 % supply: the currents are set by nfet mirrors into held nodes; only the PMOS sources'
        # output conductance sees the extra 0.18 V: I(1.98) = I(1.8) (1 + lambda_p 0.18)
        cab[ct] = (i_ref, c18, c18["total"] * (1 + p.pfet.lambda_per_V * (VDD_MAX_V - VDD_V)))
    tw = ("tt", 27.0)
    cw = max(cab, key=lambda ct: cab[ct][2])
    i_ref, c, hi = cab[tw]
    g = c["gm"]
    out["cab_current"] = dict(
        prediction=f"from the cells' devices.py: constant-gm I = 2(1-1/sqrt m)^2/(K' W/L R_B^2) = {i_ref:.2f} uA "
        f"(tt 27 C, R_B {rb[tw]/1e3:.2f} kOhm); bias-tree branch {c['branch']:.2f} uA (W/L {tree_wl_ratio():g} of the 1:1 output); "
        f"each transconductor at KM={g['_km']}, max trim {c['gm_each']:.1f} uA (tail {g['tail']:.1f}, "
        f"outputs {g['out']:.1f} = 2 x {g['_km']} x {g['_unit']:g} x residual {g['_residual']:.2f}, followers "
        f"{g['fol']:.1f}, pb/I0/trim/CMFB {g['pb'] + g['i0'] + g['trim'] + g['cmfb']:.1f}); op-amp "
        f"{c['parts']['opamp']:.1f} uA (tail {c['opamp']['tail']:.1f}, second stage {c['opamp']['stage2']:.1f}, "
        f"CMFB {c['opamp']['cmfb']:.1f}, start-up {c['opamp']['startup']:.1f}); 4 tree branches "
        f"{c['parts']['tree']:.1f}: {c['total']:.1f} uA at 1.8 V, {hi:.1f} at 1.98 V (1 + lambda_p 0.18); "
        f"worst {cab[cw][2]:.1f} uA at {cw[0]} {cw[1]:g} C, 1.98 V (I_ref {cab[cw][0]:.2f} uA)",
        values={"icab_uA": cab[cw][2]})
    cdens = _p(params, "tt", 27.0).cmim_fF_per_um2
    side = math.sqrt(plan.c_unit_pF * 1e3 / cdens)
    pitch = side + 1.3  # capm.2a/2b spacing
    n_units = 2 * (2**plan.cap_bits - 1 + 10)  # two arrays, ~10 dummies each
    area = n_units * pitch**2 + 6000.0 + 16 * 25.0  # + analog devices and guard rings + flops
    out["cab_area"] = dict(
        prediction=f"{n_units} MiM units of {side:.1f} um (pitch {pitch:.1f} um) = {n_units*pitch**2:.0f} um^2, "
        f"+ ~6000 um^2 transistors and guard rings + 16 flops: {area:.0f} um^2 -> a {math.sqrt(area):.0f} um "
        "square", values={"cab_width_um": math.sqrt(area), "cab_height_um": math.sqrt(area)})
    out["_headroom"] = headroom(params)
    return out


def headroom(params: list[CornerParams]) -> str:
    """Input common-mode window of the transconductor quad at 1.8 V (tail Vdsat 0.15 V, Vov 0.1 V,
    0.15 V peak signal per input)."""
    lines = []
    for c, t in [("ff", -40.0), ("tt", 27.0), ("ss", 125.0), ("fs", -40.0), ("sf", -40.0)]:
        p = _p(params, c, t)
        pmax = VDD_V - 0.15 - p.pfet.vt_V - 0.1 - 0.15
        nmin = 0.15 + p.nfet.vt_V + p.nfet.gamma_sqrtV * (math.sqrt(0.8 + 0.25) - math.sqrt(0.8)) + 0.1 + 0.15
        sf_shift = p.nfet.vt_V + 0.15  # nfet source follower level shift
        lines.append(f"{c} {t:g} C: PMOS quad needs Vcm <= {pmax:.2f} V; NMOS quad needs Vcm >= {nmin:.2f} V; "
                     f"an nfet source follower shifts 0.9 V down to {VCM_V - sf_shift:.2f} V")
    return "\n".join(lines)


# ---------------------------------------------------------------- report
def verdict(row, prediction: dict) -> str:
    """'revised' where the table carries a revision; otherwise 'confirmed' when every predicted figure
    meets the limit and 'at risk' (limit kept, design must show it) when one does not."""
    if row.revision:
        return "revised"
    for c in row.checks:
        vals = prediction["values"].get(c.quantity)
        if vals is None:
            return "no prediction"
        for v in vals if isinstance(vals, list) else [vals]:
            if not (v == v and c.margin(v) >= 0):
                return "at risk (limit kept)"
    return "confirmed"


def report(result: dict[str, dict]) -> str:
    rows = [r for r in load_table() if r.kind == "brief"]
    out = ["| row | brief's figure | limit in force | hand-analysis prediction | verdict |", "|---|---|---|---|---|"]
    for r in rows:
        a = result[r.id]
        lim = "; ".join(f"{c.quantity} {c.limit_text()}" for c in r.checks)
        v = verdict(r, a) + (f": {r.revision}" if r.revision else "")
        out.append(f"| {r.id} | {r.brief} | {lim} | {a['prediction']} | {v} |")
    return "\n".join(out)


# ---------------------------------------------------------------- prediction against measurement
GAIN_DB_TOL = 3.0     # a gain (dB) prediction off by more than this is flagged
RATIO_TOL = 0.25      # any other prediction (currents, Gm, frequencies, ...) off by more than 25 %

# why a flagged prediction is off (shown only while the row is flagged)
EXPLAIN = {
    "gm_deviation": "the square law has no Gm deviation while the quad conducts; the measured one comes from "
                    "mobility degradation, body effect and the source-follower control stage, not modelled",
    "integrator_fu": "fu_max: Gm/(2 pi C) at the smallest code (one unit, 0.31 pF) is above the op-amp's own loop "
                     "unity frequency (21.8 MHz at ss 125 C, opamp_pm row); there the integrator's gain falls "
                     "with the op-amp's poles (phase -182 deg at the measured crossing), so the measured crossing "
                     "is set by the op-amp, not by Gm/C (the row asks only that the range reach 5 MHz, which it "
                     "does); fu_min: the measured Gm at KM=1 and minimum trim is below the 5 uA/V the "
                     "prediction takes (4.43 uA/V at ff -40 C, gm_range row), and the op-amp input and switch "
                     "parasitics add to the array's largest C",
    "opamp_cmrr": "the equation assumes 1 % pair and 1 % load mismatch; the bench takes the worst of 10 Monte "
                  "Carlo seeds of the kit's mismatch models, an effective mismatch about twice that",
    "cmfb_pm": "the prediction is only a lower bound (the differential loop's margin); the CM loop's unity "
               "frequency is about a third of the differential one, far below its second pole",
    "switch_ron": "square-law triode conduction near threshold at the 1.62 V supply: the prediction's worst "
                  "point (mid-rail, -40 C) is where both devices are barely on and the square law overstates "
                  "Ron; the bench's worst corner is ff -40 C",
    "bias_current": "the square-law beta multiplier with the resistor's corner ratio; the drawn wide-swing "
                    "cascode bias differs in its device sizes and resistor from the plan",
    "bias_startup": "the first phase (the pfets charging vbn1) is taken at the reference current I_ref, an "
                    "upper bound: during the step the kick overdrives the pfets (iout peaks near 2.7 x I_ref), "
                    "most of all at cold, where I_ref is lowest; the prediction's worst corner (hh -40 C, "
                    "I_ref 7.1 uA) measures about half of it, and the measured worst is the supply step at ss/ll 125 C",
    "cap_dnl": "the prediction is 4 sigma of the MiM mismatch; the measured value is the worst of 10 fixed-seed "
               "Monte Carlo runs, about 2 sigma",
    "cab_area": "the prediction is the MiM units plus a fixed allowance for the analog devices; the drawn CAB "
                "(338.5 x 248.8 um) is set by its active blocks: three transconductors 68.2 x 135.2 um "
                "(the 600/4 tail folded in four rows), 18 routing switches 31.7 x 16.9 um in deep-n-well "
                "rings, the op-amp and a 43-track routing channel; the MiM arrays sit over their own switches "
                "and are not what sets the size",
    "cab_current": "the branch sum takes every mirror at its W/L ratio; the bias-tree branches (2 um pfet "
                   "fingers) carry about 14 % more than half of the 4 um-finger 1:1 output (narrow-width effect "
                   "of the kit's pfet, not in the square law: 5.81 against 5.08 uA at tt 27 C), and every CAB "
                   "current scales with the branch",
}


def measured_worst(path=None) -> dict[tuple[str, str], tuple[float, float, str]]:
    """{(row, quantity): (min, max, condition of the worst)} of the last spec results
    (reports/spec_results.json, `make spec` / `make spec-full`)."""
    import json
    from pathlib import Path
    from ibtessa import ROOT
    path = Path(path or ROOT / "reports" / "spec_results.json")
    if not path.is_file():
        return {}
    out: dict = {}
    for l in json.loads(path.read_text())["lines"]:
        if l["value"] is None:
            continue
        k = (l["row"], l["quantity"])
        lo, hi, _ = out.get(k, (math.inf, -math.inf, ""))
        out[k] = (min(lo, l["value"]), max(hi, l["value"]), "")
    conds = {}
    for l in json.loads(path.read_text())["lines"]:
        if l["value"] is not None and l["margin"] is not None:
            k = (l["row"], l["quantity"])
            if k not in conds or l["margin"] < conds[k][0]:
                conds[k] = (l["margin"], l["value"], l["condition"])
    return {k: (lo, hi, conds.get(k, (0, 0, ""))[2], conds.get(k, (0, hi, ""))[1]) for k, (lo, hi, _) in out.items()}


def compare(quantity: str, pred: float, meas: float) -> tuple[str, bool]:
    """(ratio text, flagged): dB quantities by difference (> 3 dB), percent deviations as the ratio
    of the currents they stand for, the rest by ratio (> 25 %)."""
    if quantity.endswith("_dB"):
        d = pred - meas
        return f"{d:+.1f} dB", abs(d) > GAIN_DB_TOL
    if quantity == "ibias_dev_pct":
        r = (1 + pred / 100) / (1 + meas / 100)
    elif meas == 0:
        return ("1" if pred == 0 else "inf"), pred != 0
    else:
        r = pred / meas
    return f"{r:.2f}", not (1 - RATIO_TOL <= r <= 1 + RATIO_TOL)


def tracking(result: dict[str, dict], results_path=None) -> list[tuple]:
    """(row, quantity, prediction, measured, condition, ratio, flag) for every check of the brief's rows."""
    meas = measured_worst(results_path)
    out = []
    for r in [r for r in load_table() if r.kind == "brief"]:
        for c in r.checks:
            pv = result[r.id]["values"].get(c.quantity)
            m = meas.get((r.id, c.quantity))
            if pv is None or m is None:
                out.append((r.id, c.quantity, "-" if pv is None else _num(pv), "no measurement" if m is None else "-",
                            "", "-", "not compared"))
                continue
            lo, hi, cond, worst = m
            if isinstance(pv, list):   # a predicted range: its ends against the measured ends
                t1, f1 = compare(c.quantity, pv[0], lo)
                t2, f2 = compare(c.quantity, pv[1], hi)
                ratio, flag, mtext = f"{t1} / {t2}", f1 or f2, f"{_num(lo)}..{_num(hi)}"
            else:
                ratio, flag = compare(c.quantity, pv, worst)
                mtext = _num(worst)
            out.append((r.id, c.quantity, _num(pv), mtext, cond, ratio,
                        f"FLAGGED: {EXPLAIN.get(r.id, 'no explanation recorded')}" if flag else "ok"))
    return out


def _num(v) -> str:
    if isinstance(v, list):
        return "..".join(_num(x) for x in v)
    return "inf" if v == math.inf else f"{v:.4g}"


def tracking_table(rows: list[tuple]) -> str:
    out = ["| row | quantity | prediction (worst) | last measured (worst) | condition | prediction/measured | flag |",
           "|---|---|---|---|---|---|---|"]
    out += ["| " + " | ".join(str(x).replace("|", "\\|") for x in r) + " |" for r in rows]
    return "\n".join(out)


def device_table(params: list[CornerParams]) -> str:
    out = ["| corner | T (C) | L (um) | nfet Vt (V) | nfet K' (uA/V^2) | nfet lambda (1/V) | nfet gamma | "
           "pfet |Vt| (V) | pfet K' | pfet lambda | pfet gamma | R high_po 1x10 um (Ohm) | MiM (fF/um^2) |",
           "|" + "---|" * 13]
    for p in params:
        n, q = p.nfet, p.pfet
        out.append(f"| {p.corner} | {p.temp_C:g} | {p.l_um:g} | {n.vt_V:.3f} | {n.kp_uA_per_V2:.0f} | "
                   f"{n.lambda_per_V:.3f} | {n.gamma_sqrtV:.3f} | {q.vt_V:.3f} | {q.kp_uA_per_V2:.0f} | "
                   f"{q.lambda_per_V:.3f} | {q.gamma_sqrtV:.3f} | {p.r_high_po_ohm:.0f} | {p.cmim_fF_per_um2:.3f} |")
    return "\n".join(out)


def markdown(result: dict[str, dict], params: list[CornerParams]) -> str:
    return f"""# Milestone 1: hand analysis against the brief's table

Generated by `python -m ibtessa hand --write` (ibtessa/hand.py). Square-law equations; every device
parameter below was extracted from the kit's models by ngspice (benches/device_params.sp.j2,
ibtessa/devices.py), not typed in. Frequencies are f in Hz (not omega). K = 1/2 K' W/L.

Verdicts: *confirmed* = the prediction meets the brief's figure; *at risk* = it does not on paper, the
limit is kept and the design must show it (or report FAIL); *revised* = the limit changed once, here,
for the written reason. After this milestone the table (spec/cab.toml) is fixed.

## The table

{report(result)}

## Prediction against measurement

Each prediction against the worst value of the last `make spec` / `make spec-full`
(reports/spec_results.json). A gain off by more than {GAIN_DB_TOL:g} dB, or any other figure
(currents, Gm, frequencies, ...) off by more than {RATIO_TOL:.0%}, is flagged with the reason.

{tracking_table(tracking(result))}

## Input common-mode window of the transconductor (headroom at 1.8 V)

Tail current source Vdsat 0.15 V, quad overdrive 0.1 V, 0.15 V peak per input (0.3 V differential):

{result["_headroom"]}

Neither a PMOS nor an NMOS quad accepts the array's 0.9 V common mode over all corners and
temperatures directly: the control stage's source followers (the thesis' level shifters) must move the
quad's gates, or the array's signal common mode must be chosen inside one window.

## Transmission gate at 1.8 V

With |Vtp| about 1 V and the nfet's Vt raised by body effect, the pfet of a CMOS transmission gate
is off near mid-rail and the nfet's overdrive is only Vdd - Vin - Vtn(Vin): on paper the gate has a
dead zone near 1.0 V at -40 C. The switch row is therefore *at risk* over 0.6..1.2 V; switches should
sit on low-swing nodes (op-amp virtual grounds, 0.9 V) and the design shows it by simulation.
The drawn gate (cells/transmission_gate) switches both bulks to the signal while on, which removes
the body effect; with its sizes and the K', Vt extracted at L = 0.15 um the prediction is finite
(the switch row above), and the square law near threshold still overstates Ron (see the comparison).

## Device parameters extracted from the kit (W = {2.0:g} um)

{device_table(params)}
"""


def main(argv: list[str] | None = None) -> int:
    import sys
    from ibtessa import ROOT
    from ibtessa.tools import check_pdk
    argv = sys.argv[2:] if argv is None else argv
    check_pdk()
    params = extract()
    result = analyse(params)
    print(report(result))
    print("\nPrediction against the last measurement (reports/spec_results.json; flagged beyond "
          f"{GAIN_DB_TOL:g} dB for gains, {RATIO_TOL:.0%} otherwise):")
    print(tracking_table(tracking(result)))
    print("\nInput common-mode window (transconductor headroom at 1.8 V):")
    print(result["_headroom"])
    if "--write" in argv:
        path = ROOT / "reports" / "milestone1_hand_analysis.md"
        path.write_text(markdown(result, params))
        print(f"\nwrote {path}")
    return 0
