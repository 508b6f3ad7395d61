"""Physical sign-off flow for a leaf cell: generate -> DRC (Magic + KLayout) -> LVS -> PEX ->
post-layout re-measurement with the extracted netlist.

    python3 -m ibtessa.signoff.flow transmission_gate        (make signoff CELL=transmission_gate)

Exit status 0 only if both DRC counts are zero, LVS is CLEAN and the PEX netlist simulates.
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from ibtessa import BUILD
from ibtessa.conditions import SHORT_GRID, SIGNOFF_GRID, TYPICAL, Conditions
from ibtessa.cells.transmission_gate.devices import ROUTING_SWITCH

def cab_bits(cell: str) -> tuple[int, int] | None:
    """(mirror bits, capacitor bits) of a CAB cell name `cab_m<M>_c<C>`, else None."""
    import re
    m = re.fullmatch(r"cab_m(\d)_c(\d)", cell)
    return (int(m.group(1)), int(m.group(2))) if m else None


def scan_bits(cell: str) -> int | None:
    """Number of flops of a scan-chain cell name `scan_chain_<N>`, else None."""
    import re
    m = re.fullmatch(r"scan_chain_(\d+)", cell)
    return int(m.group(1)) if m else None


def generate(cell: str) -> tuple[Path, str]:
    """Build the layout of `cell`; returns (gds, top cell name)."""
    if cell == "transmission_gate" or cell.startswith("transmission_gate_n"):
        from ibtessa.cells.transmission_gate import layout as m
        return m.build_cell(cell)
    if cell.startswith("cap_array"):
        from ibtessa.cells.cap_array import layout as m
        return m.build_cell(cell)
    if cell.startswith("transconductor"):
        from ibtessa.cells.transconductor import layout as m
        return m.build_cell(cell)
    if cell in ("constant_gm_bias", "bias_branch"):
        from ibtessa.cells.constant_gm_bias import layout as m
        return m.build_cell(cell)
    if cell == "opamp":
        from ibtessa.cells.opamp import layout as m
        return m.build_cell(cell)
    if cab_bits(cell):
        from ibtessa.cells.cab import layout as m
        return m.build(*cab_bits(cell))
    if scan_bits(cell):
        from ibtessa.cells.scan_chain import layout as m
        return m.build_cell(cell)
    raise SystemExit(f"no layout generator for cell '{cell}'")


def switch_ron(netlists: dict[str, Path], corners=SIGNOFF_GRID, vdd=1.8,
               cell: str = "transmission_gate") -> dict:
    """Ron (max over Vin 0.6..1.2 V) of the transmission gate `cell` (or a sized variant) with
    each netlist, through the cell's own switch_ron bench."""
    from ibtessa.cells.transmission_gate.benches import ron_jobs
    from ibtessa.sim import run
    cond = Conditions(points=tuple(corners))
    jobs = [j for tag, path in netlists.items()
            for j in ron_jobs(cond, path, tag=f"signoff_ron_{cell}_{tag}_{vdd:g}", vdds=(vdd,), cell=cell)]
    res = run(jobs, workers=3)
    tags = [tag for tag in netlists for _ in corners]
    return {(tag, r.job.corner, r.job.temp): r.meas for tag, r in zip(tags, res)}


def cap_codes(cell: str, netlists: dict[str, Path], corner="tt", temp=27.0) -> dict:
    """C(a,b) per code with each netlist, through the cell's cap_array_ac bench
    -> {tag: (cab_fF, dnl, inl)}."""
    from ibtessa.cells.cap_array.benches import ac_caps, ac_jobs, dnl_inl
    from ibtessa.cells.cap_array.devices import bits_of
    from ibtessa.sim import run
    nb = bits_of(cell)
    cond = Conditions(points=((corner, temp),))
    jobs = [j for tag, p in netlists.items() for j in ac_jobs(cond, p, nb, tag=f"signoff_cap_{cell}_{tag}_")]
    out = {}
    for tag, c in zip(netlists, ac_caps(run(jobs, workers=3), nb)):
        dnl, inl, lsb = dnl_inl(c["cab_fF"])
        out[tag] = (c["cab_fF"], dnl[0], inl[0])
    return out


def cap_leads(cell: str, netlists: dict[str, Path], points=(("tt", 27.0), ("ss", -40.0)),
              vdds=(1.8, 1.62)) -> dict:
    """Phase lead at 5 MHz of every code's a-b admittance (the bit switches' zero, atan(omega Ron C))
    with each netlist -> {(tag, corner, temp, vdd): {code: deg}}."""
    from ibtessa.cells.cap_array.benches import lead_jobs, leads_deg
    from ibtessa.cells.cap_array.devices import bits_of
    from ibtessa.sim import run
    nb = bits_of(cell)
    cond = Conditions(points=tuple(points))
    keys, jobs = [], []
    for tag, p in netlists.items():
        for vdd in vdds:
            js = lead_jobs(cond, vdd, p, nb, tag=f"signoff_lead_{cell}_{tag}_")
            jobs += js
            keys += [(tag, j.corner, j.temp, vdd) for j in js]
    return {k: leads_deg(r.log) for k, r in zip(keys, run(jobs, workers=3))}


def cap_mc(cell: str, netlists: dict[str, Path], nmc: int = 40, seed: int = 1000) -> dict:
    """Fixed-seed MC DNL (tt_mm, 27 C) with each netlist, through the cell's cap_array_mc bench
    (the same seeds as the schematic's spec run)."""
    import numpy as np
    from ibtessa.cells.cap_array.benches import dnl_inl, mc_caps, mc_jobs
    from ibtessa.cells.cap_array.devices import bits_of
    from ibtessa.sim import run
    nb = bits_of(cell)
    out = {}
    for tag, path in netlists.items():
        js = mc_jobs(Conditions(mc=nmc), path, nb, seed, tag=f"signoff_capmc_{cell}_{tag}_")
        dnl, inl, _ = dnl_inl(mc_caps(run(js, workers=3), nb))
        out[tag] = (float(np.nanmax(np.abs(dnl))), float(np.nanmax(np.abs(inl))), nmc)
    return out


def table(rows: list[tuple[str, str, str]], cell: str, ok: bool, t0: float) -> str:
    """The sign-off table: one line per check, then the verdict and the run time."""
    w = max(len(r[0]) for r in rows)
    text = "\n".join(f"{a:<{w}}  {b:<36}  {c}" for a, b, c in rows)
    return text + f"\nSIGNOFF {cell}: {'PASS' if ok else 'FAIL'}  ({time.time() - t0:.0f} s)"


def signoff(cell: str, sim: bool = True, short: bool = False, mc: int = 0) -> tuple[bool, str]:
    from ibtessa.signoff.drc import klayout_drc, magic_drc
    from ibtessa.signoff.lvs import lvs
    from ibtessa.signoff.pex import pex, stats
    from ibtessa.netlist import netlist

    rows, ok = [], True
    t0 = time.time()
    gds, top = generate(cell)
    rows.append(("generate", str(gds.relative_to(BUILD.parent)), f"{time.time() - t0:.1f} s"))
    n, msgs = magic_drc(gds, top, flat=bool(cab_bits(cell)))
    ok &= n == 0
    rows.append(("DRC Magic drc(full)" + (" (flattened)" if cab_bits(cell) else ""), f"{n} errors",
                 "; ".join(msgs[:5]) or "-"))
    n, per = klayout_drc(gds, top)
    ok &= n == 0
    rows.append(("DRC KLayout sky130A_mr feol+beol", f"{n} errors",
                 ", ".join(f"{k}:{v}" for k, v in per.items()) or "-"))
    if cab_bits(cell):
        from ibtessa.cells.cab.layout import schematic
        from ibtessa.compiler.array import ArraySpec
        m_, c_ = cab_bits(cell)
        sch = schematic(ArraySpec(1, 1, cap_bits=c_, mirror_bits=m_))
    elif scan_bits(cell):   # the chain as `compile` writes it, after the kit's cell subckts
        from ibtessa.cells.scan_chain.layout import lvs_schematic
        sch = lvs_schematic(scan_bits(cell))
    else:
        sch = netlist(cell)
    r = lvs(gds, cell, sch, top=top)
    ok &= r.clean
    note = "; ".join(r.details[:3]) or str(r.out.relative_to(BUILD.parent))
    if r.dummies_dropped:
        note += f" ({r.dummies_dropped} tied dummies dropped)"
    rows.append(("LVS netgen", r.verdict, note))
    if scan_bits(cell):   # size, pins, and the shift bench on the C-extracted chain
        import json
        from ibtessa.cells.scan_chain import postlayout as spl
        meta = json.loads(gds.with_suffix(".json").read_text())
        rows.append(("bounding box", f"{meta['width_um']:.1f} x {meta['height_um']:.1f} um",
                     f"{meta['rows']} rows of {meta['per_row']} positions"))
        rows.append(("pins", f"{len(meta['pins'])} met4 stubs", "top edge"))
        if sim and scan_bits(cell) > spl.MAX_BITS:
            rows.append(("post-layout shift", "not run",
                         f"N > {spl.MAX_BITS} (every position is wired alike; run N <= {spl.MAX_BITS})"))
        elif sim:
            conds = spl.CONDITIONS[:1] if short else spl.CONDITIONS
            good, r_ = spl.table(spl.compare(scan_bits(cell), gds, conds), conds)
            ok &= good
            rows += r_
        return ok, table(rows, cell, ok, t0)
    if cell.startswith("transconductor"):
        from ibtessa.signoff.quad_check import quad_check
        qc = quad_check(gds)
        ok &= qc.ok
        f = qc.figures
        rows.append(("quad check (ring, shield, centroid)", "PASS" if qc.ok else "FAIL",
                     "; ".join(qc.failures[:3]) or
                     f"A/B centroid offset {f.get('centroid_offset_um')} um, rings on "
                     f"{f.get('ptap_ring_net')}/{f.get('ntap_ring_net')}, unshielded gate wiring "
                     f"{f.get('unshielded_area_um2')} um2"))
        import json
        bb = json.loads(gds.with_suffix(".json").read_text())["bbox"]
        rows.append(("bounding box", f"{bb[2] - bb[0]:.1f} x {bb[3] - bb[1]:.1f} um", ""))
    if cab_bits(cell):   # the CAB: the quad check on each transconductor it holds, and its size
        from ibtessa.signoff.quad_check import quad_check
        from ibtessa.cells.transconductor.layout import build_cell as gm_build
        gm = "transconductor" if m_ == 3 else f"transconductor_m{m_}"
        qc = quad_check(gm_build(gm)[0])
        ok &= qc.ok
        rows.append(("quad check of the transconductor cell", "PASS" if qc.ok else "FAIL",
                     "; ".join(qc.failures[:3]) or "ring, shield, centroid"))
        import json
        meta = json.loads(gds.with_suffix(".json").read_text())
        rows.append(("bounding box", f"{meta['width_um']:.1f} x {meta['height_um']:.1f} um",
                     "brief: at most 200 x 200 um"))
        px = pex(gds, cell, sch, top=top, rc=False)
        st = stats(px["pex_c"])
        rows.append(("PEX C (hierarchical)", f"{st['C']} C, {st['X']} devices/instances",
                     str(px["pex_c"].relative_to(BUILD.parent))))
        if sim:
            from ibtessa.cells.cab import postlayout as cpl
            from ibtessa.conditions import SHORT_GRID
            corners = TYPICAL if short else SHORT_GRID
            good, r_ = cpl.table(cpl.compare({"sch": None, "pex_c": px["pex_c"]}, corners), corners)
            ok &= good
            rows += r_
        return ok, table(rows, cell, ok, t0)
    if cell in ("constant_gm_bias", "bias_branch", "opamp") or cell.startswith(("cap_array", "transmission_gate_n")):
        import json
        bb = json.loads(gds.with_suffix(".json").read_text())["bbox"]
        rows.append(("bounding box", f"{bb[2] - bb[0]:.1f} x {bb[3] - bb[1]:.1f} um", ""))
    px = pex(gds, cell, sch, top=top)
    st = stats(px["pex_rc"])
    rows.append(("PEX RC (flat, extresist)", f"{st['R']} R, {st['C']} C, {st['X']} devices",
                 str(px["pex_rc"].relative_to(BUILD.parent))))
    if sim and cell.startswith("transmission_gate"):
        from ibtessa.netlist import add_junctions
        nls = {"sch": add_junctions(sch), "pex_rc": px["pex_rc"]}
        corners = TYPICAL if short else SIGNOFF_GRID
        # the full-size gate at 1.8 V as before; a sized gate (routing switch) also at 1.62 V,
        # where its worst case lies (ss -40 C)
        vdds = (1.8,) if cell == "transmission_gate" else (1.62, 1.8)
        held = cell == "transmission_gate" or cell == ROUTING_SWITCH
        for vdd in vdds:
            m = switch_ron(nls, corners=corners, vdd=vdd, cell=cell)
            for corner, temp in corners:
                a, b = m[("sch", corner, temp)], m[("pex_rc", corner, temp)]
                ra, rb = a["ron_max_kohm"], b["ron_max_kohm"]
                if held:
                    ok &= rb <= 2.0
                rows.append((f"Ron max {corner} {temp:g}C {vdd:g}V (kOhm)",
                             f"sch {ra:.3f} / post-layout {rb:.3f}",
                             f"{100 * (rb / ra - 1):+.1f} %" + (", limit 2.0" if held else "")))
                if vdd == 1.8:
                    rows.append((f"qinj {corner} {temp:g}C (fC)",
                                 f"sch {a['qinj_fc']:.2f} / post-layout {b['qinj_fc']:.2f}", ""))
    if sim and cell.startswith("cap_array"):
        from ibtessa.netlist import add_junctions
        m = cap_codes(cell, {"sch": add_junctions(sch), "pex_rc": px["pex_rc"]})
        for tag, (cab, dnl, inl) in m.items():
            rows.append((f"C(a,b) {tag} tt 27C", f"code1 {cab[1]:.1f} fF, full {cab[-1]:.1f} fF",
                         f"max|DNL| {abs(dnl).max():.4f} LSB, max|INL| {abs(inl).max():.4f} LSB"))
    if sim and cell.startswith("cap_array"):
        from ibtessa.netlist import add_junctions
        ld = cap_leads(cell, {"sch": add_junctions(sch), "pex_rc": px["pex_rc"]},
                       points=TYPICAL if short else (("tt", 27.0), ("ss", -40.0)))
        for (tag, corner, temp, vdd), d in ld.items():
            top_code = max(d)
            rows.append((f"phase lead 5 MHz {tag} {corner} {temp:g}C {vdd:g}V",
                         f"code 1 {d[1]:.2f} / code {top_code} {d[top_code]:.2f} deg",
                         f"max over codes {max(d[k] for k in d if k):.2f} deg (bit switches' Ron x C)"))
    if sim and mc and cell.startswith("cap_array"):
        from ibtessa.netlist import add_junctions
        m = cap_mc(cell, {"sch": add_junctions(sch), "pex_rc": px["pex_rc"]}, nmc=mc)
        for tag, (dnl, inl, n) in m.items():
            ok &= dnl < 0.25
            rows.append((f"DNL MC {tag} tt_mm 27C", f"max|DNL| {dnl:.4f} LSB ({n} runs)",
                         f"max|INL| {inl:.4f} LSB; limit DNL 0.25"))
    if sim and cell in ("constant_gm_bias", "bias_branch"):
        from ibtessa.conditions import SHORT_GRID
        from ibtessa.signoff.bias import rows_for
        good, more = rows_for(cell, sch, px["pex_rc"], pairs=TYPICAL if short else SHORT_GRID)
        ok &= good
        rows += more
    if sim and cell == "opamp":   # the op-amp's own benches, schematic vs extracted RC netlist
        from ibtessa.cells.opamp import postlayout as opl
        corners = TYPICAL if short else SHORT_GRID
        good, r_ = opl.table(opl.compare({"sch": sch, "pex_rc": px["pex_rc"]}, corners), corners)
        ok &= good
        rows += r_
    return ok, table(rows, cell, ok, t0)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("cell")
    ap.add_argument("--no-sim", action="store_true")
    ap.add_argument("--short", action="store_true", help="post-layout benches at tt 27C only")
    ap.add_argument("--mc", type=int, default=0, help="cap arrays: MC runs for the DNL (e.g. 40)")
    a = ap.parse_args(argv)
    ok, text = signoff(a.cell, sim=not a.no_sim, short=a.short, mc=a.mc)
    print(text)
    out = BUILD / "signoff" / f"{a.cell}_signoff.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text + "\n")
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
