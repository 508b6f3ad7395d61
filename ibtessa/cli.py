"""Command line: python -m ibtessa {hand,spec,compile}."""
from __future__ import annotations

import argparse
import sys

from ibtessa.conditions import check_corner, check_temp, parse_list
from ibtessa.tools import SimError, check_pdk


class Parser(argparse.ArgumentParser):
    """argparse with a one-line error (no usage block): `<prog>: error: <what> (see --help)`,
    exit 2."""

    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message} (see {self.prog} --help)\n")


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["compile"]:
        from ibtessa.compiler.compile import main as compile_main
        return compile_main(argv[1:])
    if argv[:1] == ["configure"]:
        from ibtessa.compiler.configure import main as configure_main
        return configure_main(argv[1:])
    ap = Parser(prog="ibtessa")
    sub = ap.add_subparsers(dest="cmd", required=True, parser_class=Parser)
    hp = sub.add_parser("hand", help="hand analysis: every spec row with brief figure, prediction, verdict")
    hp.add_argument("--write", action="store_true", help="write reports/milestone1_hand_analysis.md")
    sp = sub.add_parser("spec", help="measure blocks and hold them against spec/cab.toml")
    sp.add_argument("--block", action="append", help="block name (repeatable); default: all")
    sp.add_argument("--corners", default="tt,ss,ff,sf,fs")
    sp.add_argument("--temps", default="-40,27,125")
    sp.add_argument("--mc", type=int, default=40)
    sp.add_argument("--short", action="store_true", help="CI short form: tt/27, ss/125, ff/-40, short MC")
    sp.add_argument("--out", help="also write the result table to this file")
    sp.add_argument("--json", help="also write the result lines as JSON to this file")
    sub.add_parser("unmet", help="print the one list of unmet figures (spec/unmet.toml)")
    rp = sub.add_parser("release", help="tar the compiled views into build/release/ (refused while "
                        "the unmet list holds a row)")
    rp.add_argument("dirs", nargs="*", help="compiled array directories, e.g. build/1x1 (none: only "
                    "check the gate)")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "unmet":
            from ibtessa.spec import format_unmet, load_unmet
            print(format_unmet(load_unmet()))
            return 0
        if args.cmd == "release":
            from ibtessa.release import release
            return release(args.dirs)
        if args.cmd == "hand":
            from ibtessa import hand
            check_pdk()
            return hand.main(["--write"] if args.write else [])
        if args.cmd == "spec":
            from ibtessa.spec import (BLOCK_ALIASES, BLOCKS, Conditions, format_lines, lines_json,
                                      problems, run_spec_lines)
            corners = parse_list(args.corners, check_corner, "--corners")
            temps = parse_list(args.temps, lambda t: check_temp(t, "--temps value"), "--temps")
            if args.mc < 1:
                raise SimError(f"--mc {args.mc}: the Monte Carlo run count must be at least 1")
            blocks = [BLOCK_ALIASES.get(b, b) for b in (args.block or BLOCKS)]
            for b in blocks:
                if b not in BLOCKS:
                    raise SimError(f"unknown block '{b}'; known: {', '.join(BLOCKS)}")
            check_pdk()
            cond = Conditions(corners=corners, temps=temps,
                              mc=min(args.mc, 10) if args.short else args.mc, short=args.short)
            lines, notes = run_spec_lines(blocks, cond)
            text = "\n".join(notes + [format_lines(lines)])
            ok = bool(lines) and not problems(lines)
            print(text)
            if args.json:
                import json
                from pathlib import Path
                Path(args.json).parent.mkdir(parents=True, exist_ok=True)
                Path(args.json).write_text(json.dumps(dict(blocks=blocks, short=args.short,
                                                           lines=lines_json(lines)), indent=1))
            if args.out:
                from pathlib import Path
                Path(args.out).parent.mkdir(parents=True, exist_ok=True)
                Path(args.out).write_text(text + "\n")
            return 0 if ok else 1
    except SimError as e:
        print(f"ibtessa: error: {e}", file=sys.stderr)
        return 2
    except ValueError as e:  # SpecError: a malformed table or unmet list
        print(f"ibtessa: error: {e}", file=sys.stderr)
        return 2
    return 0
