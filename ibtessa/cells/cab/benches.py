"""Benches of the configurable analog block (CAB) at transistor level: constant-gm bias,
transconductor, op-amp and two feedback capacitor arrays as the Gm-C-opamp integrator
(benches/integrator_ac.sp.j2), for any mirror-bit and capacitor-bit count and any netlists.

Rows: integrator_fu (fu_min_MHz: lowest Gm - KM=1, lowest trim - with the largest capacitor code;
fu_max_MHz: highest Gm - top KM, highest trim - with the smallest code; excess_phase_deg of the
integrator set nearest 5 MHz), cab_current (icab_uA at the highest KM and trim, at 1.98 V, the
whole CAB including the bias core, as in a 1x1 array), and cab_area (from the CAB layout; no
layout yet -> no measurement -> listed as unmet).
"""
from __future__ import annotations

from pathlib import Path

from ibtessa import BUILD
from ibtessa.bench import Bench, Block
from ibtessa.cells.bias_branch import devices as bias_branch
from ibtessa.cells.cap_array.devices import NBITS_DEFAULT as CAP_BITS_DEFAULT
from ibtessa.cells.cap_array.devices import cell_name as cap_cell_name
from ibtessa.cells.transconductor.benches import VCTRL_MAX_V, VCTRL_MIN_V
from ibtessa.cells.transconductor.devices import MIRROR_BITS
from ibtessa.cells.transconductor.devices import cell_name as gm_cell_name
from ibtessa.conditions import VDD_MAX_V
from ibtessa.spec import Measurement

# Capacitor code of the "fu5" setting (top KM and trim): the integrator nearest the top of the
# brief's range (code 10: fu 4.7..5.6 MHz at tt/27, ss/125, ff/-40, measured), where its excess phase is held.
FU5_CAP_CODE = 10


def netlists(mirror_bits: int = MIRROR_BITS, cap_bits: int = CAP_BITS_DEFAULT) -> dict:
    """Schematic netlists (with junction geometry) of the CAB's cells; keys as the bench includes
    them. A transconductor variant (other mirror-bit count) is written and netlisted in build/."""
    from ibtessa.cells.transconductor import schematic as gm_sch
    from ibtessa.netlist import add_junctions, netlist
    gm = gm_cell_name(mirror_bits)
    if mirror_bits == MIRROR_BITS:
        gm_nl = netlist(gm)
    else:
        d = BUILD / "xschem_variants"
        gm_sch.write(d, bits=mirror_bits)
        gm_nl = netlist(gm, sch_dir=d)
    return {"constant_gm_bias": add_junctions(netlist("constant_gm_bias")),
            "transconductor": add_junctions(gm_nl),
            "opamp": add_junctions(netlist("opamp")),
            "cap_array": add_junctions(netlist(cap_cell_name(cap_bits)))}


def cells(mirror_bits: int = MIRROR_BITS, cap_bits: int = CAP_BITS_DEFAULT) -> dict:
    """Bench parameters naming the subcircuits (only where they differ from the 3/4-bit cell)."""
    p = dict(cap_cell=cap_cell_name(cap_bits))
    if mirror_bits != MIRROR_BITS:
        p["gm_cell"] = gm_cell_name(mirror_bits)
    return p


def settings(mirror_bits: int = MIRROR_BITS, cap_bits: int = CAP_BITS_DEFAULT) -> dict:
    top_km = [1] * mirror_bits
    return {
        "lo": dict(km_bits=[0] * mirror_bits, vctrl=VCTRL_MIN_V, cap_bits=[1] * cap_bits),
        "hi": dict(km_bits=top_km, vctrl=VCTRL_MAX_V, cap_bits=[1] + [0] * (cap_bits - 1)),
        "fu5": dict(km_bits=top_km, vctrl=VCTRL_MAX_V,
                    cap_bits=[(FU5_CAP_CODE >> n) & 1 for n in range(cap_bits)]),
    }


def integrator_job(name, corner, temp, km_bits, vctrl, cap_code, nl, mirror_bits=MIRROR_BITS,
                   cap_bits=CAP_BITS_DEFAULT, vdd=None):
    """One integrator AC deck at a KM bit vector, trim and capacitor code."""
    from ibtessa.sim import Job
    kw = {} if vdd is None else dict(vdd=vdd)
    return Job(bench="integrator_ac.sp.j2", name=name, corner=corner, temp=temp, netlist=nl,
               params=dict(km_bits=km_bits, vctrl=vctrl, cap_bits=[cap_code >> i & 1 for i in range(cap_bits)],
                           **cells(mirror_bits, cap_bits)), **kw)


def integrator_jobs(cond, netlist=None, tag: str = "cab"):
    """Per (corner, temp): lo, hi and fu5 settings at 1.8 V, then hi at 1.98 V (supply current).
    netlist: {cell key: path} overriding the schematic netlists."""
    nl = dict(netlists(), **(netlist or {}))
    code = lambda s: sum(b << n for n, b in enumerate(s["cap_bits"]))  # noqa: E731
    out = []
    for corner, temp in cond.grid():
        for case, s in settings().items():
            out.append(integrator_job(f"{tag}_{case}_{corner}_{temp:g}", corner, temp, s["km_bits"],
                                      s["vctrl"], code(s), nl))
        hi = settings()["hi"]
        out.append(integrator_job(f"{tag}_idd_{corner}_{temp:g}", corner, temp, hi["km_bits"], hi["vctrl"],
                                  code(hi), nl, vdd=VDD_MAX_V))
    return out


# ---- the CAB as tiled: the compiler's CAB cell with its bias-tree branches ----------------------
def tiled_cells(mirror_bits: int = MIRROR_BITS, cap_bits: int = CAP_BITS_DEFAULT) -> dict:
    """The compiled 1x1 array's cell netlists (with junction geometry) in build/cab_tiled/:
    {"files": [paths to include], "cab": cell name, "tree": bias-tree cell, "bits": CAB bit names}."""
    from ibtessa.compiler import bitmap
    from ibtessa.compiler.array import ArraySpec
    from ibtessa.compiler.views import spice
    a = ArraySpec(1, 1, cap_bits, mirror_bits)
    out = BUILD / "cab_tiled" / f"m{mirror_bits}_c{cap_bits}"
    files = spice.write(a, out, junctions=True)
    keep = [p for c, p in files.items() if c not in (a.top, a.chain, a.matrix)]
    return dict(files=keep, cab=a.cab, tree=a.bias_tree, bits=bitmap.cab_bits(mirror_bits, cap_bits))


def worst_bits(bits: list[str], mirror_bits: int = MIRROR_BITS) -> dict:
    """Worst legal configuration: every transconductor on (A, B straight, C feedback), top KM,
    smallest capacitor code, output switch on."""
    on = {b: 0 for b in bits}
    for b in bits:
        if b.startswith("km") or b in ("sw_in", "sw_b", "sw_fb", "sw_out", "capp0", "capn0"):
            on[b] = 1
    return on


def tiled_cases(bits: list[str]) -> list:
    worst = worst_bits(bits)
    only_a = dict(worst, sw_b=0, sw_fb=0)
    off = {b: 0 for b in bits}
    return [("worst", worst, VCTRL_MAX_V), ("only_a", only_a, VCTRL_MAX_V), ("all_off", off, VCTRL_MAX_V)]


def tiled_dc_jobs(cond, netlist=None, tag: str = "cabt"):
    """Supply current of the tiled CAB at 1.8 V and 1.98 V per (corner, temp).
    netlist: {"cab": path} puts an extracted CAB in place of the compiled one."""
    from ibtessa.conditions import VDD_NOM_V
    from ibtessa.sim import Job
    t = tiled_cells()
    files = [str(p) for p in t["files"]]
    extracted = bool(netlist and netlist.get("cab"))
    if extracted:
        files = with_extracted(files, netlist["cab"])
    out = []
    for corner, temp in cond.grid():
        for vdd in (VDD_NOM_V, VDD_MAX_V):
            out.append(Job(bench="cab_tiled_dc.sp.j2", name=f"{tag}_{corner}_{temp:g}_{vdd:g}", corner=corner,
                           temp=temp, vdd=vdd, params=dict(includes=files, cab=t["cab"],
                                                           tree=t["tree"], bit_names=t["bits"],
                                                           cases=tiled_cases(t["bits"]),
                                                           **({"extracted": True} if extracted else {}))))
    return out


# ---- the integrator in place: the CAB cell configured as an integrator (cab_integrator_ac) ------
INPLACE_SERVO_GAIN = 1.0


def with_extracted(files: list[str], cab_netlist) -> list[str]:
    """The tiled CAB's include list with an extracted CAB netlist in place of the compiled cell;
    the extracted file brings its own copies of the cells under the CAB, so their schematic
    files go too (the bias core, branches and tree stay)."""
    from ibtessa import spiceio
    own = {c.name for c in spiceio.read(cab_netlist).each_circuit()}
    return [f for f in files if Path(f).stem not in own] + [str(Path(cab_netlist).resolve())]


def inplace_bits(bits: list[str], km_code: int, cap_code: int, mirror_bits: int = MIRROR_BITS) -> dict:
    """The CAB's bits for an integrator on GmA: sw_in, KM_A code, capacitor code on both arrays."""
    on = {b: 0 for b in bits}
    on["sw_in"] = 1
    for n in range(mirror_bits):
        on[f"kma{n}"] = km_code >> n & 1
    for b in bits:
        if b.startswith(("capp", "capn")):
            on[b] = cap_code >> int(b[4:]) & 1
    return on


def inplace_jobs(cond, netlist=None, tag: str = "cabi"):
    """The integrator_fu settings (lo, hi, fu5: see settings()) on the tiled CAB cell per
    (corner, temp). netlist: {"cab": path} puts an extracted CAB in place of the compiled one."""
    from ibtessa.sim import Job
    t = tiled_cells()
    files = [str(p) for p in t["files"]]
    extracted = bool(netlist and netlist.get("cab"))
    if extracted:
        files = with_extracted(files, netlist["cab"])
    code = lambda v: sum(b << n for n, b in enumerate(v))  # noqa: E731
    out = []
    for corner, temp in cond.grid():
        for case, s in settings().items():
            bits = inplace_bits(t["bits"], code(s["km_bits"]), code(s["cap_bits"]))
            out.append(Job(bench="cab_integrator_ac.sp.j2", name=f"{tag}_{case}_{corner}_{temp:g}",
                           corner=corner, temp=temp,
                           params=dict(includes=files, cab=t["cab"], tree=t["tree"], bit_names=t["bits"],
                                       bits=bits, km_bits=s["km_bits"], cap_code=code(s["cap_bits"]),
                                       vctrl=s["vctrl"], servo_gain=INPLACE_SERVO_GAIN, case=case,
                                       extracted=extracted)))
    return out


# ---- operating point: headroom of every device meant to be saturated (bench cab_op.sp.j2) --------
W_TREE_UM, NF_TREE = bias_branch.w_um, bias_branch.nf   # the tiled bias-tree branch (cells/bias_branch)
HR_EXEMPT = ("a_sta", "a_stb")   # trim steering pair: one side is off at either trim end
SWITCH_PREFIX = ("IV", "TN1", "TN2", "TPN", "TPP", "PD", "PU", "EN")


def op_probes() -> list[tuple]:
    """(label, instance path, kind) of every transistor meant to be saturated: GmA's and the
    op-amp's devices except switches, inverters and diode-connected ones, and the bias-tree
    branches of GmA and the op-amp."""
    from ibtessa.cells.opamp.devices import DEVICES as OPAMP
    from ibtessa.cells.transconductor.devices import devices as gm_devices
    pr = [(f"a_{d.name}", f"xga.x{d.name.lower()}", d.kind) for d in gm_devices()
          if d.kind != "res" and not d.name.startswith(SWITCH_PREFIX) and d.pins["D"] != d.pins["G"]]
    pr += [(f"o_{d.name}", f"xoa.x{d.name.lower()}", d.kind) for d in OPAMP
           if d.kind in ("nfet", "pfet") and d.pins["D"] != d.pins["G"]]
    pr += [(f"t_{p}{k}", f"x{p.lower()}{k}", "pfet") for k in "ao" for p in ("MS", "MC")]
    return pr


def op_jobs(cond, netlist=None, vdds=None, trims=("max", "min"), en=(1, 1), tag: str = "cabop"):
    """GmA and GmB at top KM (max trim) or KM 1 (min trim), op-amp in reset, three bias-tree
    branches; at 1.8 V and 1.98 V per (corner, temp)."""
    from ibtessa.conditions import VDD_NOM_V
    from ibtessa.netlist import netlist as xschem_netlist
    from ibtessa.sim import Job
    nl = {c: xschem_netlist(c) for c in ("constant_gm_bias", "transconductor", "opamp")}
    nl.update(netlist or {})
    top, zero = [1] * MIRROR_BITS, [0] * MIRROR_BITS
    out = []
    for corner, temp in cond.grid():
        for v in (vdds or (VDD_NOM_V, VDD_MAX_V)):
            for tr in trims:
                vc = VCTRL_MAX_V if tr == "max" else VCTRL_MIN_V
                km = top if tr == "max" else zero
                out.append(Job("cab_op.sp.j2", f"{tag}_{corner}_{temp:g}_{v:g}_{tr}", corner=corner, temp=temp,
                               vdd=v, params=dict(wtree=W_TREE_UM, nftree=NF_TREE, vctrl_a=vc, vctrl_b=vc, km_a=km, km_b=km,
                                                  en_a=en[0], en_b=en[1], probes=op_probes(), trim=tr),
                               netlist=nl, timeout_s=300))
    return out


def op_rows(results) -> list[dict]:
    """Per deck: current split, the cell device with the least Vds - Vdsat, and the bias tree's."""
    rows = []
    for r in results:
        m = r.meas
        hr = {k[3:]: v for k, v in m.items() if k.startswith("hr_") and m.get("id_" + k[3:], 0) > 1e-8}
        cell = {k: v for k, v in hr.items() if not k.startswith("t_") and k not in HR_EXEMPT}
        worst = min(cell, key=cell.get)
        rows.append(dict(corner=r.job.corner, temp=r.job.temp, vdd=r.job.vdd, trim=r.job.params["trim"],
                         idd_ua=m["idd_ua"], gma_ua=m["ia_ua"], gmb_ua=m["ib_ua"], opamp_ua=m["io_ua"],
                         branches_ua=m["ibr_ua"], tail_hr_mV=1e3 * m["hr_a_mtail"], worst=worst,
                         worst_hr_mV=1e3 * cell[worst],
                         tree_hr_mV=1e3 * min(v for k, v in hr.items() if k.startswith("t_"))))
    return rows


def layout_area() -> list[Measurement]:
    """cab_area: bounding box of the CAB GDS from the CAB's layout generator
    (ibtessa/cells/cab/layout.py: the compiler's CAB cell, 3 mirror bits, 4 capacitor bits)."""
    import klayout.db as db
    from ibtessa.cells.cab import layout
    gds, cab = layout.build()
    ly = db.Layout()
    ly.read(str(gds))
    bb = ly.cell(cab).dbbox()
    return [Measurement("cab_width_um", f"GDS {gds.name}", bb.width()),
            Measurement("cab_height_um", f"GDS {gds.name}", bb.height())]


def measure(cond, res: dict) -> list[Measurement]:
    r = res["integrator_ac"]
    ms = layout_area()
    for o in op_rows(res["cab_op"]):
        if o["vdd"] > 1.85:
            continue   # headroom is held at the nominal 1.8 V
        c = f"{o['corner']} {o['temp']:g}C {o['vdd']:g}V {o['trim']} trim"
        ms.append(Measurement("headroom_cell_mV", f"{c} worst {o['worst']}", o["worst_hr_mV"]))
        ms.append(Measurement("headroom_tree_mV", f"{c} bias-tree branch", o["tree_hr_mV"]))
    tiled = res["cab_tiled_dc"]
    for lo, hi in zip(tiled[0::2], tiled[1::2]):   # 1.8 V then 1.98 V per (corner, temp)
        ms.append(Measurement("icab_supply_rise_pct", f"{lo.job.corner} {lo.job.temp:g}C {hi.job.vdd:g}V vs "
                              f"{lo.job.vdd:g}V, worst configuration",
                              100 * (hi["icab_worst_ua"] / lo["icab_worst_ua"] - 1)))
    for t in tiled:
        c = f"{t.job.corner} {t.job.temp:g}C {t.job.vdd:g}V"
        ms.append(Measurement("icab_uA", f"{c} tiled CAB, all Gm on, top KM, max trim", t["icab_worst_ua"]))
        ms.append(Measurement("icab_only_a_uA", f"{c} tiled CAB, GmA only", t["icab_only_a_ua"]))
        ms.append(Measurement("icab_off_uA", f"{c} tiled CAB, every Gm off", t["icab_all_off_ua"]))
        ms.append(Measurement("ibias_core_uA", f"{c} constant-gm core (once per array)", t["ibias_core_ua"]))
    for i in range(0, len(r), 4):
        lo, hi, fu5, idd = r[i:i + 4]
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
        ms.append(Measurement("icab_1tc_uA", f"{c} {VDD_MAX_V}V one-transconductor bench KM=max vctrl=max",
                              idd["idd_ua"]))
    return ms


BLOCK = Block("cab", (Bench("integrator_ac", "integrator_ac.sp.j2", integrator_jobs),
                      Bench("cab_tiled_dc", "cab_tiled_dc.sp.j2", tiled_dc_jobs),
                      Bench("cab_op", "cab_op.sp.j2", op_jobs),
                      Bench("cab_layout", "", lambda cond, netlist=None: [])), measure)
