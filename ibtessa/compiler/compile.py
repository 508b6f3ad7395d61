"""Netlist-level array compiler: `python -m ibtessa compile --rows R --cols C ...`.

Writes into the output directory (a temporary directory first, moved in at the end), which must
be new, empty, or marked as the compiler's own by an earlier run (.ibtessa-output lists the files
it wrote; only those are ever replaced or removed):
  <cell>.spice for every cell, fpaa_RxC.spice (top, .includes the cells), fpaa_RxC_merged.spice
  (single deck), Makefile (rule that rebuilds the merged deck), fpaa_RxC_config.v (behavioural
  Verilog configuration model), fpaa_RxC_bitmap.json, fpaa_RxC_datasheet.md.
"""
from __future__ import annotations

import argparse
import json
import os
import shutil
import sys
import tempfile
from pathlib import Path

from ibtessa.compiler.array import ArrayError, ArraySpec, cfg_net
from ibtessa.compiler.views import datasheet, spice, verilog
from ibtessa.tools import SimError, check_pdk


MARKER = ".ibtessa-output"


class CompileError(ValueError):
    """A bad input of the compiler (one line naming it; the command exits 2, nothing written)."""


class OutputError(CompileError):
    """The output path cannot be used without losing something the compiler did not write."""


def _marked_files(outdir: Path) -> list[str] | None:
    """Names listed in the marker of a directory the compiler wrote earlier; None if unmarked."""
    m = outdir / MARKER
    if not m.is_file():
        return None
    try:
        d = json.loads(m.read_text())
        files = d["files"]
        assert d.get("writer") == "ibtessa compile" and all(isinstance(f, str) and "/" not in f for f in files)
    except Exception:
        raise OutputError(f"{outdir}: marker file {MARKER} is unreadable; refusing to write there "
                          "(remove the directory yourself, or choose another -o)") from None
    return files


def check_output(outdir) -> list[str] | None:
    """Refuse (OutputError naming the path) an output path that is not a directory the compiler
    may write: it must not exist, be an empty directory, or be a directory marked by an earlier
    compile. Returns the files the marker lists (None: new or empty)."""
    outdir = Path(outdir)
    if outdir.is_symlink() and not outdir.exists():
        raise OutputError(f"output path {outdir} is a dangling symbolic link")
    if not outdir.exists():
        for p in outdir.parents:
            if p.exists():
                if not p.is_dir():
                    raise OutputError(f"output path {outdir}: {p} is not a directory")
                break
        return None
    if not outdir.is_dir():
        raise OutputError(f"output path {outdir} exists and is not a directory; "
                          "-o names a directory (new, or written by an earlier compile)")
    mine = _marked_files(outdir)
    if mine is None and any(outdir.iterdir()):
        raise OutputError(f"output directory {outdir} is not empty and was not written by "
                          f"ibtessa compile (no {MARKER}); refusing to write there")
    return mine


def _umask() -> int:
    m = os.umask(0o022)
    os.umask(m)
    return m


def compile_array(a: ArraySpec, outdir, results=None, junctions: bool = False,
                  extra: dict[str, str | bytes] | None = None, layout: bool = False) -> dict[str, Path]:
    """Compile array `a` into `outdir`. Output safety: the views are written into a temporary
    directory first; `outdir` must be new, empty, or marked (file .ibtessa-output, listing the
    files) by an earlier compile; only files that compile wrote are replaced or removed, anything
    else is left alone. A refusal raises OutputError before anything is written. `extra`: more
    files {name: text or bytes} written (and marked) with the views."""
    outdir = Path(os.path.abspath(outdir))
    mine = check_output(outdir) or []
    if results:
        rp = Path(results)
        if not rp.is_file():
            raise CompileError(f"results file {rp} not found")
        try:
            datasheet.load_results(rp)
        except (ValueError, KeyError, TypeError, AttributeError) as e:
            raise CompileError(f"results file {rp} is not a results JSON ({type(e).__name__}: {e})") from None
    outdir.parent.mkdir(parents=True, exist_ok=True)
    existed = outdir.exists()
    tmp = Path(tempfile.mkdtemp(prefix=f".{outdir.name}.tmp", dir=outdir if existed else outdir.parent))
    os.chmod(tmp, 0o777 & ~_umask())
    try:
        files = spice.write(a, tmp, junctions=junctions)
        spice.merge(files, tmp / f"{a.top}_merged.spice")
        (tmp / "Makefile").write_text(spice.makefile(a, files))
        (tmp / f"{a.top}_config.v").write_text(verilog.model(a))
        (tmp / f"{a.top}_bitmap.json").write_text(json.dumps(
            {"order": a.bits(), "nets": [cfg_net(b) for b in a.bits()],
             "matrix": a.matrix_switches()}, indent=1))
        area = None
        if layout:      # GDS (the whole hierarchy, built in build/layout/<top>/) and its LEF
            from ibtessa.compiler.views import layout as gds_view
            from ibtessa.compiler.views import lef
            gds, top = gds_view.array_gds(a)
            shutil.copy(gds, tmp / f"{a.top}.gds")
            lef.write(gds, top, tmp / f"{a.top}.lef")
            meta = json.loads(gds.with_suffix(".json").read_text())
            area = (meta["width_um"], meta["height_um"])
        (tmp / f"{a.top}_datasheet.md").write_text(datasheet.datasheet(a, results or datasheet.DEFAULT_RESULTS,
                                                                       array_area=area))
        for n, data in (extra or {}).items():      # further views of the caller (configure)
            (tmp / n).write_bytes(data if isinstance(data, bytes) else data.encode())
        names = sorted(p.name for p in tmp.iterdir())
        (tmp / MARKER).write_text(json.dumps({"writer": "ibtessa compile", "array": a.tag,
                                              "files": names}, indent=1) + "\n")
        if not existed:
            tmp.rename(outdir)
        else:
            clash = sorted(n for n in names if n not in mine and os.path.lexists(outdir / n))
            if clash:
                raise OutputError(f"output directory {outdir}: {outdir / clash[0]} was not written "
                                  "by ibtessa compile and would be overwritten; refusing")
            for n in names + [MARKER]:
                os.replace(tmp / n, outdir / n)
            for n in set(mine) - set(names):       # own files of an earlier run, no longer written
                p = outdir / n
                if p.is_file() and not p.is_symlink():
                    p.unlink()
            tmp.rmdir()
    except BaseException:
        shutil.rmtree(tmp, ignore_errors=True)
        raise
    return {k: outdir / p.name for k, p in files.items()} | {"merged": outdir / f"{a.top}_merged.spice"}


def main(argv: list[str] | None = None) -> int:
    from ibtessa.cli import Parser
    ap = Parser(prog="ibtessa compile", description="netlist-level FPAA compiler")
    ap.add_argument("--rows", type=int, required=True, help="1..4")
    ap.add_argument("--cols", type=int, required=True, help="1..4")
    ap.add_argument("--cap-bits", type=int, default=4, help="3..5")
    ap.add_argument("--mirror-bits", type=int, default=3, help="2..4")
    ap.add_argument("-o", "--out", required=True, help="output directory, e.g. build/2x2")
    ap.add_argument("--results", help="JSON measurements for the datasheet (default: the last "
                    "`make spec` / `make spec-full`, reports/spec_results.json)")
    ap.add_argument("--junctions", action="store_true", help="fet junction geometry (simulation copy)")
    ap.add_argument("--layout", action="store_true", help="also the GDS (whole hierarchy) and LEF of the "
                    "array (minutes: every block's layout is generated)")
    args = ap.parse_args(argv)
    try:
        a = ArraySpec(args.rows, args.cols, args.cap_bits, args.mirror_bits)
    except ArrayError as e:
        print(f"ibtessa compile: error: {e}; nothing written", file=sys.stderr)
        return 2
    try:
        check_pdk()
        files = compile_array(a, args.out, args.results, args.junctions, layout=args.layout)
    except (CompileError, SimError) as e:
        print(f"ibtessa compile: error: {e}; nothing written", file=sys.stderr)
        return 2
    print(f"{a.top}: {len(a.bits())} scan bits, {len(files)} files in {Path(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
