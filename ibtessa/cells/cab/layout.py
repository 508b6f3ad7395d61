"""Layout of the CAB `cab_m<M>_c<C>` (issue 14): the compiler's CAB subcircuit composed from the
signed-off block layouts by ibtessa.compose (placed and wired from the CAB's own netlist, so LVS
matches by construction).

Floorplan (two rows about one routing channel, ibtessa.compose):
  row A (below the channel, pins facing up): the three transconductors;
  row B (above, pins facing down): op-amp, capacitor arrays, transmission gates stacked three
         high, the CAB's routing logic (inverters and a NOR, one generated cell); slots in
         barycentric order of the transconductors they serve.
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
from ibtessa.compose import compose

TG_STACK = 3                         # transmission gates stacked per row-B slot
PIN_EDGE = "left"                    # every CAB pin at the left end of its channel track: one
                                     # edge for the array to reach (ibtessa.compiler.views.layout)


def schematic(a: ArraySpec, outdir: Path | None = None) -> Path:
    """The compiler's netlists of the CAB and the cells under it, merged into one deck: the LVS
    reference and the source of the connectivity."""
    from ibtessa.compiler.views import spice
    outdir = Path(outdir or BUILD / "signoff" / a.cab / "sch")
    files = spice.write(a, outdir)
    cells = (a.gm_cell, "opamp", a.cap_cell, "transmission_gate", a.cab)
    return spice.merge({c: files[c] for c in cells}, outdir / f"{a.cab}.spice")


def leaf_gds(cell: str) -> Path:
    """The signed-off layout of a block, by cell name."""
    from ibtessa.signoff.flow import generate
    gds, top = generate(cell)
    assert top == cell, (top, cell)
    return gds


def plan(a: ArraySpec):
    """The CAB's floorplan: (row A slots, row B slots)."""
    def split(insts):
        known = {a.gm_cell, "opamp", a.cap_cell, "transmission_gate", f"{a.cab}_devices"}
        odd = [i.cell for i in insts if i.cell not in known]
        if odd:
            raise ValueError(f"{a.cab}: no place in the floorplan for {odd}")
        row_a = [[i] for i in insts if i.cell == a.gm_cell]
        tgs = [i for i in insts if i.cell == "transmission_gate"]
        row_b = ([[i] for i in insts if i.cell == "opamp"] + [[i] for i in insts if i.cell == a.cap_cell]
                 + [tgs[k:k + TG_STACK] for k in range(0, len(tgs), TG_STACK)]
                 + [[i] for i in insts if i.cell == f"{a.cab}_devices"])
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
