"""Markdown datasheet of a compiled array size (text: ibtessa/templates/datasheet.md.j2)."""
from __future__ import annotations

import json
from pathlib import Path

from ibtessa.compiler import bitmap
from ibtessa.compiler.array import ArraySpec, cfg_net, top_pins
from ibtessa import ROOT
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


# the last `make spec` / `make spec-full` (python -m ibtessa spec --json) and the CAB calibration
# (integrator bench, ibtessa.compiler.config.calibrate), committed next to the reports as small views
DEFAULT_RESULTS = ROOT / "reports" / "spec_results.json"
CALIBRATIONS = ROOT / "reports"

PIN_DIR = {  # direction, voltage range
    "vdd": ("supply", "1.8 V nominal, 1.62..1.98 V"), "vss": ("ground", "0 V"),
    "vcm": ("input (reference)", "0.9 V (CMFB reference and input common mode)"),
    "clk": ("digital input", "0 / 1.8 V CMOS"), "din": ("digital input", "0 / 1.8 V CMOS"),
    "dout": ("digital output", "0 / 1.8 V CMOS"),
    "in_p": ("analog input", "common mode vcm; differential +-0.3 V (Gm-deviation row)"),
    "in_n": ("analog input", "common mode vcm; differential +-0.3 V (Gm-deviation row)"),
}


def _pin_dir(p: str) -> tuple[str, str]:
    if p in PIN_DIR:
        return PIN_DIR[p]
    if p.startswith("vctrl"):
        return ("analog input", "0..1.8 V (calibrated 0..1.8 V)")
    if p.startswith("out"):
        return ("analog output", "common mode vcm (CMFB); swing not measured")
    return ("", "")


def load_results(path) -> dict[str, list[tuple[str, float]]]:
    """Results: the spec checker's JSON (`python -m ibtessa spec --json`: {"lines": [...]}) or a
    JSON list of {quantity, condition, value} or {quantity: value}."""
    return {q: [(c, v) for c, v, _, _ in ms] for q, ms in _results(path)[0].items()}


def _results(path) -> tuple[dict[str, list[tuple[str, float, str, str]]], dict]:
    """{quantity: [(condition, value, verdict, row)]} (measured lines only) and the run's header."""
    if not path:
        return {}, {}
    data = json.loads(Path(path).read_text())
    head = {}
    if isinstance(data, dict) and "lines" in data:
        head = {k: v for k, v in data.items() if k != "lines"}
        data = data["lines"]
    elif isinstance(data, dict):
        data = [dict(quantity=k, condition="", value=v) for k, v in data.items()]
    out: dict[str, list] = {}
    for m in data:
        if m.get("value") is None:
            head.setdefault("unmeasured", []).append((m["quantity"], m.get("row", "")))
            continue
        out.setdefault(m["quantity"], []).append((m.get("condition", ""), float(m["value"]),
                                                  m.get("verdict", ""), m.get("row", "")))
    return out, head


def calibration_path(a: ArraySpec, corner: str = "tt", temp: float = 27.0) -> Path:
    return CALIBRATIONS / f"calibration_m{a.mirror_bits}_c{a.cap_bits}_{corner}_{temp:g}.json"


def _per_code(a: ArraySpec, cal_path) -> tuple[str, list, list]:
    """(source, Gm rows (KM, Gm at vctrl min / 0.9 V / max), fu rows (code, C fF, fu min, fu max))
    from a calibration: measured fu of the integrator bench, Gm = 2 pi fu C with the nominal C."""
    if not cal_path or not Path(cal_path).is_file():
        return "", [], []
    from ibtessa.cells.cap_array import devices as cap_array
    cal = json.loads(Path(cal_path).read_text())
    if (cal.get("mirror_bits"), cal.get("cap_bits")) != (a.mirror_bits, a.cap_bits):
        return "", [], []
    cu = cap_array.unit_cap_fF()
    v = cal["vctrl"]
    j9 = min(range(len(v)), key=lambda j: abs(v[j] - 0.9))
    gm = []
    for km in cal["km"]:
        w = cal["a_rad_per_s"][str(km)]
        gm.append((km, *(f"{w[j] * km * cu * 1e-9:.3g}" for j in (0, j9, len(v) - 1))))
    kmax = max(cal["km"])
    w_lo = min(cal["a_rad_per_s"][str(min(cal["km"]))])
    w_hi = kmax * max(cal["a_rad_per_s"][str(kmax)])
    fu = []
    for code in range(1, 2 ** a.cap_bits):
        fu.append((code, f"{code * cu:.0f}", f"{w_lo / code / (2 * 3.141592653589793) / 1e6:.3g}",
                   f"{w_hi / code / (2 * 3.141592653589793) / 1e6:.3g}"))
    src = (f"calibration {Path(cal_path).name} ({cal['corner']}, {cal['temp']:g} C: transistor-level "
           f"integrator bench at capacitor code {cal['code']}, KM {', '.join(map(str, cal['km']))}, "
           f"vctrl {v[0]:g}..{v[-1]:g} V)")
    return src, gm, fu


def _cell(x) -> str:
    """Text of a Markdown table cell (a `|` of the text would split the cell)."""
    return str(x).replace("|", "\\|")


def _fmt(v: float) -> str:
    return f"{v:.4g}"


def datasheet(a: ArraySpec, results_path=DEFAULT_RESULTS, cal_path=None, unmet_path=None,
              array_area: tuple[float, float] | None = None) -> str:
    """Markdown datasheet (templates/datasheet.md.j2), filled from the spec results of the last
    `make spec` / `make spec-full` (results_path; None: none), the calibration of this size
    (cal_path; default reports/calibration_m<mb>_c<cb>_tt_27.json when it exists) and the unmet
    list (unmet_path; default spec/unmet.toml); array_area: (width, height) in um of the array's
    layout when it was generated (compile --layout)."""
    from ibtessa.spec import PASS, load_table, load_unmet
    res, head = _results(results_path if results_path and Path(results_path).is_file() else None)
    bits = a.bits()
    spec = []
    for row in load_table():
        for ch in row.checks:
            ms = res.get(ch.quantity, [])
            ms = [m for m in ms if not m[3] or m[3] == row.id]
            if ms:
                worst = min(ms, key=lambda m: ch.margin(m[1]))
                verdict = worst[2] or ("PASS" if ch.margin(worst[1]) >= 0 else "FAIL")
                meas, cond = f"{_fmt(worst[1])} ({verdict})", worst[0]
                per = "; ".join(f"{c}: {_fmt(v)}" for c, v, _, _ in ms)
            else:
                meas, cond, per = "not measured", "", ""
            spec.append(tuple(_cell(x) for x in (row.name, row.brief, ch.quantity, ch.limit_text(),
                                                 meas, cond, per)))
    unmet = []
    for u in load_unmet(unmet_path):
        ms = [m for q in res.values() for m in q if m[2] != PASS and m[3] in (u.id, u.row)]
        none = [q for q, r in head.get("unmeasured", []) if r in (u.id, u.row)]
        run = ("; ".join(f"{c}: {_fmt(v)}" for c, v, _, _ in ms) or
               (f"no measurement ({', '.join(none)})" if none else f"not in the spec run: {u.measured}"))
        unmet.append(tuple(_cell(x) for x in (u.id, u.row or "-", u.brief, u.limit, run)))
    icab = res.get("icab_uA", [])
    ibias = [m for m in res.get("ibias_dev_pct", []) if m[3] in ("", "bias_current")]
    scan = res.get("scan_errors", [])
    corners = sorted({m[0].split()[0] for ms in res.values() for m in ms if m[0] and m[0].split()[0].isalpha()
                      and m[0].split()[0] not in ("no", "GDS", "Icarus")})
    if cal_path is None:
        cal_path = calibration_path(a)
    cal_src, gm_rows, fu_rows = _per_code(a, cal_path)
    area = [m for q in ("cab_width_um", "cab_height_um") for m in res.get(q, [])]
    return render("datasheet.md.j2", a=a,
                  pins=[(p, *_pin_dir(p), _pin_text(p)) for p in top_pins(a)],
                  bits=[(i, b, cfg_net(b), _bit_text(a, b)) for i, b in enumerate(bits)],
                  spec=spec, unmet=unmet, head=head,
                  source=(Path(results_path).name if res else ""), corners=corners,
                  icab=[(c, _fmt(v)) for c, v, _, _ in icab],
                  icab_worst=_fmt(max(v for _, v, _, _ in icab)) if icab else "",
                  icab_array=_fmt(len(a.cabs) * max(v for _, v, _, _ in icab)) if icab else "",
                  ibias=[(c, _fmt(v)) for c, v, _, _ in ibias],
                  scan=[(c, _fmt(v)) for c, v, _, _ in scan], area=[(c, _fmt(v)) for c, v, _, _ in area],
                  array_area=tuple(_fmt(v) for v in array_area) if array_area else None,
                  cal_src=cal_src, gm_rows=gm_rows, fu_rows=fu_rows, pass_word=PASS)
