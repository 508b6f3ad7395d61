"""Netlist xschem schematics (xschem/<cell>.sch) in batch into build/netlist/<cell>.spice.

The netlist is an LVS-style subcircuit (`.subckt <cell> pins...`) that holds only kit devices;
benches `.include` it and LVS compares the layout against it."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from ibtessa import BUILD, XSCHEM
from ibtessa.tools import PDK_ROOT, XSCHEMRC, SimError, require_tool

FORBIDDEN = ("vcvs", "vccs", "cccs", "ccvs")  # ideal elements never allowed inside a cell


def netlist(cell: str, outdir: Path | None = None, sch_dir: Path | None = None) -> Path:
    """Netlist <sch_dir or xschem/>/<cell>.sch (symbols resolve from there and from xschem/)."""
    xschem = require_tool("xschem")
    sch_dir = Path(sch_dir or XSCHEM)
    sch = sch_dir / f"{cell}.sch"
    if not sch.exists():
        raise SimError(f"schematic {sch} not found")
    outdir = outdir or BUILD / "netlist"
    outdir.mkdir(parents=True, exist_ok=True)
    out = outdir / f"{cell}.spice"
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT))
    # run from the schematic's folder so that local symbols (<cell>.sym) resolve
    proc = subprocess.run(
        [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
         "--tcl", f"set lvs_netlist 1; set top_subckt 1; append XSCHEM_LIBRARY_PATH :{sch_dir}:{XSCHEM}",
         "-o", str(outdir), "-N", out.name, str(sch)],
        cwd=sch_dir, capture_output=True, text=True, env=env, timeout=120,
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
    template (diffusion length 0.29 um per finger side). Read and written through
    klayout.db.Netlist (ibtessa.spiceio): the copy is the same netlist (spiceio.canonical) with
    ad/as/pd/ps added, in the writer's format (no comments, parameters in name order)."""
    from ibtessa import spiceio
    path = Path(path)
    nl = spiceio.read(path)
    for c in nl.each_circuit():
        for d in c.each_device():
            cls = d.device_class()
            if not (spiceio.is_generic(d) and re.fullmatch(r"sky130_fd_pr__[np]fet_01v8", cls.name)):
                continue
            ps = spiceio.params(d)
            if "ad" in ps:
                continue
            w, nf = ps["W"], int(ps["nf"])
            wf = w / nf
            nd, ns = (nf + 1) // 2, (nf + 2) // 2
            for k, v in (("ad", nd * wf * 0.29), ("as", ns * wf * 0.29),
                         ("pd", 2 * nd * (wf + 0.29)), ("ps", 2 * ns * (wf + 0.29))):
                if not cls.has_parameter(k):
                    cls.add_parameter(spiceio.db.DeviceParameterDefinition(k, "", float("nan")))
                d.set_parameter(k, float(f"{v:.5g}"))
    new = path.with_name(path.stem + "_junc.spice")
    return spiceio.write(nl, new, f"{path.name} with fet junction geometry (ibtessa.netlist.add_junctions)")
