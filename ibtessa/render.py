"""Render text views (array netlists, Verilog, datasheets, xschem schematics) from the jinja2
templates in ibtessa/templates/
(same environment settings as the bench decks of ibtessa.sim: StrictUndefined, trailing newline
kept). Filter `num` formats a number like Python's `{:g}`."""
from __future__ import annotations

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parent / "templates"

_env = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(TEMPLATES)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)
_env.filters["num"] = lambda v: f"{v:g}"


def render(template: str, **ctx) -> str:
    """Text of `template` (a file name in ibtessa/templates/, e.g. 'cab.spice.j2')."""
    return _env.get_template(template).render(**ctx)
