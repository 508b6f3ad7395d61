"""Layout of the CAB `cab_m<M>_c<C>` (issue 14): the compiler's CAB subcircuit composed from the
signed-off block layouts by ibtessa.compose (placed and wired from the CAB's own netlist, so LVS
matches by construction).

Floorplan (two rows about one routing channel, ibtessa.compose):
  row A (below the channel, pins facing up): the three transconductors (turned);
  row B (above, pins facing down): op-amp, capacitor arrays, the CAB's routing logic (inverters
         and a NOR, one generated cell);
  the transmission gates in stacks as tall as the row's blocks, each stack given to the
  narrower row; row-B slots in barycentric order of the row-A blocks they share nets with.
The CAB's pins are met3 track ends on its left edge (in the channel band), where the array
reaches them.

    python3 -m ibtessa.cells.cab.layout [--mirror-bits 3] [--cap-bits 4]  -> build/layout/<cab>.gds
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from ibtessa import BUILD
from ibtessa.compiler.array import ArraySpec
from ibtessa.compose import LEAF_GAP, STACK_GAP, compose

MAX_STACK = 3            # transmission gates per stack: every pin of the upper ones is reached by a
                         # met4 column passing over the lower ones (a stack of six ran out of columns)

PIN_EDGE = "left"                    # every CAB pin at the left end of its channel track: one
                                     # edge for the array to reach (ibtessa.compiler.views.layout)


def schematic(a: ArraySpec, outdir: Path | None = None) -> Path:
    """The compiler's netlists of the CAB and the cells under it, merged into one deck: the LVS
    reference and the source of the connectivity."""
    from ibtessa.compiler.views import spice
    outdir = Path(outdir or BUILD / "signoff" / a.cab / "sch")
    files = spice.write(a, outdir)
    top_level = (a.top, a.chain, a.matrix, a.bias_tree)
    return spice.merge({c: p for c, p in files.items() if c not in top_level}, outdir / f"{a.cab}.spice")


def leaf_gds(cell: str) -> Path:
    """The signed-off layout of a block, by cell name."""
    from ibtessa.signoff.flow import generate
    gds, top = generate(cell)
    assert top == cell, (top, cell)
    return gds


def plan(a: ArraySpec):
    """The CAB's floorplan: (row A slots, row B slots). Row A: the transconductors (turned so
    that their pins face the channel); row B: op-amp, capacitor arrays, routing logic; the
    transmission gates in stacks as tall as each row's blocks, dealt to the narrower row."""
    def split(insts, sizes):
        switch = lambda c: c.startswith("transmission_gate")   # noqa: E731 (any sized variant)
        known = {a.gm_cell, "opamp", a.cap_cell, f"{a.cab}_devices"}
        odd = [i.cell for i in insts if i.cell not in known and not switch(i.cell)]
        if odd:
            raise ValueError(f"{a.cab}: no place in the floorplan for {odd}")
        row_a = [[i] for i in insts if i.cell == a.gm_cell]
        for (i,) in row_a:      # turned so that their pin edge faces the channel
            i.turn = True
        row_b = ([[i] for i in insts if i.cell == "opamp"] + [[i] for i in insts if i.cell == a.cap_cell]
                 + [[i] for i in insts if i.cell == f"{a.cab}_devices"])
        tgs = [i for i in insts if switch(i.cell)]
        if not tgs:
            return row_a, row_b
        tw, th = sizes[tgs[0].cell]
        width = lambda row: sum(max(sizes[i.cell][0] for i in s) + LEAF_GAP for s in row)  # noqa: E731
        height = lambda row: max(max(sizes[i.cell][1] for i in s) for s in row)  # noqa: E731
        per = {id(r): max(1, min(MAX_STACK, int((height(r) + STACK_GAP) // (th + STACK_GAP))))
               for r in (row_a, row_b)}
        while tgs:
            r = min((row_a, row_b), key=width)
            r.append(tgs[:per[id(r)]])
            tgs = tgs[per[id(r)]:]
        return row_a, row_b
    return split


def build(mirror_bits: int = 3, cap_bits: int = 4, out: Path | None = None) -> tuple[Path, str]:
    """Generate the CAB layout; returns (gds, top cell name)."""
    a = ArraySpec(1, 1, cap_bits=cap_bits, mirror_bits=mirror_bits)
    return compose(schematic(a), a.cab, plan(a), leaf_gds, out, pin_edge=PIN_EDGE)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--mirror-bits", type=int, default=3)
    ap.add_argument("--cap-bits", type=int, default=4)
    args = ap.parse_args(argv)
    gds, cab = build(args.mirror_bits, args.cap_bits)
    meta = json.loads(gds.with_suffix(".json").read_text())
    print(f"{gds}: {cab} {meta['width_um']:.1f} x {meta['height_um']:.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
