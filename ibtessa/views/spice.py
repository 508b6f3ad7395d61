"""SPICE view: one file per cell, the top netlist that includes them, and a merged single deck."""
from __future__ import annotations

import shutil
from pathlib import Path

from ibtessa import array
from ibtessa.array import ArraySpec
from ibtessa.cells import scan_chain, transconductor

XSCHEM_CELLS = ("opamp", "transmission_gate", "constant_gm_bias")


def _fix_junctions(path: Path) -> None:
    from ibtessa.netlist import add_junctions
    j = add_junctions(path)
    j.replace(path)


def write(a: ArraySpec, outdir: Path, junctions: bool = False) -> dict[str, Path]:
    """Write every cell netlist of array `a` into `outdir`; returns {cell: path} (top last)."""
    from ibtessa.netlist import check_kit_only, netlist
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    files: dict[str, Path] = {}
    for cell in XSCHEM_CELLS + (a.cap_cell,):
        files[cell] = netlist(cell, outdir=outdir)
    if a.mirror_bits == transconductor.MIRROR_BITS:
        files[a.gm_cell] = netlist("transconductor", outdir=outdir)
    else:
        p = outdir / f"{a.gm_cell}.spice"
        p.write_text(array.transconductor_variant(a.mirror_bits))
        check_kit_only(p)
        files[a.gm_cell] = p
    for name, text in ((a.cab, array.cab_spice(a)), (a.bias_tree, array.bias_tree_spice(a)),
                       (a.matrix, array.matrix_spice(a))):
        p = outdir / f"{name}.spice"
        p.write_text(text)
        check_kit_only(p)
        files[name] = p
    n = len(a.bits())
    files[a.chain] = scan_chain.write_spice(n, outdir)
    if junctions:
        for cell, p in files.items():
            if cell != a.chain:
                _fix_junctions(p)
    # the top includes the cells by file name (relative to the top file's directory)
    top = outdir / f"{a.top}.spice"
    top.write_text(array.top_spice(a, [p.name for p in files.values()]))
    files[a.top] = top
    return files


def merge(files: dict[str, Path], out: Path) -> Path:
    """Single deck: every cell file then the top subckt without its .include lines."""
    parts = []
    for cell, p in files.items():
        text = p.read_text()
        lines = [l for l in text.splitlines() if not l.lower().startswith(".include")]
        parts.append(f"* ---- {p.name}\n" + "\n".join(lines) + "\n")
    out.write_text("".join(parts))
    return out


MAKEFILE = """# Merge the per-cell SPICE files of {top} into one deck (same result as ibtessa.views.spice.merge)
CELLS := {cells}
{top}_merged.spice: $(CELLS) {top}.spice
\t( for f in $(CELLS); do echo "* ---- $$f"; cat $$f; done; echo "* ---- {top}.spice"; grep -iv '^\\.include' {top}.spice ) > $@
"""


def makefile(a: ArraySpec, files: dict[str, Path]) -> str:
    cells = " ".join(p.name for c, p in files.items() if c != a.top)
    return MAKEFILE.format(top=a.top, cells=cells)
