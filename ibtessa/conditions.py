"""Operating conditions, in one place: process corners, temperatures, supplies and the short grid
that CI runs (typical plus two extremes). Benches, the spec checker, plots, sign-off and the
configuration benches all take their grids from here."""
from __future__ import annotations

from dataclasses import dataclass, field

PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
# hh/ll (hl/lh): typical transistors with high/low resistors and capacitors (resistor corners)
RES_CORNERS = ("hh", "ll")
ALL_CORNERS = PROCESS_CORNERS + ("hh", "ll", "hl", "lh")
TEMPS_C = (-40.0, 27.0, 125.0)
VDD_NOM_V = 1.8
VDDS_V = (1.62, 1.8, 1.98)           # nominal +-10 %
VDD_MAX_V = VDDS_V[-1]
# what a user may ask for: the kit's 1.8 V device models are characterised over -55..150 C (the
# brief's range, -40..125 C, lies inside); the supply within +-10 % of 1.8 V
TEMP_RANGE_C = (-55.0, 150.0)
VDD_RANGE_V = (VDDS_V[0], VDDS_V[-1])
# the CI short form: typical, slow-hot, fast-cold
SHORT_GRID = (("tt", 27.0), ("ss", 125.0), ("ff", -40.0))
TYPICAL = SHORT_GRID[:1]
# post-layout switch Ron (sign-off): typical plus the four extreme fet corners
SIGNOFF_GRID = (("tt", 27.0), ("ss", -40.0), ("ss", 125.0), ("ff", -40.0), ("ff", 125.0),
                ("sf", -40.0), ("fs", -40.0))


def temp_tag(t: float) -> str:
    """Temperature as a name fragment: -40 -> 'm40', 27 -> '27'."""
    return f"m{abs(t):g}" if t < 0 else f"{t:g}"


@dataclass
class Conditions:
    """What the spec checker asks a block's benches to measure."""
    corners: tuple[str, ...] = PROCESS_CORNERS
    temps: tuple[float, ...] = TEMPS_C
    mc: int = 40
    short: bool = False
    extracted: bool = False
    extra: dict = field(default_factory=dict)
    points: tuple = ()      # explicit (corner, temp) pairs, when not a corners x temps grid

    def grid(self) -> list[tuple[str, float]]:
        """(corner, temp) pairs to simulate. The short form (CI) is SHORT_GRID (only those of its
        points whose corner is in `corners`, else its first point)."""
        if self.points:
            return [(c, float(t)) for c, t in self.points]
        if self.short:
            pairs = list(SHORT_GRID)
            return [p for p in pairs if p[0] in self.corners] or pairs[:1]
        return [(c, float(t)) for c in self.corners for t in self.temps]


class ConditionError(ValueError):
    """A corner, temperature or supply outside what the flow can simulate (one line naming it)."""


def check_corner(c: str, what: str = "corner") -> str:
    if c not in ALL_CORNERS:
        raise ConditionError(f"unknown {what} '{c}'; known: {', '.join(ALL_CORNERS)}")
    return c


def check_temp(t, what: str = "temperature") -> float:
    """A temperature in C as a float, within TEMP_RANGE_C."""
    try:
        v = float(t)
    except (TypeError, ValueError):
        raise ConditionError(f"{what} '{t}' is not a number (degrees C)") from None
    lo, hi = TEMP_RANGE_C
    if not lo <= v <= hi:
        raise ConditionError(f"{what} {v:g} C is outside {lo:g}..{hi:g} C")
    return v


def check_vdd(v, what: str = "supply") -> float:
    try:
        x = float(v)
    except (TypeError, ValueError):
        raise ConditionError(f"{what} '{v}' is not a number (V)") from None
    lo, hi = VDD_RANGE_V
    if not lo <= x <= hi:
        raise ConditionError(f"{what} {x:g} V is outside {lo:g}..{hi:g} V (1.8 V +-10 %)")
    return x


def parse_list(text: str, check, what: str) -> tuple:
    """Comma-separated values checked one by one: `-40,27,125` -> (-40.0, 27.0, 125.0)."""
    items = [x.strip() for x in str(text).split(",")]
    if not any(items):
        raise ConditionError(f"{what}: empty list")
    if "" in items:
        raise ConditionError(f"{what} '{text}': empty item in the comma-separated list")
    return tuple(check(x) for x in items)
