"""Simulation harness: render ngspice decks from jinja2 templates into build/, run many
single-threaded ngspice processes side by side, and parse their results.

A bench template (benches/*.sp.j2) receives these variables:
  lib        the `.lib` line for the process corner (combined sky130 library)
  corner     process corner name (tt, ss, ff, sf, fs, hh, ll, or *_mm for mismatch)
  temp       temperature in degC            vdd   supply voltage in V
  seed       Monte-Carlo seed (int) or None  nmc   number of MC runs
  stdcells   path of the sky130_fd_sc_hd SPICE netlist
  netlist    dict cell -> absolute path of the cell's SPICE netlist (for .include)
  plus any bench parameters passed in Job.params.

A bench reports results in one of two ways, both parsed here:
  * ngspice `meas` / `.meas` output lines `name = value`;
  * `echo "MEAS name value"` lines (for values computed in .control).
Vectors written with `wrdata` land in the job folder and are read with `read_wrdata`.
"""
from __future__ import annotations

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from ibtessa import BENCHES, BUILD
from ibtessa.conditions import ALL_CORNERS, VDD_NOM_V, temp_tag
from ibtessa.tools import MODEL_LIB, STDCELL_SPICE, SimError, require_tool

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
option klu
"""

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_MEAS_RE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({_NUM})(?:\s|$)")
_ECHO_RE = re.compile(rf"^MEAS\s+([A-Za-z_]\w*)\s+({_NUM})\s*$")
_FAIL_PATTERNS = (
    "timestep too small",
    "iteration limit reached",
    "no convergence",
    "singular matrix",
    "could not find a valid modelname",
    "unknown subckt",
    "error on line",
    "fatal error",
)


@dataclass
class Job:
    bench: str  # template file name in benches/, e.g. "device_params.sp.j2"
    name: str  # unique job name, becomes build/sim/<name>/
    corner: str = "tt"
    temp: float = 27.0
    vdd: float = VDD_NOM_V
    seed: int | None = None
    nmc: int = 0
    params: dict = field(default_factory=dict)
    netlist: dict = field(default_factory=dict)
    timeout_s: float = 900.0


@dataclass
class Result:
    job: Job
    workdir: Path
    meas: dict
    log: str

    def __getitem__(self, key):
        try:
            return self.meas[key]
        except KeyError:
            raise SimError(
                f"{self.job.name}: measurement '{key}' missing (see {self.workdir}/ngspice.log)"
            ) from None

    def data(self, filename: str) -> np.ndarray:
        return read_wrdata(self.workdir / filename)


def check_corner(corner: str) -> None:
    base = corner[:-3] if corner.endswith("_mm") else corner
    if base not in ALL_CORNERS:
        raise SimError(
            f"unknown process corner '{corner}'; known: {', '.join(ALL_CORNERS)} (and *_mm for mismatch)"
        )


_env = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(BENCHES)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


_env.globals["tag"] = temp_tag


def render(job: Job) -> str:
    check_corner(job.corner)
    ctx = dict(
        lib=f".lib {MODEL_LIB} {job.corner}",
        corner=job.corner,
        temp=job.temp,
        vdd=job.vdd,
        seed=job.seed,
        nmc=job.nmc,
        stdcells=str(STDCELL_SPICE),
        netlist={k: str(v) for k, v in job.netlist.items()},
    )
    ctx.update(job.params)
    try:
        return _env.get_template(job.bench).render(**ctx)
    except jinja2.TemplateNotFound:
        raise SimError(f"bench template '{job.bench}' not found in {BENCHES}") from None
    except jinja2.UndefinedError as e:
        raise SimError(f"bench '{job.bench}' for job {job.name}: {e}") from None


def parse_output(text: str) -> dict:
    meas = {}
    for line in text.splitlines():
        m = _ECHO_RE.match(line.strip()) or _MEAS_RE.match(line)
        if m:
            meas[m.group(1).lower()] = float(m.group(2))
    return meas


def run_job(job: Job, root: Path | None = None) -> Result:
    ngspice = require_tool("ngspice")
    workdir = (root or BUILD / "sim") / job.name
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    deck = workdir / "deck.sp"
    deck.write_text(render(job))
    try:
        proc = subprocess.run(
            [ngspice, "-b", "deck.sp"],
            cwd=workdir,
            capture_output=True,
            text=True,
            timeout=job.timeout_s,
        )
    except subprocess.TimeoutExpired:
        raise SimError(f"{job.name}: ngspice did not finish within {job.timeout_s:.0f} s ({deck})") from None
    log = proc.stdout + "\n" + proc.stderr
    (workdir / "ngspice.log").write_text(log)
    low = log.lower()
    for pat in _FAIL_PATTERNS:
        if pat in low:
            line = next(l for l in log.splitlines() if pat in l.lower())
            raise SimError(
                f"{job.name} (corner {job.corner}, {job.temp} C): ngspice reports '{line.strip()}' "
                f"- the deck did not converge or did not load; see {workdir}/ngspice.log"
            )
    if proc.returncode != 0:
        raise SimError(f"{job.name}: ngspice exited with code {proc.returncode}; see {workdir}/ngspice.log")
    return Result(job, workdir, parse_output(proc.stdout), log)


def run(jobs: list[Job], workers: int | None = None, root: Path | None = None) -> list[Result]:
    """Run jobs in parallel (one single-threaded ngspice per core). Results keep the jobs' order.
    The first failing job raises SimError after all jobs have finished."""
    names = [j.name for j in jobs]
    if len(set(names)) != len(names):
        raise SimError("job names must be unique")
    workers = workers or max(1, len(os.sched_getaffinity(0)))  # the cores this process may use (taskset)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futs = [pool.submit(run_job, j, root) for j in jobs]
        results, errors = [], []
        for f in futs:
            try:
                results.append(f.result())
            except SimError as e:
                errors.append(str(e))
    if errors:
        raise SimError("; ".join(errors))
    return results


def read_wrdata(path: Path) -> np.ndarray:
    """Read an ngspice `wrdata` file written with `set wr_singlescale` and `set wr_vecnames`:
    returns a 2-D array whose first column is the scale."""
    path = Path(path)
    if not path.exists():
        raise SimError(f"expected data file {path} was not written by the bench")
    lines = path.read_text().splitlines()
    start = 1 if lines and not re.match(rf"^\s*{_NUM}", lines[0]) else 0
    return np.atleast_2d(np.loadtxt(lines[start:]))
