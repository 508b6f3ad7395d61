"""The tools and the kit: PDK_ROOT and the kit files the flow reads, tool checks, and the Magic
runner. Every other module takes these from here."""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = PDK_ROOT / "sky130A"
MODEL_LIB = PDK / "libs.tech/combined/sky130.lib.spice"
STDCELL_SPICE = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
STDCELL_VERILOG = PDK / "libs.ref/sky130_fd_sc_hd/verilog"
XSCHEMRC = PDK / "libs.tech/xschem/xschemrc"
MAGICRC = PDK / "libs.tech/magic/sky130A.magicrc"


class SimError(RuntimeError):
    """A tool run could not produce its results; the message names the input and the cause."""


class ToolMissing(SimError):
    pass


def require_tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise ToolMissing(f"required tool '{name}' is not on PATH ('{name}' not found); "
                          "install it or add it to PATH")
    return path


def run_magic(script: Path, env: dict, cwd: Path, timeout: int = 600) -> str:
    """Run a Magic Tcl script in batch with the kit's magicrc; returns stdout."""
    magic = require_tool("magic")
    e = dict(os.environ, PDK_ROOT=str(PDK_ROOT), **{k: str(v) for k, v in env.items()})
    p = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                       stdin=subprocess.DEVNULL, capture_output=True, text=True, cwd=cwd, env=e,
                       timeout=timeout)
    if p.returncode != 0:
        raise RuntimeError(f"magic {script.name} failed (rc {p.returncode}): {p.stderr[-800:]}")
    return p.stdout
