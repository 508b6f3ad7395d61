"""README "Status" section, generated from spec results (`spec --json`) and the unmet list.

    python3 -m ibtessa.status build/spec_short.json     (make status)

Rewrites the part of README.md between the status markers; nothing there is typed by hand."""
from __future__ import annotations

import json
import sys
from pathlib import Path

from ibtessa import ROOT
from ibtessa.spec import load_table, load_unmet

BEGIN, END = "<!-- status:begin (make status) -->", "<!-- status:end -->"


def _worst(lines: list[dict]) -> dict | None:
    meas = [l for l in lines if l["margin"] is not None]
    return min(meas, key=lambda l: l["margin"]) if meas else None


def section(results: dict) -> str:
    rows = {r.id: r for r in load_table()}
    unmet = load_unmet()
    by_row: dict[str, list[dict]] = {}
    for l in results["lines"]:
        by_row.setdefault(l["row"], []).append(l)
    grid = "short grid: tt/27 C, ss/125 C, ff/-40 C" if results.get("short") else "full grid"
    out = [BEGIN, "", f"Spec check of blocks {', '.join(results['blocks'])} ({grid}); worst line per row.",
           "", "| row | block | brief | limit | worst measured (condition) | verdict |", "|---|---|---|---|---|---|"]
    for rid, ls in by_row.items():
        row = rows.get(rid)
        w = _worst(ls)
        verdicts = sorted({l["verdict"] for l in ls})
        meas = "no measurement" if w is None else f"{w['value']:.4g} ({w['condition']})"
        out.append(f"| {rid} | {row.block if row else '(unmet list)'} | {ls[0]['brief']} | {ls[0]['limit']} | "
                   f"{meas} | {' / '.join(verdicts)} ({len(ls)} lines) |")
    out += ["", f"Unmet figures ({len(unmet)}, `spec/unmet.toml`; `make release` refuses while it holds a row):", ""]
    out += [f"- **{u.id}**: {u.brief} - measured {u.measured} [{u.condition}]" for u in unmet]
    out += ["", END]
    return "\n".join(out)


def rewrite(readme: Path, results: dict) -> None:
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"{readme}: status markers not found")
    a, b = text.index(BEGIN), text.index(END) + len(END)
    readme.write_text(text[:a] + section(results) + text[b:])


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m ibtessa.status RESULTS.json", file=sys.stderr)
        return 2
    try:
        results = json.loads(Path(argv[0]).read_text())
    except (OSError, ValueError) as e:
        print(f"ibtessa status: error: {argv[0]}: {e}", file=sys.stderr)
        return 2
    rewrite(ROOT / "README.md", results)
    print(f"README.md status rewritten from {argv[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
