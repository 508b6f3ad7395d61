"""Behavioural Verilog configuration model: scan chain -> named configuration registers.
Text from ibtessa/templates/config_model.v.j2 and config_tb.v.j2."""
from __future__ import annotations

from ibtessa.compiler import bitmap
from ibtessa.compiler.array import ArraySpec
from ibtessa.render import render


def fields(a: ArraySpec) -> list[tuple[str, list[str]]]:
    """(verilog port name, [bit names LSB first]) for every configuration field."""
    out = []
    for r, c in a.cabs:
        pre = bitmap.cab_prefix(r, c)
        v = f"cab{r}_{c}_"
        for g in bitmap.GMS:
            out.append((v + f"km{g}", [f"{pre}km{g}{i}" for i in range(a.mirror_bits)]))
        out.append((v + "capp", [f"{pre}capp{i}" for i in range(a.cap_bits)]))
        out.append((v + "capn", [f"{pre}capn{i}" for i in range(a.cap_bits)]))
        for s in bitmap.CAB_ROUTING_BITS:
            out.append((v + s, [pre + s]))
    for name, dest, src in a.matrix_switches():
        out.append((name, [name]))
    return out


def _width(bl: list[str]) -> str:
    return f"[{len(bl) - 1}:0] " if len(bl) > 1 else ""


def model(a: ArraySpec) -> str:
    """Verilog module `<top>_config` (templates/config_model.v.j2)."""
    bits = a.bits()
    fl = fields(a)
    return render("config_model.v.j2", a=a, n=len(bits), idx={b: i for i, b in enumerate(bits)},
                  fields=fl, ports=["clk", "din", "dout"] + [f for f, _ in fl], width=_width)


def testbench(a: ArraySpec, stream: list[int], period_ns: float = 10.0) -> str:
    """Shift `stream` into the model and print every field as `FIELD <name> <binary>`
    (templates/config_tb.v.j2)."""
    return render("config_tb.v.j2", a=a, fields=fields(a), stream=stream, half=period_ns / 2, width=_width)
