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


def tg_ron_ohm(vin_V: float, vdd_V: float, n: CornerParams, wl_n: float, wl_p: float) -> float:
    """CMOS transmission gate in triode at small Vds: G = K'n W/L (Vdd - Vin - Vtn(Vsb=Vin)) + K'p W/L (Vin - |Vtp|)."""
    vtn = n.nfet.vt_V + n.nfet.gamma_sqrtV * (math.sqrt(0.8 + vin_V) - math.sqrt(0.8))
    # pfet bulk at vdd: |Vtp| rises with Vsb = vdd - vin
    vtp = n.pfet.vt_V + n.pfet.gamma_sqrtV * (math.sqrt(0.8 + vdd_V - vin_V) - math.sqrt(0.8))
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
    i_transconductor_uA: float = 120.0
    i_opamp_uA: float = 100.0
    i_bias_share_uA: float = 20.0


PLAN = Plan()


def _p(params, c, t, l=0.5):
    return lookup(params, c, t, l)


def analyse(params: list[CornerParams] | None = None, plan: Plan = PLAN) -> dict[str, dict]:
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

    # --- integrator
    c_min = plan.c_unit_pF
    c_max = plan.c_unit_pF * (2**plan.cap_bits - 1)
    fu_lo = integrator_fu_Hz(5.0, c_max)
    fu_hi = integrator_fu_Hz(80.0, c_min)
    out["integrator_fu"] = dict(
        prediction=f"f_u = Gm/(2 pi C): C = {c_min:.2f}..{c_max:.2f} pF ({plan.cap_bits}-bit, Cu={plan.c_unit_pF} pF); "
        f"f_u {fu_lo/1e6:.3f}..{fu_hi/1e6:.1f} MHz (upper end op-amp limited; 5 MHz needs C <= "
        f"{80e-6/(2*math.pi*5e6)*1e12:.2f} pF at 80 uA/V)",
        values={"fu_min_MHz": fu_lo / 1e6, "fu_max_MHz": fu_hi / 1e6})

    # --- op-amp (L = 1 um for gain devices)
    worst_gain, worst_pm, worst_cmrr = 1e9, 1e9, 1e9
    for ct in grid:
        p = _p(params, *ct, l=1.0)
        a1 = stage_gain(plan.gm_over_id, p.nfet.lambda_per_V, p.pfet.lambda_per_V)
        a2 = stage_gain(plan.gm_over_id, p.nfet.lambda_per_V, p.pfet.lambda_per_V)
        worst_gain = min(worst_gain, db(a1 * a2))
        gm1 = plan.gm_over_id * plan.opamp_i1_uA / 2
        gm6 = plan.gm_over_id * plan.opamp_i2_uA
        gbw = gm1 * 1e-6 / (2 * math.pi * plan.cc_pF * 1e-12)
        p2 = gm6 * 1e-6 / (2 * math.pi * (plan.cl_pF + 0.5) * 1e-12)
        worst_pm = min(worst_pm, opamp_pm_deg(gbw, p2))
        r_tail = 1 / (p.nfet.lambda_per_V * plan.opamp_i1_uA * 1e-6)
        worst_cmrr = min(worst_cmrr, cmrr_dB(gm1, r_tail, 0.01))
    out["opamp_gain"] = dict(
        prediction=f"two stages, each (gm/Id)/(lambda_n+lambda_p) at gm/Id={plan.gm_over_id:g}, L=1 um: "
        f"worst {worst_gain:.1f} dB", values={"dc_gain_dB": worst_gain})
    out["opamp_pm"] = dict(
        prediction=f"GBW = gm1/(2 pi Cc) = {gbw/1e6:.1f} MHz, p2 = gm6/(2 pi (CL+Cpar)) = {p2/1e6:.1f} MHz, "
        f"zero nulled: PM = {worst_pm:.1f} deg worst", values={"pm_deg": worst_pm})
    out["opamp_cmrr"] = dict(
        prediction=f"2 gm1 r_tail/(dgm/gm) with 1 % pair mismatch: worst {worst_cmrr:.1f} dB",
        values={"cmrr_dB": worst_cmrr})
    out["cmfb_pm"] = dict(
        prediction="CM loop: CMFB pair gm ~ half the differential gm1 and the same second-stage pole -> "
        f"PM >= the differential loop's ({worst_pm:.0f} deg) with the same Miller capacitors",
        values={"cmfb_pm_deg": worst_pm})

    # --- switch
    worst_ron, worst_at = 0.0, ""
    for (c, t) in grid:
        p = _p(params, c, t, l=0.5)
        for vdd in (1.8,):
            for i in range(13):
                vin = 0.6 + 0.05 * i
                r = tg_ron_ohm(vin, vdd, p, plan.tg_wl_n, plan.tg_wl_p)
                if r > worst_ron:
                    worst_ron, worst_at = r, f"{c} {t:g} C {vdd} V vin={vin:.2f} V"
    out["switch_ron"] = dict(
        prediction=f"triode Ron of a TG (nfet W/L={plan.tg_wl_n:.1f}, pfet W/L={plan.tg_wl_p:.1f}) over "
        f"0.6..1.2 V: worst {worst_ron/1e3:.2f} kOhm at {worst_at} (the pfet is off near mid-rail: "
        "|Vtp| ~1 V, so the nfet alone must meet the row)",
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
    out["bias_startup"] = dict(
        prediction="start-up injects ~5 uA into ~1 pF of gate capacitance: dV 1 V / (5 uA/1 pF) = 0.2 us, "
        "plus the loop settling (~1 us): well inside 10 us", values={"startup_us": 1.2})

    # --- capacitor array
    sig_u = plan.mim_sigma_10x10 * 10.0 / math.sqrt(plan.c_unit_pF / 0.206 * 100.0)
    sd = dnl_sigma_lsb(sig_u, plan.cap_bits)
    out["cap_dnl"] = dict(
        prediction=f"MiM unit sigma {sig_u*100:.3f} % (model sw_mm_cmim/sqrt(area)); worst transition "
        f"sigma(DNL) = sigma_u sqrt(2^N-1) = {sd:.4f} LSB; 4 sigma = {4*sd:.3f} LSB << 0.25 LSB; "
        "switch junction parasitics to the substrate do not load a-b", values={"dnl_lsb": 4 * sd})

    icab = plan.i_transconductor_uA + plan.i_opamp_uA + plan.i_bias_share_uA
    out["cab_current"] = dict(
        prediction=f"transconductor {plan.i_transconductor_uA:g} (KM=8) + op-amp {plan.i_opamp_uA:g} + bias "
        f"share {plan.i_bias_share_uA:g} = {icab:g} uA at 1.8 V; +10 % supply adds ~lambda*0.18 V",
        values={"icab_uA": icab})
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
    print("\nInput common-mode window (transconductor headroom at 1.8 V):")
    print(result["_headroom"])
    if "--write" in argv:
        path = ROOT / "reports" / "milestone1_hand_analysis.md"
        path.write_text(markdown(result, params))
        print(f"\nwrote {path}")
    return 0
