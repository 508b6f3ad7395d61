"""The tools and the kit: PDK_ROOT and the kit files the flow reads, tool checks, and the Magic
runner. Every other module takes these from here."""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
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


class PdkError(SimError):
    """PDK_ROOT does not hold a usable sky130A kit."""


def check_pdk() -> None:
    """The one kit check, run by every command before any tool: PDK_ROOT must be a directory
    holding sky130A with the model library, the xschemrc and the standard-cell SPICE the flow
    reads. Raises PdkError with one line naming PDK_ROOT and the first missing file."""
    if not PDK_ROOT.is_dir():
        raise PdkError(f"PDK_ROOT={PDK_ROOT}: no such directory; set PDK_ROOT to the folder that "
                       "holds sky130A (default /opt/pdk)")
    if not PDK.is_dir():
        hint = (" (PDK_ROOT must be the folder that holds sky130A, not sky130A itself)"
                if (PDK_ROOT / "libs.tech").is_dir() else "")
        raise PdkError(f"PDK_ROOT={PDK_ROOT} holds no sky130A kit: {PDK} not found{hint}")
    for f in (MODEL_LIB, XSCHEMRC, STDCELL_SPICE):
        if not f.is_file():
            raise PdkError(f"PDK_ROOT={PDK_ROOT}: the sky130A kit is incomplete, {f} not found")


def kit_key() -> str:
    """Short key of the kit in use (resolved model library path and its content), for caches of
    measured or extracted values: another PDK_ROOT or model file gives another key."""
    import hashlib
    check_pdk()
    lib = MODEL_LIB.resolve()
    return hashlib.sha1(str(lib).encode() + b"\0" + lib.read_bytes()).hexdigest()[:10]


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
