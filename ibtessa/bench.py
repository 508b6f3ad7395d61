"""The bench registry: every block's benches, by name, for any netlist of the block.

A block's `benches.py` defines BLOCK = Block(name, benches, measure):
  * each Bench has a registered name (spec rows name it in `bench`), its ngspice template in
    benches/, and jobs(cond, netlist=None) -> [Job]: the decks for the conditions, with the
    schematic netlist by default or any other netlist of the cell (an extracted one);
  * measure(cond, results) turns {bench name: [Result]} into Measurements; the spec checker, not
    the bench, decides pass or fail.
The spec checker, plots, sign-off (post-layout) and calibration all build their decks through
these jobs functions."""
from __future__ import annotations

import importlib
from dataclasses import dataclass
from typing import Callable

from ibtessa.tools import SimError

# the blocks, named after the cell each one makes (package ibtessa/cells/<name>/)
BLOCKS = ("transconductor", "opamp", "cap_array", "transmission_gate", "constant_gm_bias",
          "scan_chain", "cab")


@dataclass(frozen=True)
class Bench:
    name: str
    template: str
    jobs: Callable


@dataclass(frozen=True)
class Block:
    name: str
    benches: tuple
    measure: Callable
    workers: int = 3

    def bench(self, name: str) -> Bench:
        for b in self.benches:
            if b.name == name:
                return b
        raise SimError(f"block '{self.name}' has no bench '{name}'")


def block(name: str) -> Block:
    if name not in BLOCKS:
        raise SimError(f"unknown block '{name}'; known: {', '.join(BLOCKS)}")
    return importlib.import_module(f"ibtessa.cells.{name}.benches").BLOCK


def registry() -> dict[str, tuple[str, Bench]]:
    """bench name -> (block name, Bench), over every block."""
    out = {}
    for b in BLOCKS:
        for be in block(b).benches:
            out[be.name] = (b, be)
    return out


def block_jobs(name: str, cond, netlist=None) -> dict[str, list]:
    """{bench name: [Job]} of every bench of a block (rendered, not run)."""
    return {be.name: be.jobs(cond, netlist) for be in block(name).benches}


def measure_block(name: str, cond, netlist=None) -> list:
    """Run every bench of a block in one pool and return the block's Measurements."""
    from ibtessa.sim import run
    blk = block(name)
    jobs = block_jobs(name, cond, netlist)
    flat = [j for js in jobs.values() for j in js]
    res = iter(run(flat, workers=blk.workers))
    return list(blk.measure(cond, {k: [next(res) for _ in js] for k, js in jobs.items()}))


def short_conditions(name: str):
    """The conditions CI's short form runs a block at (spec --short)."""
    from ibtessa.conditions import Conditions
    return Conditions(short=True, mc=10)


def rendered_decks(blocks=BLOCKS) -> dict[str, str]:
    """{job name: deck text} of every bench of the blocks at the short conditions, with the
    project root written as <ROOT> and the kit as <PDK_ROOT> (a test holds these against
    tests/cases/decks/)."""
    from ibtessa import ROOT
    from ibtessa.sim import render
    from ibtessa.tools import PDK_ROOT
    out = {}
    for b in blocks:
        for jobs in block_jobs(b, short_conditions(b)).values():
            for j in jobs:
                out[j.name] = render(j).replace(str(ROOT), "<ROOT>").replace(str(PDK_ROOT), "<PDK_ROOT>")
    return out


def write_decks(outdir) -> int:
    """Write rendered_decks() as <job>.sp into outdir (replacing what is there)."""
    from pathlib import Path
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    for old in outdir.glob("*.sp"):
        old.unlink()
    decks = rendered_decks()
    for name, text in decks.items():
        (outdir / f"{name}.sp").write_text(text)
    return len(decks)


if __name__ == "__main__":
    import sys
    if sys.argv[1:2] != ["--write-decks"] or len(sys.argv) != 3:
        print("usage: python3 -m ibtessa.bench --write-decks DIR", file=sys.stderr)
        sys.exit(2)
    print(f"{write_decks(sys.argv[2])} decks written to {sys.argv[2]}")
