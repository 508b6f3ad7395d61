"""Configuration language: Python API and TOML file -> KM per transconductor / trim / capacitor
codes -> scan bitstream.

Model (ibtessa.hand): each of a CAB's three transconductors has Gm_x = 2 K Vb KM_x (its own KM
code, Vb set by the CAB's analog trim vctrl, shared), and the CAB integrates into its feedback
capacitor C = code * Cu, so each transconductor contributes an integrator unity frequency
w_x = Gm_x / C (rad/s, f = w/2pi):

    s v_out = w_a v_a  +- w_b v_b  - w_c v_out[if feedback]          (ibtessa/compiler/array.py)

A CAB is described by the unity frequency of each transconductor it uses (fu_hz for GmA,
fu_b_hz, fu_c_hz) plus its routing; their ratios are mirror ratios (integer KM), the absolute
frequency is the shared trim and the capacitor code. Calibration (calibrate): the cab's
transistor-level integrator bench (benches/integrator_ac.sp.j2) measures fu at capacitor code
`code` for KM in `km` (cal_points) and vctrl in CAL_VCTRL at the corner; a(KM, vctrl) =
2 pi fu code / KM (rad/s per KM per unit cap, = Gm_1/Cu). solve_cab picks the code, the trim and
each KM. Gm in uA/V, where shown, is a * Cu with the nominal unit cap
(ibtessa/cells/cap_array/devices.unit_cap_fF()).

TOML example (tests/cases/lowpass.toml):

    [array]
    rows = 1
    cols = 1
    [[cab]]
    at = [0, 0]
    fu_hz = 1e6          # GmA: Gm/(2 pi C), integrator unity frequency of the A input
    fu_c_hz = 500e3      # GmC (feedback): the low-pass pole; DC gain fu_hz / fu_c_hz (fu_b_hz: GmB)
    cap_code = 8         # optional (default: chosen)
    a = "in"             # A input: "in" (array input) or [r, c] (another CAB's output)
    b = [0, 1]           # optional B input (GmB), b_polarity = "straight" | "crossed"
    feedback = true      # own output -> GmC, negative (lossy integrator)
    output = true        # drive the out<r>_<c> pins
"""
from __future__ import annotations

import json
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ibtessa import BUILD
from ibtessa.compiler import bitmap
from ibtessa.compiler.array import ArrayError, ArraySpec
from ibtessa.cells.cap_array import devices as cap_array
from ibtessa.cells.transconductor import devices as tc

CAL_VCTRL = (0.0, 0.45) + tuple(round(0.6 + 0.05 * i, 2) for i in range(13)) + (1.35, 1.8)
CAL_DIR = BUILD / "config_cal"


class ConfigError(ValueError):
    pass


# ------------------------------------------------------------------ calibration
def cal_points(mirror_bits: int, cap_bits: int) -> tuple[tuple[int, ...], int]:
    """(KM values, capacitor code) the calibration measures for an array: KM = 1, 2, 4 .. 2^bits
    and the code of the capacitor array's top bit (8 for 4 bits)."""
    return tuple(2 ** i for i in range(mirror_bits + 1)), 2 ** (cap_bits - 1)


def calibrate(corner: str = "tt", temp: float = 27.0, workers: int = 3, force: bool = False,
              mirror_bits: int = 3, cap_bits: int = 4) -> dict:
    """a[KM][vctrl] (rad/s per KM per unit cap) of the CAB with `mirror_bits` and `cap_bits`, as
    compiled, at the corner, from the cab's integrator bench; cached in build/config_cal/ keyed by
    (mirror bits, cap bits, corner, temperature) and the cell netlists."""
    import hashlib
    from ibtessa.cells.cab import benches as cab
    from ibtessa.sim import run
    CAL_DIR.mkdir(parents=True, exist_ok=True)
    nl = cab.netlists(mirror_bits, cap_bits)
    # the cache is keyed by the cell netlists: a changed transconductor / op-amp recalibrates
    from ibtessa.tools import kit_key   # and by the kit (PDK path and model file)
    h = hashlib.sha1((kit_key() + "".join(Path(nl[k]).read_text() for k in sorted(nl))).encode()).hexdigest()[:10]
    bits_tag = "" if (mirror_bits, cap_bits) == (3, 4) else f"m{mirror_bits}c{cap_bits}_"
    cache = CAL_DIR / f"cal_{bits_tag}{corner}_{temp:g}_{h}.json"
    if cache.exists() and not force:
        return json.loads(cache.read_text())
    kms, code = cal_points(mirror_bits, cap_bits)
    jobs = [cab.integrator_job(f"cfgcal_{bits_tag}{corner}_{temp:g}_km{km}_v{v:g}", corner, temp,
                               tc.km_bits(km, mirror_bits), v, code, nl, mirror_bits, cap_bits)
            for km in kms for v in CAL_VCTRL]
    res = iter(run(jobs, workers=workers))
    a = {str(km): [2 * math.pi * next(res)["fu_hz"] * code / km for _ in CAL_VCTRL] for km in kms}
    cal = {"corner": corner, "temp": temp, "mirror_bits": mirror_bits, "cap_bits": cap_bits,
           "code": code, "km": list(kms), "vctrl": list(CAL_VCTRL), "a_rad_per_s": a}
    cache.write_text(json.dumps(cal, indent=1))
    return cal


def _a_of(cal: dict, km: int) -> np.ndarray:
    """a(vctrl) for any KM: linear interpolation between calibrated KM (constant beyond)."""
    kms = cal["km"]
    tab = np.array([cal["a_rad_per_s"][str(k)] for k in kms])
    return np.array([np.interp(km, kms, tab[:, j]) for j in range(tab.shape[1])])


def _vctrl_for(cal: dict, w: np.ndarray, target: float) -> float:
    """Inverse of the calibrated w(vctrl) by monotone cubic (PCHIP) interpolation of vctrl(w)."""
    from scipy.interpolate import PchipInterpolator
    v = np.array(cal["vctrl"], float)
    w = np.maximum.accumulate(np.asarray(w, float))       # force monotone (flat ends)
    keep = np.concatenate([[True], np.diff(w) > 1e-6 * w[-1]])
    return float(PchipInterpolator(w[keep], v[keep])(target))


def solve_cab(cal: dict, targets: dict[str, float], max_code: int, mirror_bits: int,
              cap_code: int | None = None) -> tuple[int, float, dict[str, int], float]:
    """Capacitor code, shared trim and the KM of each transconductor of one CAB for the unity
    frequencies `targets` {"a"|"b"|"c": fu_hz}. The ratios between a CAB's transconductors are
    mirror ratios (matched devices, one trim): KM_x / KM_top = fu_x / fu_top, quantised to integers
    1..2^bits; the trim then sets the largest one from the calibration, w_top = KM_top a(KM_top,
    vctrl) / code. Picks the smallest worst ratio error (in 0.5 % steps), then vctrl in the
    well-calibrated middle (0.75..1.05 V), then the largest code.
    Returns (code, vctrl, {x: KM}, worst relative ratio error)."""
    kmax = 2 ** mirror_bits
    top = max(targets, key=targets.get)
    codes = [cap_code] if cap_code else range(1, max_code + 1)
    best = None
    for code in codes:
        for k_top in range(1, kmax + 1):
            kms = {x: min(kmax, max(1, round(k_top * f / targets[top]))) for x, f in targets.items()}
            err = max(abs(kms[x] / k_top * targets[top] / f - 1) for x, f in targets.items())
            a_top = _a_of(cal, k_top)
            need = 2 * math.pi * targets[top] * code / k_top
            if not a_top.min() <= need <= a_top.max():
                continue
            v = _vctrl_for(cal, a_top, need)
            score = (math.ceil(err / 0.005), not (0.75 <= v <= 1.05), abs(v - 0.9) if cap_code else -code)
            if best is None or score < best[0]:
                best = (score, (code, v, kms, err))
    if best is None:
        lo, hi = reach(cal, mirror_bits, code=cap_code, max_code=max_code)["fu_hz"]
        with_code = f" with cap code {cap_code}" if cap_code else ""
        raise ConfigError(f"fu = {targets[top]:.4g} Hz is out of reach{with_code}: reachable "
                          f"{lo:.4g} .. {hi:.4g} Hz at {_where(cal)}")
    return best[1]


def _where(cal: dict) -> str:
    t = cal.get("temp")
    return f"corner {cal.get('corner', '?')}" + (f" {t:g} C" if t is not None else "")


def reach(cal: dict, mirror_bits: int, code: int | None = None, max_code: int | None = None) -> dict:
    """Reachable range at the calibration's corner: {'fu_hz': (lo, hi), 'gm_uA_per_V': (lo, hi)};
    fu with capacitor code `code`, or over codes 1..max_code when code is None."""
    w_lo = _a_of(cal, 1).min()
    w_hi = 2 ** mirror_bits * _a_of(cal, 2 ** mirror_bits).max()
    c_lo, c_hi = (code, code) if code else (max_code or 1, 1)
    cu = cap_array.unit_cap_fF() * 1e-15
    return {"fu_hz": (w_lo / c_lo / (2 * math.pi), w_hi / c_hi / (2 * math.pi)),
            "gm_uA_per_V": (w_lo * cu * 1e6, w_hi * cu * 1e6)}
    return best[1]


# ------------------------------------------------------------------ configuration objects
@dataclass
class CabConfig:
    """One CAB: the unity frequency of each transconductor it uses (fu_x = Gm_x / (2 pi C), x = a
    for the A input, b for the B input, c for the own-output feedback), its routing and, after
    resolve(), its capacitor code, KM per transconductor and trim."""
    at: tuple[int, int]
    fu_hz: float                      # GmA
    cap_code: int | None = None
    a: str | tuple[int, int] | None = "in"
    b: str | tuple[int, int] | None = None
    b_polarity: str = "straight"
    feedback: bool = False
    output: bool = True
    reset: bool = False
    fu_b_hz: float = 0.0              # GmB (0: same as GmA)
    fu_c_hz: float = 0.0              # GmC (0: same as GmA)
    # filled by resolve()
    km: dict = field(default_factory=dict)
    vctrl: float = 0.0
    ratio_err: float = 0.0

    def targets(self) -> dict[str, float]:
        t = {}
        if self.a is not None:
            t["a"] = self.fu_hz
        if self.b is not None:
            t["b"] = self.fu_b_hz or self.fu_hz
        if self.feedback:
            t["c"] = self.fu_c_hz or self.fu_hz
        return t


@dataclass
class Config:
    array: ArraySpec
    cabs: list[CabConfig] = field(default_factory=list)
    target: dict | None = None   # set by design(): the structure's target (kind, f_hz, q, gain)

    # Python API --------------------------------------------------------
    def cab(self, r: int, c: int, fu_hz: float | None = None, **kw) -> CabConfig:
        if (r, c) not in self.array.cabs:
            raise ConfigError(f"cab({r},{c}) is outside the {self.array.tag} array")
        if any(x.at == (r, c) for x in self.cabs):
            raise ConfigError(f"cab({r},{c}) configured twice")
        cc = CabConfig((r, c), float(fu_hz) if fu_hz is not None else 0.0, **kw)
        self.cabs.append(cc)
        return cc

    def integrator(self, r, c, fu_hz, **kw):
        return self.cab(r, c, fu_hz, feedback=False, **kw)

    def lowpass(self, r, c, f_pole_hz, dc_gain: float = 1.0, **kw):
        """Lossy integrator: GmA from the input, GmC from the own output: pole fu_c, DC gain
        Gm_A / Gm_C."""
        return self.cab(r, c, dc_gain * f_pole_hz, feedback=True, fu_c_hz=f_pole_hz, **kw)

    # resolution --------------------------------------------------------
    def resolve(self, cal: dict) -> None:
        mx = 2 ** self.array.cap_bits - 1
        for cc in self.cabs:
            t = cc.targets()
            if not t:
                raise ConfigError(f"cab{cc.at}: no transconductor in use (route a, b or feedback)")
            bad = {k: v for k, v in t.items() if not v > 0}
            if bad:
                raise ConfigError(f"cab{cc.at}: no unity frequency for Gm {', '.join(bad)} "
                                  "(give fu_hz / fu_b_hz / fu_c_hz or a [design] section)")
            if cc.cap_code is not None and not 1 <= cc.cap_code <= mx:
                raise ConfigError(f"cab{cc.at}: cap_code {cc.cap_code} outside 1..{mx}")
            try:
                cc.cap_code, cc.vctrl, cc.km, cc.ratio_err = solve_cab(cal, t, mx, self.array.mirror_bits,
                                                                       cc.cap_code)
            except ConfigError as e:
                raise ConfigError(f"cab{cc.at}: {e}") from None

    def bits(self) -> dict[str, int]:
        a = self.array
        out: dict[str, int] = {}
        for cc in self.cabs:
            r, c = cc.at
            pre = bitmap.cab_prefix(r, c)
            if not cc.km:
                raise ConfigError("call resolve(cal) first")
            for g, km in cc.km.items():
                for i in range(a.mirror_bits):
                    out[f"{pre}km{g}{i}"] = (km - 1) >> i & 1
            for i in range(a.cap_bits):
                out[f"{pre}capp{i}"] = out[f"{pre}capn{i}"] = cc.cap_code >> i & 1
            out[pre + "sw_fb"] = int(cc.feedback)
            out[pre + "sw_out"] = int(cc.output)
            out[pre + "rst"] = int(cc.reset)
            if cc.a is not None:
                out[pre + "sw_in"] = 1
                out[a.switch_bit(f"cab{r}_{c}.a", _src(cc.a))] = 1
            if cc.b is not None:
                if cc.b_polarity not in ("straight", "crossed"):
                    raise ConfigError(f"b_polarity must be straight or crossed, not {cc.b_polarity!r}")
                out[pre + ("sw_b" if cc.b_polarity == "straight" else "sw_bx")] = 1
                out[a.switch_bit(f"cab{r}_{c}.b", _src(cc.b))] = 1
        return out

    def bitstream(self) -> list[int]:
        return bitmap.to_bitstream(self.bits(), self.array.bits())

    def vctrl(self) -> dict[str, float]:
        """Trim voltage per CAB pin (unconfigured CABs at 0.9 V)."""
        v = {f"vctrl{r}_{c}": 0.9 for r, c in self.array.cabs}
        for cc in self.cabs:
            v[f"vctrl{cc.at[0]}_{cc.at[1]}"] = cc.vctrl
        return v

    def gm_uA_per_V(self, cal: dict, cc: CabConfig, g: str = "a") -> float:
        return 2 * math.pi * cc.targets()[g] * cc.cap_code * cap_array.unit_cap_fF() * 1e-15 * 1e6


# Excess phase of one CAB integrator, modelled as one real pole: I(s) = w / (s (1 + s/wx)).
# Measured by the integrator configuration bench (tests/cases/integrator.toml, tt 27 C, fu = 1 MHz,
# KM=2, code 8: fx = 5.9 MHz; reports/config_benches.md). Used to pre-distort the Gm/C targets of
# the feedback structures (low-pass pole, PI zero, band-pass centre and Q).
FX_HZ = 5.9e6


def design(cfg: Config, kind: str, f_hz: float, q: float | None = None, cabs=None,
           compensate: bool = True, fx_hz: float = FX_HZ, gain: float = 1.0, kp: float = 1.0,
           pole_ratio: float = 10.0) -> None:
    """Set the transconductors' unity frequencies of a standard structure from its target.

    integrator: fu_a = f.
    lowpass (cabs[0]: A = input, C = feedback): pole f = fu_c, DC gain `gain` = fu_a / fu_c.
    pi (cabs[0] integrates the input, fu_a0 = zero f; cabs[1]: A = cabs[0], B = input, C = feedback):
        H = (w_b1 s + w_a1 w_a0) / (s (s + w_c1)); pole w_c1 = pole_ratio x f, w_a1 = w_b1 = kp w_c1,
        so Kp = kp, zero = f, Ki = kp f.
    bandpass (cabs[0]: A = input, B = cabs[1] crossed, C = feedback; cabs[1]: A = cabs[0]):
        H0 = w_a0 s / (s^2 + w_c0 s + w_b0 w_a1): centre sqrt(w_b0 w_a1) = f, Q = centre / w_c0,
        peak gain w_a0 / w_c0 = `gain`; w_b0 = w_a1.
    With compensate, the one-pole excess-phase model (fx_hz) of each integrator is inverted so
    that the dominant poles / zero of the real response land on the target.
    """
    cfg.target = dict(kind=kind, f_hz=f_hz, q=q, gain=gain, kp=kp, pole_ratio=pole_ratio)
    by = {cc.at: cc for cc in cfg.cabs}
    cabs = [tuple(c) for c in (cabs or [cc.at for cc in cfg.cabs])]
    wx = 2 * math.pi * fx_hz if compensate else math.inf
    w = 2 * math.pi * f_hz

    def lossy(w_pole):   # feedback unity frequency whose real pole lands on w_pole
        # root of s^2/wx + s + w0 = 0 at s = -w:  w0 = w (1 - w/wx)
        return w_pole * (1 - w_pole / wx) / (2 * math.pi)
    if kind == "integrator":
        by[cabs[0]].fu_hz = f_hz
    elif kind == "lowpass":
        c0 = by[cabs[0]]
        c0.fu_c_hz = lossy(w)
        c0.fu_hz = gain * c0.fu_c_hz
    elif kind == "pi":
        c0, c1 = by[cabs[0]], by[cabs[1]]
        c0.fu_hz = f_hz
        c1.fu_c_hz = lossy(pole_ratio * w)
        c1.fu_hz = c1.fu_b_hz = kp * c1.fu_c_hz
    elif kind == "bandpass":
        if q is None:
            raise ConfigError("bandpass design needs q")
        from scipy.optimize import fsolve

        def poles(lw):
            w0, w1 = np.exp(lw)
            if math.isinf(wx):
                coeffs = [1, w0, w0 * w1]
            else:  # s^2 (1 + s/wx)^2 + w0 s (1 + s/wx) + w0 w1
                coeffs = np.polyadd(np.polymul([1, 0, 0], np.polymul([1 / wx, 1], [1 / wx, 1])),
                                    np.polyadd(np.polymul([w0 / wx, w0, 0], [1]), [w0 * w1]))
            r = np.roots(coeffs)
            r = r[np.imag(r) > 0]
            p = r[np.argmin(np.abs(r))]
            return abs(p), abs(p) / (-2 * p.real)

        def eq(lw):
            wc, qq = poles(lw)
            return [math.log(wc / w), math.log(qq / q)]
        lw = fsolve(eq, [math.log(w / q), math.log(w * q)])
        if max(abs(x) for x in eq(lw)) > 1e-6:
            raise ConfigError(f"band-pass f={f_hz:g} q={q:g} cannot be compensated for fx={fx_hz:g}")
        w_damp, w1 = np.exp(lw)      # damping w_c0 and w_b0 w_a1 / w_c0
        wn = math.sqrt(w_damp * w1)
        c0, c1 = by[cabs[0]], by[cabs[1]]
        c0.fu_c_hz = float(w_damp / (2 * math.pi))
        c0.fu_hz = gain * c0.fu_c_hz
        c0.fu_b_hz = c1.fu_hz = float(wn / (2 * math.pi))
    else:
        raise ConfigError(f"unknown design kind {kind!r}")


def _src(s) -> str:
    if s == "in":
        return "in"
    r, c = s
    return f"cab{r}_{c}"


# ------------------------------------------------------------------ the case file: schema and load
_RC = "[row, col]"
_SRC = '"in" or [row, col]'
SCHEMA: dict[str, dict[str, tuple[str, str]]] = {
    # section -> key -> (type, meaning)
    "array": {"rows": ("int", "rows 1..4"), "cols": ("int", "columns 1..4"),
              "cap_bits": ("int", "capacitor bits 3..5"), "mirror_bits": ("int", "mirror bits 2..4")},
    "cab": {"at": ("rc", "position " + _RC), "fu_hz": ("float", "GmA unity frequency Gm/(2 pi C), Hz"),
            "fu_b_hz": ("float", "GmB unity frequency, Hz (default fu_hz)"),
            "fu_c_hz": ("float", "GmC (feedback) unity frequency, Hz (default fu_hz)"),
            "gm_uA_per_V": ("float", "transconductance target, uA/V"),
            "cap_code": ("int", "feedback capacitor code"), "a": ("src", "A input, " + _SRC),
            "b": ("src", "B input, " + _SRC), "b_polarity": ("str", '"straight" or "crossed"'),
            "feedback": ("bool", "own output to GmC"), "output": ("bool", "drive the output pins"),
            "reset": ("bool", "integrator reset")},
    "design": {"kind": ("str", "integrator, lowpass, pi or bandpass"), "f_hz": ("float", "Hz"),
               "q": ("float", "band-pass Q"), "cabs": ("rclist", "CABs of the structure"),
               "compensate": ("bool", "pre-distort for the excess phase"),
               "fx_hz": ("float", "excess-phase pole, Hz"),
               "gain": ("float", "low-pass DC gain / band-pass peak gain"), "kp": ("float", "PI Kp"),
               "pole_ratio": ("float", "PI summer pole / zero")},
    "bench": {"kind": ("str", "integrator, lowpass, pi or bandpass"), "output": ("rc", "CAB measured"),
              "f_feature_hz": ("float", "Hz"), "settle_s": ("float", "s"), "base_div": ("int", ""),
              "tones": ("intlist", "tone multiples"), "amp_v": ("float", "V")},
}
KINDS = ("integrator", "lowpass", "pi", "bandpass")


def _key_lines(text: str) -> dict[tuple, int]:
    """Line number of every table header and key of a case file: (section,) / (section, index)
    for headers, (section, index, key) for keys; index counts [[cab]] tables (else 0)."""
    import re
    out: dict[tuple, int] = {}
    sec, idx, count = None, 0, {}
    for n, line in enumerate(text.splitlines(), 1):
        s = line.split("#", 1)[0].strip()
        m = re.match(r"^\[\[\s*([^\]]+?)\s*\]\]$", s) or re.match(r"^\[\s*([^\]]+?)\s*\]$", s)
        if m:
            sec = m.group(1).strip('"')
            idx = count.get(sec, -1) + 1 if s.startswith("[[") else 0
            count[sec] = idx
            out.setdefault((sec, idx), n)
            continue
        m = re.match(r'^"?([A-Za-z0-9_\-]+)"?\s*=', s)
        if m:
            out.setdefault((sec, idx, m.group(1)) if sec else (m.group(1),), n)
    return out


def _type_ok(kind: str, v, a: ArraySpec | None = None) -> bool:
    def rc(x):
        return isinstance(x, list) and len(x) == 2 and all(isinstance(i, int) and not isinstance(i, bool) for i in x)
    return {"int": lambda: isinstance(v, int) and not isinstance(v, bool),
            "float": lambda: isinstance(v, (int, float)) and not isinstance(v, bool),
            "bool": lambda: isinstance(v, bool), "str": lambda: isinstance(v, str),
            "rc": lambda: rc(v), "src": lambda: v == "in" or rc(v),
            "rclist": lambda: isinstance(v, list) and all(rc(x) for x in v),
            "intlist": lambda: isinstance(v, list) and all(isinstance(x, int) and not isinstance(x, bool) for x in v),
            }[kind]()


def load(path) -> tuple[Config, dict]:
    """Read a TOML case file, checked against SCHEMA: an unknown table or key, a value of the wrong
    type or out of range raises ConfigError naming the file, the line, the key and what is allowed.
    Each CAB's target is `fu_hz` (its unity frequency Gm/(2 pi C)) or `gm_uA_per_V` (the Gm of its
    transconductors, converted with the nominal unit capacitor at `cap_code`, default the
    calibration code 2^(cap_bits-1)), or comes from the [design] section.
    Returns (Config, the raw dict, e.g. its [bench] table)."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ConfigError(f"{path}: no such case file") from None
    except (OSError, UnicodeDecodeError) as e:
        raise ConfigError(f"{path}: cannot be read ({e})") from None
    try:
        d = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise ConfigError(f"{path}: not valid TOML: {e}") from None
    lines = _key_lines(text)

    def err(msg, *where):
        n = lines.get(where) or (lines.get(where[:2]) if len(where) > 2 else None) or lines.get(where[:1])
        return ConfigError(f"{path}:{n}: {msg}" if n else f"{path}: {msg}")

    for k in d:
        if k not in SCHEMA:
            raise err(f"unknown table or key '{k}'; allowed: {', '.join('[' + s + ']' for s in SCHEMA)}",
                      k, 0) if (k, 0) in lines else err(f"unknown key '{k}'; allowed tables: "
                                                         f"{', '.join('[' + s + ']' for s in SCHEMA)}", k)
    tables = {}
    for sec, keys in SCHEMA.items():
        v = d.get(sec, [] if sec == "cab" else {})
        many = sec == "cab"
        if many and not (isinstance(v, list) and all(isinstance(x, dict) for x in v)):
            raise err(f"'{sec}' must be [[{sec}]] tables", sec, 0)
        if not many and not isinstance(v, dict):
            raise err(f"'{sec}' must be a [{sec}] table", sec)
        for i, t in enumerate(v if many else [v]):
            name = f"[[{sec}]] #{i + 1}" if many else f"[{sec}]"
            for k, x in t.items():
                if k not in keys:
                    raise err(f"{name}: unknown key '{k}'; allowed: {', '.join(keys)}", sec, i, k)
                typ, meaning = keys[k]
                if not _type_ok(typ, x):
                    raise err(f"{name}: {k} = {x!r} is not valid ({meaning})", sec, i, k)
        tables[sec] = v
    ar = tables["array"]
    try:
        a = ArraySpec(ar.get("rows", 1), ar.get("cols", 1), ar.get("cap_bits", 4), ar.get("mirror_bits", 3))
    except ArrayError as e:
        raise err(f"[array]: {e}", "array", 0) from None
    if not tables["cab"]:
        raise err("no [[cab]] table: configure at least one CAB", "cab", 0)
    mx = 2 ** a.cap_bits - 1
    cfg = Config(a)
    for i, c in enumerate(tables["cab"]):
        c = dict(c)
        name = f"[[cab]] #{i + 1}"
        if "at" not in c:
            raise err(f"{name}: 'at' = [row, col] is required", "cab", i)
        r, col = c.pop("at")
        if (r, col) not in a.cabs:
            raise err(f"{name}: at = [{r}, {col}] is outside the {a.tag} array (rows 0..{a.rows - 1}, "
                      f"cols 0..{a.cols - 1})", "cab", i, "at")
        if any(x.at == (r, col) for x in cfg.cabs):
            raise err(f"{name}: CAB [{r}, {col}] is configured twice", "cab", i, "at")
        for k in ("fu_hz", "gm_uA_per_V"):
            if k in c and not (c[k] > 0 and math.isfinite(c[k])):
                raise err(f"{name}: {k} = {c[k]!r} must be a positive number", "cab", i, k)
        if "fu_hz" in c and "gm_uA_per_V" in c:
            raise err(f"{name}: give fu_hz or gm_uA_per_V, not both", "cab", i, "gm_uA_per_V")
        if "cap_code" in c and not 1 <= c["cap_code"] <= mx:
            raise err(f"{name}: cap_code {c['cap_code']} is outside 1..{mx} ({a.cap_bits} capacitor bits)",
                      "cab", i, "cap_code")
        if "b_polarity" in c and c["b_polarity"] not in ("straight", "crossed"):
            raise err(f"{name}: b_polarity = {c['b_polarity']!r}; allowed: \"straight\", \"crossed\"",
                      "cab", i, "b_polarity")
        for k in ("a", "b"):
            if isinstance(c.get(k), list):
                src = tuple(c[k])
                others = [x for x in a.cabs if x != (r, col)]
                if src not in others:
                    raise err(f"{name}: {k} = {list(src)} is not another CAB of the {a.tag} array "
                              f"(allowed: \"in\"{''.join(f', [{x[0]}, {x[1]}]' for x in others)})",
                              "cab", i, k)
                c[k] = src
        gm = c.pop("gm_uA_per_V", None)
        if gm is not None:
            c.setdefault("cap_code", cal_points(a.mirror_bits, a.cap_bits)[1])
            c["fu_hz"] = gm * 1e-6 / (2 * math.pi * c["cap_code"] * cap_array.unit_cap_fF() * 1e-15)
        cfg.cab(r, col, c.pop("fu_hz", None), **c)
    g = tables["design"]
    if g:
        g = dict(g)
        if g.get("kind") not in KINDS:
            raise err(f"[design]: kind = {g.get('kind')!r}; allowed: {', '.join(KINDS)}", "design", 0, "kind")
        for k in ("f_hz", "q", "fx_hz"):
            if k in g and not (g[k] > 0 and math.isfinite(g[k])):
                raise err(f"[design]: {k} = {g[k]!r} must be a positive number", "design", 0, k)
        if "f_hz" not in g:
            raise err("[design]: f_hz is required", "design", 0)
        if g["kind"] == "bandpass" and "q" not in g:
            raise err("[design]: a bandpass needs q", "design", 0)
        cabs = [tuple(x) for x in g.get("cabs", [cc.at for cc in cfg.cabs])]
        need = {"bandpass": 2, "pi": 2}.get(g["kind"], 1)
        mine = [cc.at for cc in cfg.cabs]
        bad = [x for x in cabs if x not in mine]
        if bad or len(cabs) < need:
            raise err(f"[design]: cabs = {[list(x) for x in cabs]}: a {g['kind']} needs {need} of the "
                      f"configured CABs {[list(x) for x in mine]}", "design", 0, "cabs")
        design(cfg, g.pop("kind"), g.pop("f_hz"), **g)
    else:
        for i, cc in enumerate(cfg.cabs):
            if cc.fu_hz <= 0:
                raise err(f"[[cab]] #{i + 1} at {list(cc.at)}: no target; give fu_hz (Hz) or "
                          "gm_uA_per_V (uA/V), or a [design] section", "cab", i)
    b = tables["bench"]
    if b:
        if "kind" in b and b["kind"] not in KINDS:
            raise err(f"[bench]: kind = {b['kind']!r}; allowed: {', '.join(KINDS)}", "bench", 0, "kind")
        if "output" in b and tuple(b["output"]) not in [cc.at for cc in cfg.cabs]:
            raise err(f"[bench]: output = {b['output']} is not a configured CAB", "bench", 0, "output")
    return cfg, d
