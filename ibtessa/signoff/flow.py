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
from ibtessa.layout.common import LAYOUT_BUILD

GENERATORS = {}


def generate(cell: str) -> tuple[Path, str]:
    """Build the layout of `cell`; returns (gds, top cell name)."""
    if cell == "transmission_gate":
        from ibtessa.layout import transmission_gate as m
        return m.build(), cell
    if cell.startswith("cap_array"):
        from ibtessa.layout import cap_array as m
        return m.build_cell(cell)
    raise SystemExit(f"no layout generator for cell '{cell}'")


FULL_CORNERS = (("tt", 27.0), ("ss", -40.0), ("ss", 125.0), ("ff", -40.0), ("ff", 125.0),
                ("sf", -40.0), ("fs", -40.0))


def switch_ron(netlists: dict[str, Path], corners=FULL_CORNERS, vdd=1.8) -> dict:
    """Ron (max over Vin 0.6..1.2 V) of the transmission gate with each netlist
    (benches/switch_ron.sp.j2 takes the netlist path as {{netlist.transmission_gate}})."""
    from ibtessa.cells import switch as sw
    from ibtessa.sim import Job, run
    jobs, keys = [], []
    for tag, path in netlists.items():
        for corner, temp in corners:
            jobs.append(Job(bench="switch_ron.sp.j2", name=f"signoff_ron_{tag}_{corner}_{temp:g}",
                            corner=corner, temp=temp, vdd=vdd,
                            params=dict(vin_min=sw.VIN_MIN_V, vin_max=sw.VIN_MAX_V),
                            netlist={"transmission_gate": Path(path).resolve()}))
            keys.append((tag, corner, temp))
    res = run(jobs, workers=3)
    return {k: r.meas for k, r in zip(keys, res)}


def cap_codes(cell: str, netlists: dict[str, Path], corner="tt", temp=27.0) -> dict:
    """C(a,b) per code with each netlist (benches/cap_array_ac.sp.j2) -> {tag: (cab_fF, dnl, inl)}."""
    from ibtessa.cells import cap_array as ca
    from ibtessa.sim import Job, run
    nb = {ca.cell_name(n): n for n in ca.NBITS_SUPPORTED}[cell]
    jobs = [Job(bench="cap_array_ac.sp.j2", name=f"signoff_cap_{cell}_{tag}_{corner}_{temp:g}",
                corner=corner, temp=temp, vdd=1.8,
                params=dict(cell=cell, nbits=nb, freq=ca.F_MEAS_HZ, vcm=ca.V_CM),
                netlist={"cap_array": Path(p).resolve()}) for tag, p in netlists.items()]
    res = run(jobs, workers=3)
    out = {}
    for tag, r in zip(netlists, res):
        cab, _ = ca.parse_caps(r.log, nb)
        dnl, inl, lsb = ca.dnl_inl(cab)
        out[tag] = (cab[0] * 1e15, dnl[0], inl[0])
    return out


def cap_mc(cell: str, netlists: dict[str, Path], nmc: int = 40, seed: int = 1000) -> dict:
    """Fixed-seed MC DNL (tt_mm, 27 C) with each netlist, as ibtessa.cells.cap_array.run_mc does
    for the schematic (benches/cap_array_mc.sp.j2; same seeds)."""
    import numpy as np
    from ibtessa.cells import cap_array as ca
    from ibtessa.sim import Job, run
    nb = {ca.cell_name(n): n for n in ca.NBITS_SUPPORTED}[cell]
    out = {}
    for tag, path in netlists.items():
        nj = min(3, nmc)
        chunks = [list(range(i, nmc, nj)) for i in range(nj)]
        js = [Job(bench="cap_array_mc.sp.j2", name=f"signoff_capmc_{cell}_{tag}_{nmc}_{i}",
                  corner="tt_mm", temp=27.0, vdd=1.8, seed=seed, nmc=nmc,
                  params=dict(cell=cell, nbits=nb, freq=ca.F_MEAS_HZ, vcm=ca.V_CM, runs=ch),
                  netlist={"cap_array": Path(path).resolve()}) for i, ch in enumerate(chunks)]
        res = run(js, workers=3)
        cab = np.full((nmc, 2 ** nb), np.nan)
        for r in res:
            c, _ = ca.parse_caps(r.log, nb)
            for i in r.job.params["runs"]:
                cab[i] = c[i]
        dnl, inl, _ = ca.dnl_inl(cab)
        out[tag] = (float(np.nanmax(np.abs(dnl))), float(np.nanmax(np.abs(inl))), nmc)
    return out


def signoff(cell: str, sim: bool = True, short: bool = False, mc: int = 0) -> tuple[bool, str]:
    from ibtessa.signoff.drc import klayout_drc, magic_drc
    from ibtessa.signoff.lvs import lvs
    from ibtessa.signoff.pex import pex, stats
    from ibtessa.netlist import netlist

    rows, ok = [], True
    t0 = time.time()
    gds, top = generate(cell)
    rows.append(("generate", str(gds.relative_to(BUILD.parent)), f"{time.time() - t0:.1f} s"))
    n, msgs = magic_drc(gds, top)
    ok &= n == 0
    rows.append(("DRC Magic drc(full)", f"{n} errors", "; ".join(msgs[:5]) or "-"))
    n, per = klayout_drc(gds, top)
    ok &= n == 0
    rows.append(("DRC KLayout sky130A_mr feol+beol", f"{n} errors",
                 ", ".join(f"{k}:{v}" for k, v in per.items()) or "-"))
    sch = netlist(cell)
    r = lvs(gds, cell, sch, top=top)
    ok &= r.clean
    note = "; ".join(r.details[:3]) or str(r.out.relative_to(BUILD.parent))
    if r.dummies_dropped:
        note += f" ({r.dummies_dropped} shorted MiM dummies dropped)"
    rows.append(("LVS netgen", r.verdict, note))
    px = pex(gds, cell, sch, top=top)
    st = stats(px["pex_rc"])
    rows.append(("PEX RC (flat, extresist)", f"{st['R']} R, {st['C']} C, {st['X']} devices",
                 str(px["pex_rc"].relative_to(BUILD.parent))))
    if sim and cell == "transmission_gate":
        from ibtessa.cells.switch import add_junctions
        nls = {"sch": add_junctions(sch), "pex_rc": px["pex_rc"]}
        corners = (("tt", 27.0),) if short else FULL_CORNERS
        m = switch_ron(nls, corners=corners)
        for corner, temp in corners:
            a, b = m[("sch", corner, temp)], m[("pex_rc", corner, temp)]
            ra, rb = a["ron_max_kohm"], b["ron_max_kohm"]
            ok &= rb <= 2.0
            rows.append((f"Ron max {corner} {temp:g}C 1.8V (kOhm)", f"sch {ra:.3f} / post-layout {rb:.3f}",
                         f"{100 * (rb / ra - 1):+.1f} %, limit 2.0"))
            rows.append((f"qinj {corner} {temp:g}C (fC)",
                         f"sch {a['qinj_fc']:.2f} / post-layout {b['qinj_fc']:.2f}", ""))
    if sim and cell.startswith("cap_array"):
        from ibtessa.cells.switch import add_junctions
        m = cap_codes(cell, {"sch": add_junctions(sch), "pex_rc": px["pex_rc"]})
        for tag, (cab, dnl, inl) in m.items():
            rows.append((f"C(a,b) {tag} tt 27C", f"code1 {cab[1]:.1f} fF, full {cab[-1]:.1f} fF",
                         f"max|DNL| {abs(dnl).max():.4f} LSB, max|INL| {abs(inl).max():.4f} LSB"))
    if sim and mc and cell.startswith("cap_array"):
        from ibtessa.cells.switch import add_junctions
        m = cap_mc(cell, {"sch": add_junctions(sch), "pex_rc": px["pex_rc"]}, nmc=mc)
        for tag, (dnl, inl, n) in m.items():
            ok &= dnl < 0.25
            rows.append((f"DNL MC {tag} tt_mm 27C", f"max|DNL| {dnl:.4f} LSB ({n} runs)",
                         f"max|INL| {inl:.4f} LSB; limit DNL 0.25"))
    w = max(len(r[0]) for r in rows)
    text = "\n".join(f"{a:<{w}}  {b:<36}  {c}" for a, b, c in rows)
    text += f"\nSIGNOFF {cell}: {'PASS' if ok else 'FAIL'}  ({time.time() - t0:.0f} s)"
    return ok, text


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("cell")
    ap.add_argument("--no-sim", action="store_true")
    ap.add_argument("--short", action="store_true", help="post-layout Ron at tt 27C only")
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
