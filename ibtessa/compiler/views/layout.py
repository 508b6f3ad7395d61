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
    files = spice.write(a, outdir)
    return spice.merge(files, outdir / f"{a.top}_merged.spice")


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


if __name__ == "__main__":
    import sys
    r, c = (int(x) for x in (sys.argv[1:3] if len(sys.argv) > 2 else (1, 1)))
    print(array_gds(ArraySpec(r, c)))
