"""Configuration language: Python API and TOML file -> KM / vctrl / capacitor codes -> scan bitstream.

Model (ibtessa.hand): each CAB's transconductors share one Gm = 2 K Vb KM (KM code, Vb set by the
analog trim vctrl), and the CAB integrates into its feedback capacitor C = code * Cu, so every
transconductor of the CAB contributes an integrator unity frequency w = Gm / C (rad/s, f = w/2pi):

    s v_out = w (+v_a  +- v_b  - v_out[if feedback])            (ibtessa/compiler/array.py)

The CAB is therefore described by ONE number, its unity frequency fu_hz = Gm/(2 pi C), plus its
routing. Calibration (ibtessa/compiler/config.py calibrate): the lead's transistor-level one-CAB integrator
bench (benches/integrator_ac.sp.j2) measures fu at capacitor code `code` for KM in `km`
(cal_points) and vctrl in CAL_VCTRL at the corner; a(KM, vctrl) = 2 pi fu code / KM (rad/s per KM per unit cap,
= Gm_1/Cu). For a target fu and code: KM and vctrl solve KM a(KM, vctrl) / code = 2 pi fu (linear
interpolation in vctrl; KM chosen so vctrl lands nearest mid-range). Gm in uA/V, where shown, is
a * Cu with the nominal unit cap (ibtessa/cells/cap_array/devices.unit_cap_fF()).

TOML example (tests/cases/lowpass.toml):

    [array]
    rows = 1
    cols = 1
    [[cab]]
    at = [0, 0]
    fu_hz = 500e3        # Gm/(2 pi C): integrator unity frequency / low-pass pole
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


def solve_gm(cal: dict, fu_hz: float, code: int, mirror_bits: int) -> tuple[int, float]:
    """(KM, vctrl) giving unity frequency fu_hz with capacitor code `code`."""
    target = 2 * math.pi * fu_hz * code
    best = None
    for km in range(1, 2 ** mirror_bits + 1):
        w = km * _a_of(cal, km)
        if not (w.min() <= target <= w.max()):
            continue
        v = _vctrl_for(cal, w, target)
        if best is None or abs(v - 0.9) < abs(best[1] - 0.9):
            best = (km, v)
    if best is None:
        lo = _a_of(cal, 1).min() / code / (2 * math.pi)
        hi = 2 ** mirror_bits * _a_of(cal, 2 ** mirror_bits).max() / code / (2 * math.pi)
        raise ConfigError(f"fu = {fu_hz:.4g} Hz is out of reach with cap code {code}: "
                          f"{lo:.4g} .. {hi:.4g} Hz at corner {cal['corner']}")
    return best


def choose_code(cal: dict, fu_hz: float, max_code: int, mirror_bits: int) -> int:
    """Largest capacitor code whose (KM, vctrl) solution has vctrl in the well-calibrated middle
    (0.75..1.05 V); else the code with vctrl nearest 0.9 V."""
    best, good = None, []
    for code in range(1, max_code + 1):
        try:
            km, v = solve_gm(cal, fu_hz, code, mirror_bits)
        except ConfigError:
            continue
        if 0.75 <= v <= 1.05:
            good.append(code)
        if best is None or abs(v - 0.9) < best[0]:
            best = (abs(v - 0.9), code)
    if good:
        return max(good)
    if best is None:
        raise ConfigError(f"fu = {fu_hz:.4g} Hz is out of reach with any capacitor code at corner {cal['corner']}")
    return best[1]


# ------------------------------------------------------------------ configuration objects
@dataclass
class CabConfig:
    at: tuple[int, int]
    fu_hz: float
    cap_code: int | None = None
    a: str | tuple[int, int] | None = "in"
    b: str | tuple[int, int] | None = None
    b_polarity: str = "straight"
    feedback: bool = False
    output: bool = True
    reset: bool = False
    # filled by resolve()
    km: int = 0
    vctrl: float = 0.0


@dataclass
class Config:
    array: ArraySpec
    cabs: list[CabConfig] = field(default_factory=list)
    target: dict | None = None   # set by design(): the structure's target (kind, f_hz, q)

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

    def lowpass(self, r, c, f_pole_hz, **kw):
        """Lossy integrator: GmA from the input, GmC from the own output: pole = DC-gain-1 at fu."""
        return self.cab(r, c, f_pole_hz, feedback=True, **kw)

    # resolution --------------------------------------------------------
    def resolve(self, cal: dict) -> None:
        mx = 2 ** self.array.cap_bits - 1
        for cc in self.cabs:
            if cc.fu_hz <= 0:
                raise ConfigError(f"cab{cc.at}: no fu_hz (give fu_hz or a [design] section)")
            if cc.cap_code is None:
                cc.cap_code = choose_code(cal, cc.fu_hz, mx, self.array.mirror_bits)
            if not 1 <= cc.cap_code <= mx:
                raise ConfigError(f"cab{cc.at}: cap_code {cc.cap_code} outside 1..{mx}")
            cc.km, cc.vctrl = solve_gm(cal, cc.fu_hz, cc.cap_code, self.array.mirror_bits)

    def bits(self) -> dict[str, int]:
        a = self.array
        out: dict[str, int] = {}
        for cc in self.cabs:
            r, c = cc.at
            pre = bitmap.cab_prefix(r, c)
            if cc.km < 1:
                raise ConfigError("call resolve(cal) first")
            for i in range(a.mirror_bits):
                out[f"{pre}km{i}"] = (cc.km - 1) >> i & 1
            for i in range(a.cap_bits):
                out[f"{pre}capp{i}"] = out[f"{pre}capn{i}"] = cc.cap_code >> i & 1
            out[pre + "sw_fb"] = int(cc.feedback)
            out[pre + "sw_out"] = int(cc.output)
            if cc.reset:
                out[a.switch_bit(f"cab{r}_{c}.ctl", "reset")] = 1
            if cc.a is not None:
                out[pre + "sw_in"] = 1
                out[a.switch_bit(f"cab{r}_{c}.a", _src(cc.a))] = 1
            if cc.b is not None:
                if cc.b_polarity not in ("straight", "crossed"):
                    raise ConfigError(f"b_polarity must be straight or crossed, not {cc.b_polarity!r}")
                out[a.switch_bit(f"cab{r}_{c}.gmb", cc.b_polarity)] = 1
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

    def gm_uA_per_V(self, cal: dict, cc: CabConfig) -> float:
        return 2 * math.pi * cc.fu_hz * cc.cap_code * cap_array.unit_cap_fF() * 1e-15 * 1e6


# Excess phase of one CAB integrator, modelled as one real pole: I(s) = w / (s (1 + s/wx)).
# Measured by the integrator configuration bench (tests/cases/integrator.toml, tt 27 C, fu = 1 MHz,
# KM=2, code 8: fx = 5.9 MHz; reports/config_benches.md). Used to pre-distort the Gm/C targets of
# the feedback structures (low-pass pole, PI zero, band-pass centre and Q).
FX_HZ = 5.9e6


def design(cfg: Config, kind: str, f_hz: float, q: float | None = None, cabs=None,
           compensate: bool = True, fx_hz: float = FX_HZ) -> None:
    """Set the unity frequencies (fu_hz) of the CABs of a standard structure from its target.

    integrator: fu = f.  lowpass: pole f.  pi: zero f (cabs[1], the summer, keeps its fu).
    bandpass: centre f and quality factor q (cabs[0] damped input integrator, cabs[1] integrator).
    With compensate, the one-pole excess-phase model (fx_hz) is inverted so that the dominant
    poles / zero of the real response land on the target.
    """
    cfg.target = dict(kind=kind, f_hz=f_hz, q=q)
    by = {cc.at: cc for cc in cfg.cabs}
    cabs = [tuple(c) for c in (cabs or [cc.at for cc in cfg.cabs])]
    wx = 2 * math.pi * fx_hz if compensate else math.inf
    w = 2 * math.pi * f_hz
    if kind == "integrator":
        by[cabs[0]].fu_hz = f_hz
    elif kind in ("lowpass", "pi"):
        # root of s^2/wx + s + w0 = 0 at s = -w:  w0 = w (1 - w/wx)
        by[cabs[0]].fu_hz = w * (1 - w / wx) / (2 * math.pi)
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
        w0, w1 = np.exp(lw)
        by[cabs[0]].fu_hz = float(w0 / (2 * math.pi))
        by[cabs[1]].fu_hz = float(w1 / (2 * math.pi))
    else:
        raise ConfigError(f"unknown design kind {kind!r}")


def _src(s) -> str:
    if s == "in":
        return "in"
    r, c = s
    return f"cab{r}_{c}"


def load(path) -> tuple[Config, dict]:
    """Read a TOML configuration: returns (Config, the raw dict, e.g. its [bench] table)."""
    with open(path, "rb") as f:
        d = tomllib.load(f)
    ar = d.get("array", {})
    try:
        a = ArraySpec(ar.get("rows", 1), ar.get("cols", 1), ar.get("cap_bits", 4), ar.get("mirror_bits", 3))
    except ArrayError as e:
        raise ConfigError(f"{path}: {e}") from None
    cfg = Config(a)
    for c in d.get("cab", []):
        c = dict(c)
        r, col = c.pop("at")
        for k in ("a", "b"):
            if isinstance(c.get(k), list):
                c[k] = tuple(c[k])
        cfg.cab(r, col, c.pop("fu_hz", None), **c)
    if "design" in d:
        g = dict(d["design"])
        design(cfg, g.pop("kind"), g.pop("f_hz"), **g)
    return cfg, d
