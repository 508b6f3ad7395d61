"""Command line: python -m ibtessa {hand,spec,compile}."""
from __future__ import annotations

import argparse
import sys

from ibtessa.sim import ALL_CORNERS, SimError


def _floats(s: str) -> tuple[float, ...]:
    return tuple(float(x) for x in s.split(",") if x)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["compile"]:
        from ibtessa.compile import main as compile_main
        return compile_main(argv[1:])
    ap = argparse.ArgumentParser(prog="ibtessa")
    sub = ap.add_subparsers(dest="cmd", required=True)
    hp = sub.add_parser("hand", help="hand analysis: every spec row with brief figure, prediction, verdict")
    hp.add_argument("--write", action="store_true", help="write reports/milestone1_hand_analysis.md")
    sp = sub.add_parser("spec", help="measure blocks and hold them against spec/cab.toml")
    sp.add_argument("--block", action="append", help="block name (repeatable); default: all")
    sp.add_argument("--corners", default="tt,ss,ff,sf,fs")
    sp.add_argument("--temps", default="-40,27,125")
    sp.add_argument("--mc", type=int, default=40)
    sp.add_argument("--short", action="store_true", help="CI short form: tt/27, ss/125, ff/-40, short MC")
    sp.add_argument("--out", help="also write the result table to this file")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "hand":
            from ibtessa import hand
            return hand.main(["--write"] if args.write else [])
        if args.cmd == "spec":
            from ibtessa.spec import BLOCKS, Conditions, run_spec
            corners = tuple(c for c in args.corners.split(",") if c)
            for c in corners:
                if c not in ALL_CORNERS:
                    raise SimError(f"unknown corner '{c}'; known: {', '.join(ALL_CORNERS)}")
            blocks = args.block or list(BLOCKS)
            for b in blocks:
                if b not in BLOCKS:
                    raise SimError(f"unknown block '{b}'; known: {', '.join(BLOCKS)}")
            cond = Conditions(corners=corners, temps=_floats(args.temps),
                              mc=min(args.mc, 10) if args.short else args.mc, short=args.short)
            text, ok = run_spec(blocks, cond)
            print(text)
            if args.out:
                from pathlib import Path
                Path(args.out).parent.mkdir(parents=True, exist_ok=True)
                Path(args.out).write_text(text + "\n")
            return 0 if ok else 1
    except SimError as e:
        print(f"ibtessa: error: {e}", file=sys.stderr)
        return 2
    return 0
