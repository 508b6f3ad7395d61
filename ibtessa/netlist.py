"""Netlist xschem schematics (xschem/<cell>.sch) in batch into build/netlist/<cell>.spice.

The netlist is an LVS-style subcircuit (`.subckt <cell> pins...`) that holds only kit devices;
benches `.include` it and LVS compares the layout against it."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from ibtessa import BUILD, XSCHEM
from ibtessa.sim import PDK_ROOT, SimError, require_tool

XSCHEMRC = PDK_ROOT / "sky130A/libs.tech/xschem/xschemrc"
FORBIDDEN = ("vcvs", "vccs", "cccs", "ccvs")  # ideal elements never allowed inside a cell


def netlist(cell: str, outdir: Path | None = None) -> Path:
    xschem = require_tool("xschem")
    sch = XSCHEM / f"{cell}.sch"
    if not sch.exists():
        raise SimError(f"schematic {sch} not found")
    outdir = outdir or BUILD / "netlist"
    outdir.mkdir(parents=True, exist_ok=True)
    out = outdir / f"{cell}.spice"
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT))
    # run from xschem/ so that local symbols (<cell>.sym) resolve
    proc = subprocess.run(
        [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
         "--tcl", f"set lvs_netlist 1; set top_subckt 1; append XSCHEM_LIBRARY_PATH :{XSCHEM}",
         "-o", str(outdir), "-N", out.name, str(sch)],
        cwd=XSCHEM, capture_output=True, text=True, env=env, timeout=120,
    )
    if proc.returncode != 0 or not out.exists():
        raise SimError(f"xschem failed to netlist {sch}: {proc.stderr.strip()[-400:]}")
    check_kit_only(out)
    return out


def check_kit_only(path: Path) -> None:
    """Refuse a cell netlist with ideal sources, controlled sources or behavioural elements."""
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        s = line.strip().lower()
        if not s or s[0] in "*.+":
            continue
        if s[0] in "vibegfhrlc" or any(f" {w}" in s for w in FORBIDDEN):
            raise SimError(f"{path}:{n}: element '{line.strip()[:40]}' is not a kit device; "
                           "a signed-off cell holds only sky130_fd_pr devices and subcircuits")


def add_junctions(path: Path) -> Path:
    """Copy of a cell netlist with source/drain junction geometry on every fet, so that the
    junction capacitance and leakage are simulated. The LVS netlist from ibtessa.netlist carries
    only L/W/nf, and BSIM4's default junction area is about 1/3 of the drawn one (measured:
    W=35 nf=7 drain Cbd 4.9 fF without, 15.9 fF with ad/pd). Formulas: the kit's xschem symbol
    template (diffusion length 0.29 um per finger side)."""
    path = Path(path)
    out = []
    for line in path.read_text().splitlines():
        m = re.match(r"^(X\S+ .* sky130_fd_pr__[np]fet_01v8 .*)$", line)
        if m and " ad=" not in line:
            w = float(re.search(r" W=([0-9.eE+-]+)", line).group(1))
            nf = int(float(re.search(r" nf=([0-9]+)", line).group(1)))
            wf = w / nf
            nd, ns = (nf + 1) // 2, (nf + 2) // 2
            line += (f" ad={nd * wf * 0.29:.5g} as={ns * wf * 0.29:.5g}"
                     f" pd={2 * nd * (wf + 0.29):.5g} ps={2 * ns * (wf + 0.29):.5g}")
        out.append(line)
    new = path.with_name(path.stem + "_junc.spice")
    new.write_text("\n".join(out) + "\n")
    return new
