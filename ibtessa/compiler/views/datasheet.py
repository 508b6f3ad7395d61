"""Markdown datasheet of a compiled array size (text: ibtessa/templates/datasheet.md.j2)."""
from __future__ import annotations

import json
from pathlib import Path

from ibtessa.compiler import bitmap
from ibtessa.compiler.array import ArraySpec, cfg_net, top_pins
from ibtessa.render import render

PIN_TEXT = {
    "vdd": "supply 1.8 V", "vss": "ground", "vcm": "common-mode reference 0.9 V (op-amp CMFB, input ties)",
    "clk": "scan clock (1.8 V logic, shift on rising edge)", "din": "scan data in", "dout": "scan data out",
    "in_p": "array differential input +", "in_n": "array differential input -",
}

BIT_TEXT = {
    "kma": "GmA KM code bit, KM = 1 + sum b_n 2^n", "kmb": "GmB KM code bit, KM = 1 + sum b_n 2^n",
    "kmc": "GmC (feedback) KM code bit, KM = 1 + sum b_n 2^n",
    "capp": "feedback capacitor code bit, + side array (out_p -> virtual ground)",
    "capn": "feedback capacitor code bit, - side array (out_n -> virtual ground)",
    "sw_in": "A input pair -> GmA, GmA on (off: powered down, input at vcm)",
    "sw_fb": "own output -> GmC, crossed (negative feedback, lossy), GmC on",
    "sw_out": "CAB output -> array output pins", "sw_b": "B input pair -> GmB, straight, GmB on",
    "sw_bx": "B input pair -> GmB, crossed (inverted), GmB on",
    "rst": "integrator reset: op-amp output to its virtual ground, caps shorted",
}


def _pin_text(p: str) -> str:
    if p in PIN_TEXT:
        return PIN_TEXT[p]
    if p.startswith("vctrl"):
        return f"analog Gm trim of CAB {p[5:]} (0..1.8 V)"
    if p.startswith("out"):
        return f"CAB {p[3:-2]} output ({'+' if p.endswith('p') else '-'}) through sw_out"
    return ""


def _bit_text(a: ArraySpec, name: str) -> str:
    if name.startswith("sm"):
        for n, d, s in a.matrix_switches():
            if n == name:
                return f"matrix: {d} <- {s}"
    field = name.split(".", 1)[1]
    base = field.rstrip("0123456789")
    return BIT_TEXT.get(base, BIT_TEXT.get(field, ""))


def load_results(path) -> dict[str, list[tuple[str, float]]]:
    """Results file: JSON list of {quantity, condition, value} or {quantity: value}."""
    if not path:
        return {}
    data = json.loads(Path(path).read_text())
    out: dict[str, list] = {}
    if isinstance(data, dict):
        data = [dict(quantity=k, condition="", value=v) for k, v in data.items()]
    for m in data:
        out.setdefault(m["quantity"], []).append((m.get("condition", ""), float(m["value"])))
    return out


def datasheet(a: ArraySpec, results_path=None) -> str:
    """Markdown datasheet (templates/datasheet.md.j2)."""
    from ibtessa.spec import load_table
    res = load_results(results_path)
    bits = a.bits()
    spec = []
    for row in load_table():
        for ch in row.checks:
            ms = res.get(ch.quantity)
            if ms:
                worst = min(ms, key=lambda m: ch.margin(m[1]))
                ok = "PASS" if ch.margin(worst[1]) >= 0 else "FAIL"
                meas, cond = f"{worst[1]:.4g} ({ok})", worst[0]
            else:
                meas, cond = "not measured", ""
            spec.append((row.name, row.brief, ch.quantity, ch.limit_text(), meas, cond))
    return render("datasheet.md.j2", a=a,
                  pins=[(p, _pin_text(p)) for p in top_pins(a)],
                  bits=[(i, b, cfg_net(b), _bit_text(a, b)) for i, b in enumerate(bits)],
                  spec=spec)
