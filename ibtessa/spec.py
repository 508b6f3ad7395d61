"""The specification table (spec/cab.toml), the list of unmet figures (spec/unmet.toml) and the
checker that holds measurements against both.

Benches measure; this module alone decides PASS, FAIL or UNMET (listed). A row (or a check of a
row) without a measurement is a FAIL, never a skip. A failure is UNMET (listed) only when the one
list of unmet figures names it; the list is checked both ways: an unlisted failure fails the run,
and so does a listed figure that this run measured and found met (its entry must then go).
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field

from ibtessa import SPEC
from ibtessa.bench import BLOCKS
from ibtessa.conditions import ALL_CORNERS, Conditions, check_temp, check_vdd
from ibtessa.tools import SimError, check_pdk

# block names of earlier releases, still accepted on the command line
BLOCK_ALIASES = {"switch": "transmission_gate", "bias": "constant_gm_bias"}


class SpecError(ValueError):
    """The table or the unmet list is malformed; the message names the file and the entry."""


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
    corners: tuple[str, ...] = ()   # machine-readable conditions the row holds at
    temps: tuple[float, ...] = ()
    vdd: tuple[float, ...] = ()
    mc: int = 0


@dataclass(frozen=True)
class Measurement:
    quantity: str
    condition: str
    value: float


def load_table(path=None) -> list[Row]:
    """spec/cab.toml. Each row names its block, its registered bench and the conditions (corners,
    temperatures, supplies, MC runs) it holds at, as data."""
    path = path or SPEC / "cab.toml"
    with open(path, "rb") as f:
        data = tomllib.load(f)
    rows = []
    for r in data["row"]:
        checks = tuple(Check(**c) for c in r["checks"])
        if r["block"] not in BLOCKS:
            raise SpecError(f"{path}: row {r['id']}: unknown block '{r['block']}'")
        cond = r.get("at", {})
        bad = [c for c in cond.get("corners", []) if c.removesuffix("_mm") not in ALL_CORNERS]
        if bad:
            raise SpecError(f"{path}: row {r['id']}: unknown corner(s) {bad}")
        try:
            for t in cond.get("temps", ()):
                check_temp(t, "temperature")
            for v in cond.get("vdd", ()):
                check_vdd(v, "supply")
        except ValueError as e:
            raise SpecError(f"{path}: row {r['id']}: {e}") from None
        rows.append(
            Row(r["id"], r["name"], r["block"], r["brief"], checks, r["conditions"], r["bench"],
                r.get("revision", ""), r.get("kind", "brief"), tuple(cond.get("corners", ())),
                tuple(float(t) for t in cond.get("temps", ())), tuple(float(v) for v in cond.get("vdd", ())),
                int(cond.get("mc", 0)))
        )
    return rows


def measure_block(block: str, cond: Conditions) -> tuple[list[Measurement], str]:
    """Run every registered bench of a block (ibtessa.bench). Returns (measurements, error text);
    a bench that cannot run yields nothing, so every row it measures fails."""
    from ibtessa import bench
    block = BLOCK_ALIASES.get(block, block)
    try:
        return bench.measure_block(block, cond), ""
    except SimError as e:
        return [], str(e)


@dataclass(frozen=True)
class Unmet:
    """One figure not yet met. With `checks` empty it lists the failing checks of table row `row`;
    with `checks` it is a figure of its own (a brief figure behind a revised limit, or a figure an
    issue added), evaluated on the quantities a block measures."""
    id: str
    row: str
    brief: str
    limit: str
    measured: str
    condition: str
    date: str
    to_meet: str
    checks: tuple[Check, ...] = ()
    at: tuple[str, ...] = ()   # corners ("fs") or corner-temperature points ("ff 125C") where it
                               # fails, when only some do: a run without them does not judge the
                               # entry (no "listed but met" from a short grid)

    def as_row(self, block: str) -> Row:
        return Row(self.id, self.id, block, self.brief, self.checks, self.condition, "", "", "unmet")


UNMET_KEYS = {"id", "row", "brief", "limit", "measured", "condition", "date", "to_meet", "checks", "at"}


def load_unmet(path=None, rows: list[Row] | None = None) -> list[Unmet]:
    path = path or SPEC / "unmet.toml"
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise SpecError(f"{path}: {e}") from None
    ids = {r.id for r in (rows if rows is not None else load_table())}
    out = []
    for e in data.get("unmet", []):
        eid = e.get("id", "?")
        extra = set(e) - UNMET_KEYS
        missing = (UNMET_KEYS - {"checks", "at"}) - set(e)
        if extra or missing:
            raise SpecError(f"{path}: entry '{eid}': unknown key(s) {sorted(extra)} / missing {sorted(missing)}")
        if e["row"] and e["row"] not in ids:   # "" = a figure beyond the table (arrays, configurations)
            raise SpecError(f"{path}: entry '{eid}': row '{e['row']}' is not a row of spec/cab.toml")
        checks = tuple(Check(**c) for c in e.get("checks", []))
        out.append(Unmet(**{k: v for k, v in e.items() if k not in ("checks", "at")}, checks=checks,
                         at=tuple(e.get("at", ()))))
    if len({u.id for u in out}) != len(out):
        raise SpecError(f"{path}: duplicate entry id")
    return out


PASS, FAIL, UNMET = "PASS", "FAIL", "UNMET (listed)"


@dataclass
class Line:
    row: Row
    check: Check
    condition: str
    value: float | None
    passed: bool
    listed: str = ""   # id of the unmet-list entry that names this check ("" if none)
    listed_at: tuple = ()   # the entry's failing corners (see Unmet.at)

    @property
    def verdict(self) -> str:
        if self.passed:
            return PASS
        return UNMET if self.listed else FAIL


def check(rows: list[Row], measurements: list[Measurement], unmet: list[Unmet] = ()) -> list[Line]:
    """One line per check and measurement of each row; then one line per measured check of each
    unmet entry that carries figures of its own (not measured in this run -> no line)."""
    by_q: dict[str, list[Measurement]] = {}
    for m in measurements:
        by_q.setdefault(m.quantity, []).append(m)
    listed_rows = {u.row: u.id for u in unmet if u.row and not u.checks}
    at_of = {u.id: u.at for u in unmet}
    lines = []
    for row in rows:
        for c in row.checks:
            ms = by_q.get(c.quantity, [])
            if not ms:
                lid = listed_rows.get(row.id, "")
                lines.append(Line(row, c, "no measurement", None, False, lid, at_of.get(lid, ())))
            for m in ms:
                ok = m.value == m.value and c.margin(m.value) >= 0  # NaN fails
                lid = listed_rows.get(row.id, "")
                lines.append(Line(row, c, m.condition, m.value, ok, lid, at_of.get(lid, ())))
    blocks = {r.id: r.block for r in rows}
    for u in unmet:
        for c in u.checks:
            for m in by_q.get(c.quantity, []):
                ok = m.value == m.value and c.margin(m.value) >= 0
                lines.append(Line(u.as_row(blocks.get(u.row, "")), c, m.condition, m.value, ok, u.id, u.at))
    return lines


def listed_but_met(lines: list[Line]) -> list[str]:
    """Unmet entries this run measured and found met in every line: the entry must be removed."""
    by_entry: dict[str, list[Line]] = {}
    for l in lines:
        if l.listed:
            by_entry.setdefault(l.listed, []).append(l)
    def judged(ls):   # an entry failing only at some corners is judged only by a run that has them
        at = ls[0].listed_at   # a corner ("fs") or a corner and temperature ("ff 125C")
        return not at or any(w and (w[0] in at or " ".join(w[:2]) in at)
                             for w in (l.condition.split() for l in ls))
    return [e for e, ls in by_entry.items() if judged(ls) and all(l.passed for l in ls)]


def problems(lines: list[Line]) -> list[str]:
    """What makes a run fail: an unlisted failure, or a listed figure found met."""
    out = [f"unlisted FAIL: {l.row.id} {l.check.quantity} at {l.condition} = "
           f"{'-' if l.value is None else f'{l.value:.4g}'} (limit {l.check.limit_text()})"
           for l in lines if l.verdict == FAIL]
    out += [f"listed but met: unmet entry '{e}' is met in this run; remove it from spec/unmet.toml"
            for e in listed_but_met(lines)]
    return out


def format_lines(lines: list[Line]) -> str:
    out = [f"{'row':23s} {'quantity':18s} {'condition':46s} {'measured':>10s} {'limit':>12s} "
           f"{'margin':>9s}  {'verdict':15s} | brief"]
    for l in lines:
        val = "-" if l.value is None else f"{l.value:.4g}"
        mar = "-" if l.value is None else f"{l.check.margin(l.value):+.3g}"
        out.append(
            f"{l.row.id:23s} {l.check.quantity:18s} {l.condition[:46]:46s} {val:>10s} "
            f"{l.check.limit_text():>12s} {mar:>9s}  {l.verdict:15s} | {l.row.brief}"
        )
    n = {v: sum(l.verdict == v for l in lines) for v in (PASS, UNMET, FAIL)}
    out.append(f"{n[PASS]} passed, {n[UNMET]} unmet (listed), {n[FAIL]} failed")
    out += problems(lines)[n[FAIL]:]  # the listed-but-met lines (the failures are in the table)
    return "\n".join(out)


def lines_json(lines: list[Line]) -> list[dict]:
    """The result lines as data (for `spec --json` and the README status table)."""
    return [dict(row=l.row.id, quantity=l.check.quantity, condition=l.condition, value=l.value,
                 limit=l.check.limit_text(), margin=None if l.value is None else l.check.margin(l.value),
                 verdict=l.verdict, listed=l.listed, brief=l.row.brief) for l in lines]


def run_spec_lines(blocks: list[str], cond: Conditions) -> tuple[list[Line], list[str]]:
    blocks = [BLOCK_ALIASES.get(b, b) for b in blocks]
    check_pdk()
    table = load_table()
    rows = [r for r in table if r.block in blocks]
    unmet = load_unmet(rows=table)
    meas, notes = [], []
    for b in blocks:
        ms, err = measure_block(b, cond)
        meas += ms
        if err:
            notes.append(f"note: {err}")
    return check(rows, meas, unmet), notes


def run_spec(blocks: list[str], cond: Conditions) -> tuple[str, bool]:
    lines, notes = run_spec_lines(blocks, cond)
    text = "\n".join(notes + [format_lines(lines)])
    return text, bool(lines) and not problems(lines)


def format_unmet(unmet: list[Unmet]) -> str:
    """The list as CI prints it: id, the brief's figure, the limit in force, measured, condition."""
    if not unmet:
        return "Unmet figures: none"
    out = [f"Unmet figures ({len(unmet)}, spec/unmet.toml): no release while this list holds a row"]
    for u in unmet:
        out += [f"- {u.id} (row {u.row or '-'}): {u.brief}",
                f"    limit in force: {u.limit}",
                f"    measured: {u.measured}  [{u.condition}; {u.date}]",
                f"    to meet: {u.to_meet}"]
    return "\n".join(out)
