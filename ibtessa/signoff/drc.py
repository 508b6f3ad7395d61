"""DRC sign-off: Magic full DRC and the KLayout sky130A_mr deck (FEOL + BEOL on).

magic_drc(gds, top)   -> (count, [messages])   count from `drc list count total` (drc(full))
klayout_drc(gds, top) -> (count, {rule: n})    sky130A_mr.drc with -rd feol=1 -rd beol=1
Zero means zero: callers treat any count > 0 as a failure.
"""
from __future__ import annotations

import collections
import re
import subprocess
import xml.etree.ElementTree as ET
from pathlib import Path

from ibtessa.layout import MAGIC_DIR
from ibtessa.tools import PDK_ROOT, require_tool, run_magic

KL_DECK = PDK_ROOT / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"


class DrcError(RuntimeError):
    pass


def flat_copy(gds, top: str) -> Path:
    """A flattened copy of `top` (klayout.db) beside the GDS: `<stem>_flat.gds`."""
    import klayout.db as db
    gds = Path(gds).resolve()
    ly = db.Layout()
    ly.read(str(gds))
    ly.cell(top).flatten(-1, True)
    out = gds.with_name(gds.stem + "_flat.gds")
    ly.write(str(out))
    return out


def magic_drc(gds, top: str, flat: bool = False) -> tuple[int, list[str]]:
    """flat=True checks a flattened copy: the geometry that is made, every rule of drc(full).
    Used for a cell that holds signed-off blocks as subcells: Magic's hierarchical check reports
    "Can't overlap those layers" along the implant bands of a block's tap rings when that block
    is a subcell (not when it is the top cell, and not on the same shapes flattened; KLayout's
    deck, which is flat, reports nothing there)."""
    gds = Path(gds).resolve()
    if flat:
        gds = flat_copy(gds, top)
    outp = run_magic(MAGIC_DIR / "drc.tcl", dict(GDS=gds, TOP=top), cwd=gds.parent)
    m = re.search(r"^DRCCOUNT (\d+)", outp, re.M)
    if not m:
        raise DrcError(f"Magic DRC of {gds} printed no DRCCOUNT line:\n{outp[-1500:]}")
    msgs = [f"{n} x {msg}" for n, msg in re.findall(r"^DRCWHY (\d+) (.*)$", outp, re.M)]
    count = int(m.group(1))
    if count == 0 and msgs:  # never report zero while messages exist
        count = sum(int(s.split(" x ")[0]) for s in msgs)
    return count, msgs


def klayout_drc(gds, top: str | None = None, threads: int = 2) -> tuple[int, dict]:
    kl = require_tool("klayout")
    if not KL_DECK.exists():
        raise DrcError(f"KLayout deck {KL_DECK} not found")
    gds = Path(gds).resolve()
    report = gds.with_name(gds.stem + "_kl.lyrdb")
    if report.exists():
        report.unlink()
    cmd = [kl, "-b", "-r", str(KL_DECK), "-rd", f"input={gds}", "-rd", f"report={report}",
           "-rd", "feol=1", "-rd", "beol=1", "-rd", f"thr={threads}"]
    if top:
        cmd += ["-rd", f"top_cell={top}"]
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=900)
    if p.returncode != 0 or not report.exists():
        raise DrcError(f"KLayout DRC failed (rc {p.returncode}): {(p.stdout + p.stderr)[-1500:]}")
    return count_lyrdb(report)


def count_lyrdb(report) -> tuple[int, dict]:
    root = ET.parse(str(report)).getroot()
    cnt = collections.Counter()
    for it in root.iter("item"):
        cnt[it.findtext("category", "").strip("'")] += 1
    return sum(cnt.values()), dict(cnt)


if __name__ == "__main__":
    import sys
    g, t = sys.argv[1], sys.argv[2]
    print("magic:", magic_drc(g, t))
    print("klayout:", klayout_drc(g, t))
