"""Release gate: a versioned tarball of compiled views and datasheets into build/release/, refused
while the one list of unmet figures (spec/unmet.toml) holds a row."""
from __future__ import annotations

import subprocess
import sys
import tarfile
from pathlib import Path

from ibtessa import BUILD, ROOT
from ibtessa.spec import load_unmet


def version() -> str:
    try:
        return subprocess.run(["git", "describe", "--tags", "--always", "--dirty"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unversioned"


def release(dirs: list[str], unmet=None, outdir: Path | None = None) -> int:
    unmet = load_unmet() if unmet is None else unmet
    if unmet:
        print(f"ibtessa release: refused: the unmet list holds {len(unmet)} row(s): "
              f"{', '.join(u.id for u in unmet)} (spec/unmet.toml)", file=sys.stderr)
        return 2
    if not dirs:
        print("release gate: the unmet list is empty")
        return 0
    paths = [Path(d) for d in dirs]
    for p in paths:
        if not (p.is_dir() and any(p.glob("*_datasheet.md"))):
            print(f"ibtessa release: error: {p} is not a compiled array directory (no datasheet)",
                  file=sys.stderr)
            return 2
    outdir = outdir or BUILD / "release"
    outdir.mkdir(parents=True, exist_ok=True)
    tar = outdir / f"ibtessa-{version()}.tar.gz"
    with tarfile.open(tar, "w:gz") as t:
        for p in paths:
            t.add(p, arcname=p.name)
    print(f"release: {tar}")
    return 0
