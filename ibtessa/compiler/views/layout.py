"""GDS view of the array (issue 15): `fpaa_<R>x<C>` composed from the compiled netlist by
ibtessa.compose, each composite cell from its own subcircuit, so LVS matches by construction.

Cells and where their layouts come from:
  cab_m<M>_c<C>          ibtessa/cells/cab/layout.py (pins on its left edge)
  bias_tree_<N>          composed here: its N bias_branch cells in one row (pins on its left edge)
  switch_matrix_<R>x<C>  composed here: its transmission gates stacked in slots (pins left)
  scan_chain_<N>         ibtessa/cells/scan_chain/layout.py (standard cells from the kit)
  constant_gm_bias       its block's layout.py (through ibtessa.signoff.flow.generate)
Top: row A (below the channel) holds the bias core, the bias tree, the switch matrix and the
scan chain; row B (above) the CABs; every leaf turned so that its pin edge faces the channel.

    array_gds(ArraySpec(1, 1), outdir) -> (gds, top cell)
"""
from __future__ import annotations

from pathlib import Path

from ibtessa import BUILD
from ibtessa.compiler.array import ArraySpec
from ibtessa.compose import compose

TG_STACK = 4          # transmission gates stacked per slot in the switch matrix


def schematic(a: ArraySpec, outdir: Path | None = None) -> Path:
    """The compiled array merged into one deck: the LVS reference of every composed cell."""
    from ibtessa.compiler.views import spice
    outdir = Path(outdir or BUILD / "signoff" / a.top / "sch")
    from ibtessa.cells.scan_chain.layout import DOUT_BUF_CELL, FLOP_CELL, kit_subckt
    files = spice.write(a, outdir)
    merged = spice.merge(files, outdir / f"{a.top}_merged.spice")
    # the kit's own subckts of the standard cells first, so that LVS compares their transistors
    # (as the scan chain's own sign-off does, ibtessa.cells.scan_chain.layout.lvs_schematic)
    merged.write_text(kit_subckt(FLOP_CELL) + kit_subckt(DOUT_BUF_CELL) + merged.read_text())
    return merged


def _row_a_only(insts, sizes=None):
    return [[i] for i in insts], []


def _stacks(insts, sizes=None):
    return [], [insts[k:k + TG_STACK] for k in range(0, len(insts), TG_STACK)]


def _top_plan(a: ArraySpec):
    def plan(insts, sizes=None):
        for i in insts:
            i.turn = True
        cabs = [i for i in insts if i.cell == a.cab]
        rest = [i for i in insts if i.cell != a.cab]
        return [[i] for i in rest], [[i] for i in cabs]
    return plan


def leaf_gds_for(a: ArraySpec, sch: Path, outdir: Path):
    """leaf_gds(cell name) -> GDS path, for every cell of the array."""
    def leaf_gds(name: str) -> Path:
        if name == a.cab:
            from ibtessa.cells.cab import layout as cab
            return cab.build(a.mirror_bits, a.cap_bits)[0]
        if name == a.bias_tree:
            return compose(sch, name, _row_a_only, leaf_gds, outdir / f"{name}.gds", pin_edge="left")[0]
        if name == a.matrix:
            return compose(sch, name, _stacks, leaf_gds, outdir / f"{name}.gds", pin_edge="left")[0]
        from ibtessa.signoff.flow import generate
        gds, top = generate(name)
        if top != name:
            raise RuntimeError(f"layout of {name} came out as cell {top}")
        return gds
    return leaf_gds


def array_gds(a: ArraySpec, outdir: Path | None = None) -> tuple[Path, str]:
    outdir = Path(outdir or BUILD / "layout" / a.top)
    outdir.mkdir(parents=True, exist_ok=True)
    sch = schematic(a)
    return compose(sch, a.top, _top_plan(a), leaf_gds_for(a, sch, outdir), outdir / f"{a.top}.gds")


def signoff(a: ArraySpec) -> tuple[bool, str]:
    """Generate the array's layout, then DRC (KLayout deck; Magic drc(full) on the flattened
    cell) and LVS against the compiled netlist; (ok, table text)."""
    import json
    import time
    from ibtessa.signoff.drc import klayout_drc, magic_drc
    from ibtessa.signoff.lvs import lvs
    rows, t0 = [], time.time()
    gds, top = array_gds(a)
    meta = json.loads(gds.with_suffix(".json").read_text())
    rows.append(("generate", f"{meta['width_um']:.1f} x {meta['height_um']:.1f} um", f"{time.time() - t0:.0f} s"))
    n_kl, per = klayout_drc(gds, top)
    rows.append(("DRC KLayout sky130A_mr feol+beol", f"{n_kl} errors", ", ".join(f"{k}:{v}" for k, v in per.items()) or "-"))
    n_mg, msgs = magic_drc(gds, top, flat=True)
    rows.append(("DRC Magic drc(full) (flattened)", f"{n_mg} errors", "; ".join(msgs[:3]) or "-"))
    r = lvs(gds, top, schematic(a))
    rows.append(("LVS netgen", r.verdict, "; ".join(r.details[:3]) or "-"))
    ok = n_kl == 0 and n_mg == 0 and r.clean
    w = max(len(x[0]) for x in rows)
    text = "\n".join(f"{x:<{w}}  {y:<24}  {z}" for x, y, z in rows)
    return ok, text + f"\nSIGNOFF {top}: {'PASS' if ok else 'FAIL'}  ({time.time() - t0:.0f} s)"


def main(argv=None) -> int:
    """python3 -m ibtessa.compiler.views.layout RxC [--cap-bits N] [--mirror-bits N]: sign-off of
    one array size (exit 1 on a DRC error or an LVS difference)."""
    import argparse
    import sys
    from ibtessa.compiler.array import ArrayError
    ap = argparse.ArgumentParser(description=main.__doc__)
    ap.add_argument("size", help="RxC, e.g. 2x2")
    ap.add_argument("--cap-bits", type=int, default=4)
    ap.add_argument("--mirror-bits", type=int, default=3)
    args = ap.parse_args(argv)
    try:
        r, c = (int(x) for x in args.size.lower().split("x"))
        a = ArraySpec(r, c, args.cap_bits, args.mirror_bits)
    except (ValueError, ArrayError) as e:
        print(f"ibtessa layout: error: size {args.size!r}: {e}", file=sys.stderr)
        return 2
    ok, text = signoff(a)
    print(text)
    out = BUILD / "signoff" / f"{a.top}_c{a.cap_bits}_m{a.mirror_bits}_signoff.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text + "\n")
    return 0 if ok else 1


if __name__ == "__main__":
    import sys
    sys.exit(main())
