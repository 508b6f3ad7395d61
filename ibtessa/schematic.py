"""The one xschem writer: a cell's schematic (.sch) and symbol (.sym) as text, from its device list.

Kit devices (`Device`) and subcircuit or standard-cell instances (`Instance`) are placed on a grid;
each pin is tied to its net by a lab_pin placed exactly on the pin point (no wires); the ports are
ipin/opin/iopin in subckt pin order (xschem takes the subckt pin order from them). The symbol is a
box with every pin on the left edge, in subckt pin order. The text comes from the templates
ibtessa/templates/schematic.sch.j2 and symbol.sym.j2. Each block's `schematic.py` calls
`write(cell, devices, pins)`; xschem/ holds only what this writes."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ibtessa import XSCHEM
from ibtessa.render import render

# pin points of the kit symbols, relative to the instance origin (from the symbols' B lines)
PIN_POINTS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
    # sky130_stdcells symbols (power pins are attributes)
    "sky130_stdcells/dfxtp_1.sym": {"CLK": (-90, -10), "D": (-90, 10), "Q": (90, -10)},
    "sky130_stdcells/buf_2.sym": {"A": (-40, 0), "X": (40, 0)},
}
SYMBOL = {"nfet": "sky130_fd_pr/nfet_01v8.sym", "pfet": "sky130_fd_pr/pfet_01v8.sym",
          "res": "sky130_fd_pr/res_high_po.sym", "res_0p35": "sky130_fd_pr/res_high_po_0p35.sym",
          "cap": "sky130_fd_pr/cap_mim_m3_1.sym"}
PORT_SYMBOL = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}


@dataclass
class Device:
    """One kit device. pins: terminal -> net (fets D G S B, resistor P M B, MiM c0 c1).
    Sizes in um; W is the total width of a fet (nf fingers), None for the fixed-width
    res_high_po_0p35; m is the multiplier."""
    name: str
    kind: str
    pins: dict
    W: float | None = None
    L: float = 0.15
    nf: int = 1
    m: int = 1

    def attrs(self) -> str:
        k = self.kind
        if k in ("nfet", "pfet"):
            return (f"name={self.name} L={self.L:g} W={self.W:g} nf={self.nf} mult={self.m} "
                    f"model={k}_01v8 spiceprefix=X")
        if k == "res" and self.W is None:
            return f"name={self.name} L={self.L:g} model=res_high_po_0p35 mult={self.m} spiceprefix=X"
        if k == "res":
            return f"name={self.name} W={self.W:g} L={self.L:g} model=res_high_po spiceprefix=X mult={self.m}"
        if k == "cap":
            return f"name={self.name} model=cap_mim_m3_1 W={self.W:g} L={self.L:g} MF={self.m} spiceprefix=X"
        raise ValueError(f"{self.name}: unknown device kind '{k}'")

    def symbol(self) -> str:
        return SYMBOL["res_0p35" if self.kind == "res" and self.W is None else self.kind]

    def pin_points(self) -> dict:
        return PIN_POINTS[self.kind]


@dataclass
class Instance:
    """An instance of another cell (its box symbol from `symbol_text`) or of a kit standard cell.
    pins: cell pin -> net; cell_pins: the cell's (pin, direction) list, for its box symbol's
    pin points; extra: more attributes (standard-cell power pins)."""
    name: str
    cell: str
    pins: dict
    cell_pins: list = field(default_factory=list)
    symbol_file: str = ""
    extra: str = ""

    def attrs(self) -> str:
        return f"name={self.name}" + (f" {self.extra}" if self.extra else "")

    def symbol(self) -> str:
        return self.symbol_file or f"{self.cell}.sym"

    def pin_points(self) -> dict:
        return PIN_POINTS.get(self.symbol_file) or box_pin_points(self.cell_pins)


def box_pin_points(pins) -> dict:
    """Pin point of each pin of a box symbol made by symbol_text (relative to the origin)."""
    return {p: (-100, -80 + 20 * i) for i, (p, _) in enumerate(pins)}


def symbol_text(pins) -> str:
    """Box symbol, pins on the left edge in subckt order; pins: [(name, 'in'|'out'|'inout')]."""
    pts = box_pin_points(pins)
    return render("symbol.sym.j2", h=20 * len(pins) + 20,
                  pins=[(p, dirn, *pts[p]) for p, dirn in pins])


def schematic_text(items, pins, cols=8, pitch_x=300, pitch_y=260) -> str:
    """items: Devices and Instances; pins: [(name, direction)] in subckt order."""
    placed, n = [], 0
    for i, d in enumerate(items):
        x, y = pitch_x * (i % cols), pitch_y * (i // cols)
        pts, labels = d.pin_points(), []
        for pin, net in d.pins.items():
            if pin in pts:   # standard-cell power pins travel as attributes
                n += 1
                labels.append((x + pts[pin][0], y + pts[pin][1], n, net))
        placed.append(dict(symbol=d.symbol(), x=x, y=y, attrs=d.attrs(), labels=labels))
    y0 = pitch_y * (len(items) // cols + 2)
    ports = [dict(symbol=PORT_SYMBOL[dirn], x=120 * i, y=y0, name=p) for i, (p, dirn) in enumerate(pins)]
    return render("schematic.sch.j2", items=placed, ports=ports)


def write(cell: str, items, pins, outdir: Path | None = None, **grid) -> tuple[Path, Path]:
    """Write <cell>.sch and <cell>.sym into xschem/ (or outdir)."""
    outdir = Path(outdir or XSCHEM)
    outdir.mkdir(parents=True, exist_ok=True)
    sch, sym = outdir / f"{cell}.sch", outdir / f"{cell}.sym"
    sch.write_text(schematic_text(items, pins, **grid))
    sym.write_text(symbol_text(pins))
    return sch, sym
