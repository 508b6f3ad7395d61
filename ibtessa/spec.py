"""The specification table (spec/cab.toml) and the checker that holds measurements against it.

Benches measure; this module alone decides PASS or FAIL. A row (or a check of a row) without a
measurement is a FAIL, never a skip.
"""
from __future__ import annotations

import importlib
import tomllib
from dataclasses import dataclass, field

from ibtessa import SPEC
from ibtessa.sim import PROCESS_CORNERS, TEMPS_C, SimError

BLOCKS = ("transconductor", "opamp", "cap_array", "switch", "bias", "scan_chain", "cab")


@dataclass(frozen=True)
class Check:
    quantity: str
    min: float | None = None
    max: float | None = None

    def limit_text(self) -> str:
        if self.min is not None and self.max is not None:
            return f"{self.min:g}..{self.max:g}"
        return f">= {self.min:g}" if self.min is not None else f"<= {self.max:g}"

    def margin(self, value: float) -> float:
        """Positive when inside the limit, in the quantity's unit."""
        m = []
        if self.min is not None:
            m.append(value - self.min)
        if self.max is not None:
            m.append(self.max - value)
        return min(m)


@dataclass(frozen=True)
class Row:
    id: str
    name: str
    block: str
    brief: str
    checks: tuple[Check, ...]
    conditions: str
    bench: str
    revision: str = ""
    kind: str = "brief"  # "brief": a row of the brief's table; "functional": a pass/fail function


@dataclass(frozen=True)
class Measurement:
    quantity: str
    condition: str
    value: float


@dataclass
class Conditions:
    """What the spec checker asks a block to measure."""
    corners: tuple[str, ...] = PROCESS_CORNERS
    temps: tuple[float, ...] = TEMPS_C
    mc: int = 40
    short: bool = False
    extracted: bool = False
    extra: dict = field(default_factory=dict)

    def grid(self) -> list[tuple[str, float]]:
        """(corner, temp) pairs to simulate. The short form (CI) is typical plus two extremes:
        tt/27 C, ss/125 C and ff/-40 C (only those of them in corners/temps)."""
        if self.short:
            pairs = [("tt", 27.0), ("ss", 125.0), ("ff", -40.0)]
            return [p for p in pairs if p[0] in self.corners] or pairs[:1]
        return [(c, float(t)) for c in self.corners for t in self.temps]


def load_table(path=None) -> list[Row]:
    with open(path or SPEC / "cab.toml", "rb") as f:
        data = tomllib.load(f)
    rows = []
    for r in data["row"]:
        checks = tuple(Check(**c) for c in r["checks"])
        if r["block"] not in BLOCKS:
            raise ValueError(f"spec row {r['id']}: unknown block '{r['block']}'")
        rows.append(
            Row(r["id"], r["name"], r["block"], r["brief"], checks, r["conditions"], r["bench"],
                r.get("revision", ""), r.get("kind", "brief"))
        )
    return rows


def measure_block(block: str, cond: Conditions) -> tuple[list[Measurement], str]:
    """Run a block's benches. Returns (measurements, error text). A block without a measurement
    module yields nothing, so every one of its rows fails."""
    if block not in BLOCKS:
        raise SimError(f"unknown block '{block}'; known: {', '.join(BLOCKS)}")
    try:
        mod = importlib.import_module(f"ibtessa.cells.{block}")
    except ModuleNotFoundError as e:
        if e.name == f"ibtessa.cells.{block}":
            return [], f"block '{block}' has no cell module yet (ibtessa/cells/{block}.py)"
        raise
    if not hasattr(mod, "measure"):
        return [], f"ibtessa/cells/{block}.py has no measure() yet"
    try:
        return list(mod.measure(cond)), ""
    except SimError as e:
        return [], str(e)


@dataclass
class Line:
    row: Row
    check: Check
    condition: str
    value: float | None
    passed: bool


def check(rows: list[Row], measurements: list[Measurement]) -> list[Line]:
    by_q: dict[str, list[Measurement]] = {}
    for m in measurements:
        by_q.setdefault(m.quantity, []).append(m)
    lines = []
    for row in rows:
        for c in row.checks:
            ms = by_q.get(c.quantity, [])
            if not ms:
                lines.append(Line(row, c, "no measurement", None, False))
            for m in ms:
                ok = m.value == m.value and c.margin(m.value) >= 0  # NaN fails
                lines.append(Line(row, c, m.condition, m.value, ok))
    return lines


def format_lines(lines: list[Line]) -> str:
    out = [f"{'row':14s} {'quantity':18s} {'condition':46s} {'measured':>10s} {'limit':>12s} "
           f"{'margin':>9s}  verdict  | brief"]
    for l in lines:
        val = "-" if l.value is None else f"{l.value:.4g}"
        mar = "-" if l.value is None else f"{l.check.margin(l.value):+.3g}"
        out.append(
            f"{l.row.id:14s} {l.check.quantity:18s} {l.condition[:46]:46s} {val:>10s} "
            f"{l.check.limit_text():>12s} {mar:>9s}  {'PASS' if l.passed else 'FAIL':7s}  | {l.row.brief}"
        )
    n_pass = sum(l.passed for l in lines)
    out.append(f"{n_pass} passed, {len(lines) - n_pass} failed")
    return "\n".join(out)


def run_spec(blocks: list[str], cond: Conditions) -> tuple[str, bool]:
    rows = [r for r in load_table() if r.block in blocks]
    meas, notes = [], []
    for b in blocks:
        ms, err = measure_block(b, cond)
        meas += ms
        if err:
            notes.append(f"note: {err}")
    lines = check(rows, meas)
    text = "\n".join(notes + [format_lines(lines)])
    return text, bool(lines) and all(l.passed for l in lines)
