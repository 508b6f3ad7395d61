"""Fully differential bias-offset cross-coupled transconductor (seed thesis ch. 2.3.3 and 3.4).

Topology (reports/transconductor.md has the hand analysis):
  * PMOS input quad M1..M4 (W/L = 5.6/4.3), common source vx, bulk tied to vx (no body effect, as
    in the thesis' P-type version), tail MTAIL ~31 uA (mirror of ibn via MNP/MPB).
    i1 = iD1 + iD4 (node d1), i2 = iD2 + iD3 (node d2);  i1 - i2 = -2 K Vb g vid  (eq. 2.67/3.5,
    g = follower gain ~0.8; the sign is absorbed by routing d1's mirror to outp).
  * Source-follower control stage (rev 3): one NMOS follower per input (FA1/FA2, source s1/s2)
    shifts the 0.9 V input CM down to ~0.25 V; s drives M1/M2 directly. A res_high_po offset
    resistor (two halves in series, s -> m -> gb) carries I_R from PMOS mirrors at gb into s, so
    gb = s + I_R R feeds M3/M4 and Vb = I_R * R exactly (same follower, same signal on both gates).
    Rev 2 split the resistor around s and pulled I_R out of ga = s - Vb/2 with NMOS sinks; at
    -40 C those sinks and the tail ran out of headroom (deviation 1.1..1.5 %). Rev 3 drops them:
    the follower sink SA (~7 uA) carries follower current + I_R, and the quad gates sit lower.
  * Analog trim pin vctrl (0..1.8 V, fixed range): a steering pair (vctrl against the internal
    vref = vdd/2) adds 0..~3.6 uA to a fixed ~0.8 uA part of I_R -> Vb ~40 mV .. ~0.2 V.
    With the CAB's constant-gm bias feeding ibn, I_R ~ 1/(mu_n R^2) and Vb = I_R R ~ 1/(mu_n R), so
    Gm = 2 K Vb g ~ mu_p / (mu_n R) is nearly flat over temperature and the trim span needed
    is small (reports/transconductor.md).
  * Residual subtraction: matched NMOS sinks MS1/MS2 (L=4, mirrored from an L=4 diode NSR fed by a
    PMOS copy PSR of the tail's bias diode, so I0 tracks Iss) take I0 ~ 7 uA out of d1 and d2;
    only i1 - I0 and i2 - I0 (~8.6 uA at balance) reach the diodes and the output array. The
    differential current i1 - i2 is untouched (I0 cancels), the class-A array current drops from
    KM * Iss to KM * 2 (Iss/2 - I0); I0 mismatch only adds an input offset.
  * Output: d1/d2 NMOS diodes mirrored 1:1 into a binary-weighted array, KM = 1 + sum b_n 2^n,
    switched at the gates by transmission gates (with pull-downs; own inverters); PMOS loads switched
    the same way, their gate vcmfb from a double-pair CMFB against vref (two equal PMOS diodes in
    series, each in its own well: vref = vdd/2).
Sign: a positive vid = v(inp) - v(inn) drives current OUT of outp (into the load) and INTO outn.
"""
from __future__ import annotations

import numpy as np

# ---- sizes (um); L in um, W is total width --------------------------------------------------
l_bias_um = 2.0
w_bias_unit_um = 2.0         # nfet W=2/L=2 carries ~1 uA when mirrored from the 10 uA ibn diode (W=20)
w_ibn_diode_um = 20.0
i_pb_units = 4               # ~4 uA into the PMOS bias diode
w_pb_um, l_pb_um = 20.0, 1.0
w_tail_um, l_tail_um = 156.0, 1.0  # tail = 7.8x PMOS diode -> Iss ~ 31 uA
w_quad_um, l_quad_um = 5.6, 4.3
w_fol_um, l_fol_um = 16.0, 1.0
i_fol_sink_units = 7         # SA sinks ~7 uA: follower current 7 uA - I_R (I_R <= ~4 uA)
w_roff_um, l_roff_um = 0.35, 25.0   # each half of the offset resistor (res_high_po), ~29 kOhm
w_imin_p_um = 3.9            # fixed part of I_R, ~0.8 uA: PMOS mirror of the pb diode (into gb)
i_trim_tail_units = 1        # steering pair tail ~1 uA
w_trim_pair_um, l_trim_pair_um = 1.0, 4.0
w_pt_um, l_pt_um = 2.0, 2.0
w_trim_out_um = 7.3          # steered ~1 uA -> ~3.6 uA into each gb node
w_ref_um, l_ref_um = 2.0, 1.0
w_cmfb_pair_um, l_cmfb_pair_um = 8.0, 1.0
cmfb_tail_units = 2
w_cmfb_diode_um, l_load_um = 2.0, 1.0
w_load_unit_um = 16.0
w_mir_um, l_mir_um = 6.0, 2.0    # small gate area: the diode node pole stays far above 100 kHz at ~1 uA residual
w_sw_um, l_sw_um = 1.0, 0.15
MIRROR_BITS = 3
i_sub_ref_units = 2          # PSR: 2 uA (pb copy) into the L=4 reference diode NSR of the I0 sinks
w_subref_um, l_sub_um = 4.0, 4.0
sub_ratio = 3.5              # I0 ~7 uA sunk from d1/d2 (tail half ~15.6 uA): only i - I0 is mirrored

# device tuple: (name, kind, D, G, S, B, W, L, nf, m)


def pins(bits: int = MIRROR_BITS) -> list[str]:
    return ["vdd", "vss", "inp", "inn", "outp", "outn", "vctrl", "ibn"] + [f"b{i}" for i in range(bits)]


def devices(bits: int = MIRROR_BITS) -> list[tuple]:
    u = w_bias_unit_um
    d = [
        ("MB", "nfet", "ibn", "ibn", "vss", "vss", w_ibn_diode_um, l_bias_um, 4, 1),
        ("MNP", "nfet", "pb", "ibn", "vss", "vss", u * i_pb_units, l_bias_um, 1, 1),
        ("MPB", "pfet", "pb", "pb", "vdd", "vdd", w_pb_um, l_pb_um, 2, 1),
        ("MTAIL", "pfet", "vx", "pb", "vdd", "vdd", w_tail_um, l_tail_um, 12, 1),
        # input quad (bulk = vx)
        ("M1", "pfet", "d1", "s1", "vx", "vx", w_quad_um, l_quad_um, 1, 1),
        ("M2", "pfet", "d2", "s2", "vx", "vx", w_quad_um, l_quad_um, 1, 1),
        ("M3", "pfet", "d2", "gb1", "vx", "vx", w_quad_um, l_quad_um, 1, 1),
        ("M4", "pfet", "d1", "gb2", "vx", "vx", w_quad_um, l_quad_um, 1, 1),
        # source-follower control stage: one NMOS follower per input (source s1/s2, which is also the
        # gate of M1/M2). The offset resistor (two res_high_po halves in series, s -> m -> gb) carries
        # I_R from PMOS sources at gb into s, so gb = s + I_R * R: Vb = I_R * R above the follower
        # output. The follower sink SA carries the follower current plus I_R (I_R < SA at every trim).
        ("FA1", "nfet", "vdd", "inp", "s1", "vss", w_fol_um, l_fol_um, 4, 1),
        ("FA2", "nfet", "vdd", "inn", "s2", "vss", w_fol_um, l_fol_um, 4, 1),
        ("SA1", "nfet", "s1", "ibn", "vss", "vss", u * i_fol_sink_units, l_bias_um, 1, 1),
        ("SA2", "nfet", "s2", "ibn", "vss", "vss", u * i_fol_sink_units, l_bias_um, 1, 1),
        ("ROF1U", "res", "gb1", "", "m1", "vss", w_roff_um, l_roff_um, 1, 1),
        ("ROF1D", "res", "m1", "", "s1", "vss", w_roff_um, l_roff_um, 1, 1),
        ("ROF2U", "res", "gb2", "", "m2", "vss", w_roff_um, l_roff_um, 1, 1),
        ("ROF2D", "res", "m2", "", "s2", "vss", w_roff_um, l_roff_um, 1, 1),
        ("PM1", "pfet", "gb1", "pb", "vdd", "vdd", w_imin_p_um, l_pb_um, 1, 1),
        ("PM2", "pfet", "gb2", "pb", "vdd", "vdd", w_imin_p_um, l_pb_um, 1, 1),
        # analog trim: steering pair vctrl vs vref; the steered current is mirrored (PMOS) into gb1/gb2
        ("ST", "nfet", "ts", "ibn", "vss", "vss", u * i_trim_tail_units, l_bias_um, 1, 1),
        ("STA", "nfet", "pt", "vctrl", "ts", "vss", w_trim_pair_um, l_trim_pair_um, 1, 1),
        ("STB", "nfet", "vdd", "vref", "ts", "vss", w_trim_pair_um, l_trim_pair_um, 1, 1),
        ("PT", "pfet", "pt", "pt", "vdd", "vdd", w_pt_um, l_pt_um, 1, 1),
        ("PT1", "pfet", "gb1", "pt", "vdd", "vdd", w_trim_out_um, l_pt_um, 1, 1),
        ("PT2", "pfet", "gb2", "pt", "vdd", "vdd", w_trim_out_um, l_pt_um, 1, 1),
        # vdd/2 reference: two equal diode-connected PMOS, each in its own well (bulk = source)
        ("PR1", "pfet", "vref", "vref", "vdd", "vdd", w_ref_um, l_ref_um, 1, 1),
        ("PR2", "pfet", "vss", "vss", "vref", "vref", w_ref_um, l_ref_um, 1, 1),
        # CMFB: double pair against vref
        ("CT1", "nfet", "c1", "ibn", "vss", "vss", u * cmfb_tail_units, l_bias_um, 1, 1),
        ("CT2", "nfet", "c2", "ibn", "vss", "vss", u * cmfb_tail_units, l_bias_um, 1, 1),
        ("CP1", "nfet", "vdd", "outp", "c1", "vss", w_cmfb_pair_um, l_cmfb_pair_um, 1, 1),
        ("CR1", "nfet", "vcmfb", "vref", "c1", "vss", w_cmfb_pair_um, l_cmfb_pair_um, 1, 1),
        ("CP2", "nfet", "vdd", "outn", "c2", "vss", w_cmfb_pair_um, l_cmfb_pair_um, 1, 1),
        ("CR2", "nfet", "vcmfb", "vref", "c2", "vss", w_cmfb_pair_um, l_cmfb_pair_um, 1, 1),
        ("PC", "pfet", "vcmfb", "vcmfb", "vdd", "vdd", w_cmfb_diode_um, l_load_um, 1, 1),
        # output stage: diodes and the always-on unit (KM = 1)
        ("PSR", "pfet", "nsr", "pb", "vdd", "vdd", w_pb_um * i_sub_ref_units / i_pb_units, l_pb_um, 1, 1),
        ("NSR", "nfet", "nsr", "nsr", "vss", "vss", w_subref_um, l_sub_um, 1, 1),
        ("MS1", "nfet", "d1", "nsr", "vss", "vss", w_subref_um * sub_ratio, l_sub_um, 2, 1),
        ("MS2", "nfet", "d2", "nsr", "vss", "vss", w_subref_um * sub_ratio, l_sub_um, 2, 1),
        ("MD1", "nfet", "d1", "d1", "vss", "vss", w_mir_um, l_mir_um, 1, 1),
        ("MD2", "nfet", "d2", "d2", "vss", "vss", w_mir_um, l_mir_um, 1, 1),
        ("MO1", "nfet", "outp", "d1", "vss", "vss", w_mir_um, l_mir_um, 1, 1),
        ("MO2", "nfet", "outn", "d2", "vss", "vss", w_mir_um, l_mir_um, 1, 1),
        ("ML1", "pfet", "outp", "vcmfb", "vdd", "vdd", w_load_unit_um, l_load_um, 1, 1),
        ("ML2", "pfet", "outn", "vcmfb", "vdd", "vdd", w_load_unit_um, l_load_um, 1, 1),
    ]
    for n in range(bits):
        m = 2 ** n
        b, bb = f"b{n}", f"b{n}_b"
        g1, g2, gp = f"gn1_{n}", f"gn2_{n}", f"gp_{n}"
        d += [
            (f"IVP{n}", "pfet", bb, b, "vdd", "vdd", 1.0, 0.15, 1, 1),
            (f"IVN{n}", "nfet", bb, b, "vss", "vss", 0.5, 0.15, 1, 1),
            # N mirror gates: TG from d1/d2, pull-down when off
            (f"TN1N{n}", "nfet", "d1", b, g1, "vss", w_sw_um, l_sw_um, 1, 1),
            (f"TN1P{n}", "pfet", "d1", bb, g1, "vdd", w_sw_um, l_sw_um, 1, 1),
            (f"PD1{n}", "nfet", g1, bb, "vss", "vss", 0.5, l_sw_um, 1, 1),
            (f"TN2N{n}", "nfet", "d2", b, g2, "vss", w_sw_um, l_sw_um, 1, 1),
            (f"TN2P{n}", "pfet", "d2", bb, g2, "vdd", w_sw_um, l_sw_um, 1, 1),
            (f"PD2{n}", "nfet", g2, bb, "vss", "vss", 0.5, l_sw_um, 1, 1),
            (f"MO1_{n}", "nfet", "outp", g1, "vss", "vss", w_mir_um, l_mir_um, 1, m),
            (f"MO2_{n}", "nfet", "outn", g2, "vss", "vss", w_mir_um, l_mir_um, 1, m),
            # P load gates: TG from vcmfb, pull-up when off
            (f"TPN{n}", "nfet", "vcmfb", b, gp, "vss", w_sw_um, l_sw_um, 1, 1),
            (f"TPP{n}", "pfet", "vcmfb", bb, gp, "vdd", w_sw_um, l_sw_um, 1, 1),
            (f"PU{n}", "pfet", gp, b, "vdd", "vdd", 0.5, l_sw_um, 1, 1),
            (f"ML1_{n}", "pfet", "outp", gp, "vdd", "vdd", w_load_unit_um, l_load_um, 1, m),
            (f"ML2_{n}", "pfet", "outn", gp, "vdd", "vdd", w_load_unit_um, l_load_um, 1, m),
        ]
    return d


# ---- measurement ---------------------------------------------------------------------------------
VCTRL_MIN_V, VCTRL_MID_V, VCTRL_MAX_V = 0.0, 0.9, 1.8   # analog trim range (fixed, every corner)
VCM_IN_V = 0.9          # input common mode (array signals)
VOUT_V = 0.9            # outputs held at the op-amp virtual ground
VID_MAX_V = 0.3         # deviation range |Vid| <= 0.3 V
VID_STEP_V = 0.01
THD_AMP_V = 0.2         # 0.4 Vpp differential
THD_FREQ_HZ = 100e3
THD_CYCLES, THD_FFT_CYCLES = 3, 2   # simulate 3 cycles, FFT over the last 2
THD_TMAX_S = 10e-9
MC_SEED = 4242


def code_bits(code: int, bits: int = MIRROR_BITS) -> list[int]:
    return [(code >> n) & 1 for n in range(bits)]


def km(code: int) -> int:
    return 1 + code


def gm_pairs(bits: int = MIRROR_BITS) -> list[tuple[float, list[int]]]:
    """(vctrl, bits) settings of the DC bench: every KM code at both trim ends, plus mid trim at KM=1/max."""
    top = 2 ** bits - 1
    pairs = [(v, code_bits(c, bits)) for v in (VCTRL_MIN_V, VCTRL_MAX_V) for c in range(top + 1)]
    pairs += [(VCTRL_MID_V, code_bits(0, bits)), (VCTRL_MID_V, code_bits(top, bits))]
    return pairs


def thd_pairs(bits: int = MIRROR_BITS) -> list[tuple[float, list[int]]]:
    top = 2 ** bits - 1
    return [(VCTRL_MIN_V, code_bits(top, bits)), (VCTRL_MAX_V, code_bits(top, bits)),
            (VCTRL_MAX_V, code_bits(0, bits))]


def analyse_sweep(data: np.ndarray) -> dict:
    """data columns: vid, i_out(outp), i_out(outn). Returns Gm at Vid->0 (incremental, central
    difference) and the large-signal deviation max |Iout/Vid / Gm0 - 1| over 0 < |Vid| <= 0.3 V
    (Iout taken relative to its value at Vid = 0, i.e. the systematic offset current is removed)."""
    vid = data[:, 0]
    io = data[:, 1] - data[:, 2]
    i0 = int(np.argmin(np.abs(vid)))
    gm0 = (io[i0 + 1] - io[i0 - 1]) / (vid[i0 + 1] - vid[i0 - 1])
    sel = (np.abs(vid) > 1e-6) & (np.abs(vid) <= VID_MAX_V + 1e-9)
    ratio = (io[sel] - io[i0]) / vid[sel] / gm0 - 1.0
    inc = np.gradient(io, vid)[sel] / gm0 - 1.0
    return dict(gm0=gm0, dev_pct=float(np.max(np.abs(ratio)) * 100),
                dev_inc_pct=float(np.max(np.abs(inc)) * 100), ioff=float(io[i0]))


def thd_db(data: np.ndarray, freq: float = THD_FREQ_HZ, ncyc: int = THD_FFT_CYCLES,
           nharm: int = 9) -> float:
    t, y = data[:, 0], data[:, 1]
    t1 = t[-1]
    t0 = t1 - ncyc / freq
    n = 512 * ncyc
    tu = t0 + np.arange(n) * (ncyc / freq) / n
    yu = np.interp(tu, t, y)
    spec = np.abs(np.fft.rfft(yu - yu.mean()))
    fund = spec[ncyc]
    harm = np.array([spec[h * ncyc] for h in range(2, nharm + 1)])
    return float(20 * np.log10(np.sqrt(np.sum(harm ** 2)) / fund))


def _netlist():
    from ibtessa.netlist import netlist
    return netlist("transconductor")


def bench_netlists(path) -> dict:
    """Netlists a transconductor bench includes: the cell under test (`path`) and the CAB's
    constant-gm bias, which feeds ibn as it does in the CAB."""
    from ibtessa.netlist import netlist
    return {"transconductor": path, "constant_gm_bias": netlist("constant_gm_bias")}


def jobs_for(cond, path, bits: int = MIRROR_BITS):
    from ibtessa.sim import Job
    jobs = []
    base = dict(bits=bits, vcm=VCM_IN_V, vout=VOUT_V)
    nl = bench_netlists(path)
    for corner, temp in cond.grid():
        tag = f"{corner}_{temp:g}"
        jobs.append(Job("transconductor_gm.sp.j2", f"tc_gm_{tag}", corner=corner, temp=temp,
                        params=dict(base, vid_min=-VID_MAX_V, vid_max=VID_MAX_V, vid_step=VID_STEP_V,
                                    vctrls=[VCTRL_MIN_V], pairs=gm_pairs(bits)),
                        netlist=nl))
        jobs.append(Job("transconductor_thd.sp.j2", f"tc_thd_{tag}", corner=corner, temp=temp,
                        params=dict(base, amp=THD_AMP_V, freq=THD_FREQ_HZ, ncyc=THD_CYCLES,
                                    nfft_cyc=THD_FFT_CYCLES, tmax=THD_TMAX_S, pairs=thd_pairs(bits)),
                        netlist=nl))
    return jobs


def mc_job(cond, path, bits: int = MIRROR_BITS):
    from ibtessa.sim import Job
    top = 2 ** bits - 1
    n = cond.mc if not cond.short else min(cond.mc, 8)
    return Job("transconductor_mc.sp.j2", f"tc_mc_{n}", corner="tt_mm", temp=27.0, seed=MC_SEED, nmc=n,
               params=dict(bits=bits, vcm=VCM_IN_V, vout=VOUT_V,
                           pairs=[(VCTRL_MAX_V, code_bits(top, bits)), (VCTRL_MIN_V, code_bits(0, bits))]),
               netlist=bench_netlists(path), timeout_s=1800)


def condition_text(corner, temp, vdd=1.8):
    return f"{corner} {temp:g}C {vdd:g}V"


def characterize(cond, bits: int = MIRROR_BITS, with_mc: bool = True) -> dict:
    """Run the benches; return every number per (corner, temp) for measure() and the report."""
    from ibtessa.sim import run
    path = _netlist()
    jobs = jobs_for(cond, path, bits)
    if with_mc and cond.mc:
        jobs.append(mc_job(cond, path, bits))
    res = run(jobs, workers=3)
    out = {"grid": {}, "mc": None}
    gp, tp = gm_pairs(bits), thd_pairs(bits)
    for r in res:
        j = r.job
        if j.bench == "transconductor_mc.sp.j2":
            gm = {k: np.array([r[f"gm_{k}_{i}"] for i in range(j.nmc)]) for k in range(2)}
            vos = np.array([r[f"vos_0_{i}"] for i in range(j.nmc)])
            out["mc"] = dict(n=j.nmc, seed=j.seed, gm_max=gm[0], gm_min=gm[1], vos=vos,
                             vos_min1=np.array([r[f"vos_1_{i}"] for i in range(j.nmc)]))
            continue
        key = (j.corner, j.temp)
        d = out["grid"].setdefault(key, {})
        if j.bench == "transconductor_gm.sp.j2":
            sw = []
            for k, (vc, bl) in enumerate(gp):
                a = analyse_sweep(r.data(f"gm_{k}.txt"))
                a.update(vctrl=vc, km=km(sum(b << n for n, b in enumerate(bl))),
                         idd=-r[f"idd_{k}"], idd2=-r[f"idd2_{k}"], vocm2=r[f"vocm2_{k}"],
                         vb=r[f"vb_{k}"], iss=r[f"iss_{k}"], vx=r[f"vx_{k}"])
                sw.append(a)
            d["sweeps"] = sw
        else:
            d["thd"] = []
            for k, (vc, bl) in enumerate(tp):
                d["thd"].append(dict(vctrl=vc, km=km(sum(b << n for n, b in enumerate(bl))),
                                     thd_db=thd_db(r.data(f"thd_{k}.txt"))))
    return out


def measure(cond) -> list:
    """Spec rows gm_range, gm_deviation, thd (one Measurement per corner/temp and quantity), plus
    informative figures (supply current, MC sigma) under their own quantity names."""
    from ibtessa.spec import Measurement
    ch = characterize(cond)
    ms = []
    kmax = 2 ** MIRROR_BITS
    for (corner, temp), d in ch["grid"].items():
        c = condition_text(corner, temp)
        sw = d["sweeps"]
        lo = next(s for s in sw if s["vctrl"] == VCTRL_MIN_V and s["km"] == 1)
        hi = next(s for s in sw if s["vctrl"] == VCTRL_MAX_V and s["km"] == kmax)
        ms.append(Measurement("gm_min_uA_per_V", f"{c} KM=1 vctrl={VCTRL_MIN_V:g}", lo["gm0"] * 1e6))
        ms.append(Measurement("gm_max_uA_per_V", f"{c} KM={kmax} vctrl={VCTRL_MAX_V:g}", hi["gm0"] * 1e6))
        worst = max(sw, key=lambda s: s["dev_pct"])
        ms.append(Measurement("gm_dev_pct", f"{c} worst KM={worst['km']} vctrl={worst['vctrl']:g}",
                              worst["dev_pct"]))
        wi = max(sw, key=lambda s: s["dev_inc_pct"])
        ms.append(Measurement("gm_dev_incr_pct", f"{c} worst KM={wi['km']} vctrl={wi['vctrl']:g}",
                              wi["dev_inc_pct"]))
        wt = max(d["thd"], key=lambda s: s["thd_db"])
        ms.append(Measurement("thd_dB", f"{c} worst KM={wt['km']} vctrl={wt['vctrl']:g}", wt["thd_db"]))
        ms.append(Measurement("idd_uA", f"{c} standalone KM={kmax} vctrl={VCTRL_MAX_V:g} (incl. 10 uA ibn)",
                              hi["idd2"] * 1e6))
    mc = ch["mc"]
    if mc is not None:
        ms.append(Measurement("mc_gm_sigma_pct", f"tt_mm 27C {mc['n']} runs KM={kmax} vctrl={VCTRL_MAX_V:g}",
                              float(np.std(mc["gm_max"]) / np.mean(mc["gm_max"]) * 100)))
        ms.append(Measurement("mc_vos_sigma_mV", f"tt_mm 27C {mc['n']} runs KM={kmax} vctrl={VCTRL_MAX_V:g}",
                              float(np.std(mc["vos"]) * 1e3)))
    return ms
