"""Netlist-level array compiler: `python -m ibtessa compile --rows R --cols C ...`.

Writes into the output directory (atomically: a temporary sibling directory renamed at the end):
  <cell>.spice for every cell, fpaa_RxC.spice (top, .includes the cells), fpaa_RxC_merged.spice
  (single deck), Makefile (rule that rebuilds the merged deck), fpaa_RxC_config.v (behavioural
  Verilog configuration model), fpaa_RxC_bitmap.json, fpaa_RxC_datasheet.md.
"""
from __future__ import annotations

import argparse
import json
import shutil
import sys
import tempfile
from pathlib import Path

from ibtessa.compiler.array import ArrayError, ArraySpec, cfg_net
from ibtessa.compiler.views import datasheet, spice, verilog


def compile_array(a: ArraySpec, outdir, results=None, junctions: bool = False) -> dict[str, Path]:
    outdir = Path(outdir).resolve()
    outdir.parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(tempfile.mkdtemp(prefix=f".{outdir.name}.tmp", dir=outdir.parent))
    try:
        files = spice.write(a, tmp, junctions=junctions)
        spice.merge(files, tmp / f"{a.top}_merged.spice")
        (tmp / "Makefile").write_text(spice.makefile(a, files))
        (tmp / f"{a.top}_config.v").write_text(verilog.model(a))
        (tmp / f"{a.top}_bitmap.json").write_text(json.dumps(
            {"order": a.bits(), "nets": [cfg_net(b) for b in a.bits()],
             "matrix": a.matrix_switches()}, indent=1))
        (tmp / f"{a.top}_datasheet.md").write_text(datasheet.datasheet(a, results))
        if outdir.exists():
            old = outdir.with_name(outdir.name + ".old")
            if old.exists():
                shutil.rmtree(old)
            outdir.rename(old)
            tmp.rename(outdir)
            shutil.rmtree(old)
        else:
            tmp.rename(outdir)
    except BaseException:
        shutil.rmtree(tmp, ignore_errors=True)
        raise
    return {k: outdir / p.name for k, p in files.items()} | {"merged": outdir / f"{a.top}_merged.spice"}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="ibtessa compile", description="netlist-level FPAA compiler")
    ap.add_argument("--rows", type=int, required=True, help="1..4")
    ap.add_argument("--cols", type=int, required=True, help="1..4")
    ap.add_argument("--cap-bits", type=int, default=4, help="3..5")
    ap.add_argument("--mirror-bits", type=int, default=3, help="2..4")
    ap.add_argument("-o", "--out", required=True, help="output directory, e.g. build/2x2")
    ap.add_argument("--results", help="JSON measurements for the datasheet (else 'not measured')")
    ap.add_argument("--junctions", action="store_true", help="fet junction geometry (simulation copy)")
    args = ap.parse_args(argv)
    try:
        a = ArraySpec(args.rows, args.cols, args.cap_bits, args.mirror_bits)
    except ArrayError as e:
        print(f"ibtessa compile: error: {e}; nothing written", file=sys.stderr)
        return 2
    files = compile_array(a, args.out, args.results, args.junctions)
    print(f"{a.top}: {len(a.bits())} scan bits, {len(files)} files in {Path(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
