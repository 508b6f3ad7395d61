"""`python -m ibtessa configure CASE.toml -o DIR [--corner tt] [--temp 27] [--vdd 1.8] [--simulate]`

From a configuration case file (schema: ibtessa.compiler.config.SCHEMA, e.g. tests/cases/lowpass.toml):
  1. checks the inputs (corner, temperature, supply, the output directory, the kit, the case file
     against its schema) before any tool runs: a bad one is one line naming it, exit 2;
  2. calibrates the CAB at the corner (transistor-level integrator bench, cached in
     build/config_cal/) and resolves every CAB's target (fu in Hz, or Gm in uA/V) to its KM code,
     capacitor code and trim voltage; a target out of reach states the reachable range;
  3. compiles the array into DIR (same output safety as `compile`) together with
       <top>_bitstream.txt   the bits in shift order (first line shifted in first), with flop and name
       <top>_bitstream.bin   the same packed 8 bits a byte, first shifted bit = MSB of byte 0
       <top>_trim.txt        vctrl trim voltage per CAB pin
       <top>_configuration.json  targets, codes, trims, named bits, the corner
       <top>_stimulus.v      Verilog stimulus: shifts the bitstream into the behavioural model
                             <top>_config.v and prints every configuration field
  4. with --simulate, runs the configuration bench (ibtessa.compiler.config_benches: the bits are
     shifted in through the transistor-level scan chain, multi-tone transient) and adds
       <top>_response.json   measured H(f) per tone, fitted parameters against the ideal
       <top>_bode.png        Bode plot of the measured tones against the ideal Gm/C response.
"""
from __future__ import annotations

import json
import math
import sys
from pathlib import Path

from ibtessa.compiler import bitmap
from ibtessa.compiler.config import ConfigError, Config, calibrate, load, reach
from ibtessa.cells.cap_array import devices as cap_array


def bitstream_text(cfg: Config, stream: list[int]) -> str:
    a = cfg.array
    order = a.bits()
    n = len(stream)
    lines = [f"# {a.top} configuration bitstream: {n} bits in shift order, one per rising clk edge at din.",
             f"# Line 1 below the header is the whole stream (first character shifted in first); then one",
             f"# line per bit: <bit> <flop it lands in after {n} edges> <configuration bit name>.",
             "# Binary copy (<top>_bitstream.bin): 8 bits a byte, first shifted bit = MSB of byte 0, "
             "last byte padded with 0.",
             "".join(str(b) for b in stream)]
    for i, b in enumerate(stream):
        flop = n - 1 - i
        lines.append(f"{b} q{flop} {order[flop]}")
    return "\n".join(lines) + "\n"


def bitstream_bin(stream: list[int]) -> bytes:
    out = bytearray()
    for i in range(0, len(stream), 8):
        chunk = stream[i:i + 8] + [0] * (8 - len(stream[i:i + 8]))
        out.append(int("".join(map(str, chunk)), 2))
    return bytes(out)


def _check_targets(cfg: Config, raw: dict, cal: dict, path) -> None:
    """A Gm target out of reach: say the reachable Gm range (fu targets: config.solve_cab says the
    fu range)."""
    a = cfg.array
    for i, c in enumerate(raw.get("cab", [])):
        gm = c.get("gm_uA_per_V")
        if gm is None or "design" in raw:
            continue
        lo, hi = reach(cal, a.mirror_bits)["gm_uA_per_V"]
        if not lo <= gm <= hi:
            raise ConfigError(f"{path}: [[cab]] #{i + 1} at {c['at']}: gm_uA_per_V = {gm:g} is out of "
                              f"reach: reachable {lo:.4g} .. {hi:.4g} uA/V at corner {cal['corner']} "
                              f"{cal['temp']:g} C")


def summary(cfg: Config) -> dict:
    cu = cap_array.unit_cap_fF()
    return {"cabs": [dict(at=list(cc.at), fu_hz=cc.targets(), gm_uA_per_V={g: cfg.gm_uA_per_V({}, cc, g)
                                                                           for g in cc.targets()},
                          cap_code=cc.cap_code, c_fF=cc.cap_code * cu, km=cc.km, vctrl_V=round(cc.vctrl, 4),
                          a=cc.a, b=cc.b, b_polarity=cc.b_polarity, feedback=cc.feedback,
                          output=cc.output) for cc in cfg.cabs],
            "vctrl_V": {k: round(v, 4) for k, v in cfg.vctrl().items()},
            "target": cfg.target}


def _bench_table(raw: dict, cfg: Config) -> dict:
    """The case's [bench] table, or one derived from its [design] section."""
    if "bench" in raw and "kind" in raw["bench"] and "f_feature_hz" in raw["bench"]:
        return raw["bench"]
    d = raw.get("design")
    if not d:
        raise ConfigError("--simulate needs a [bench] table (kind, f_feature_hz) or a [design] "
                          "section to know the ideal response")
    b = dict(kind=d["kind"], f_feature_hz=float(d["f_hz"]))
    if d["kind"] == "bandpass":
        b["output"] = list(d.get("cabs", [list(cfg.cabs[0].at)])[0])
    b.update(raw.get("bench", {}))
    return b


def configure(case, out, corner: str = "tt", temp: float = 27.0, vdd: float = 1.8,
              simulate: bool = False, workers: int = 4) -> dict:
    """Run the command; returns the summary (also written to <top>_configuration.json)."""
    from ibtessa.compiler.compile import check_output, compile_array
    from ibtessa.compiler.views import verilog
    case = Path(case)
    out = Path(out)
    check_output(out)
    cfg, raw = load(case)
    bench = _bench_table(raw, cfg) if simulate else None
    a = cfg.array
    cal = calibrate(corner, temp, workers=workers, mirror_bits=a.mirror_bits, cap_bits=a.cap_bits)
    _check_targets(cfg, raw, cal, case)
    try:
        cfg.resolve(cal)
    except ConfigError as e:
        raise ConfigError(f"{case}: {e}") from None
    stream = cfg.bitstream()
    info = dict(case=case.name, corner=corner, temp_C=temp, vdd_V=vdd, top=a.top,
                array=dict(rows=a.rows, cols=a.cols, cap_bits=a.cap_bits, mirror_bits=a.mirror_bits),
                **summary(cfg), bits={k: v for k, v in cfg.bits().items()}, n_bits=len(stream),
                bitstream="".join(map(str, stream)))
    extra = {f"{a.top}_bitstream.txt": bitstream_text(cfg, stream),
             f"{a.top}_bitstream.bin": bitstream_bin(stream),
             f"{a.top}_trim.txt": "".join(f"{k} {v:.4f} V\n" for k, v in cfg.vctrl().items()),
             f"{a.top}_stimulus.v": verilog.testbench(a, stream)}
    if simulate:
        from ibtessa.compiler.config_benches import analyse, bode_png
        from ibtessa.sim import run
        job, meta = build_job(case, corner, temp, vdd, bench)
        res = analyse(run([job], workers=1)[0], meta)
        res = {k: v for k, v in res.items()}
        info["response"] = res
        import tempfile
        with tempfile.TemporaryDirectory() as d:
            png = bode_png([res], res["case"], Path(d) / "bode.png", cfg=meta["cfg"])
            extra[f"{a.top}_bode.png"] = png.read_bytes()
        extra[f"{a.top}_response.json"] = json.dumps(res, indent=1, default=str) + "\n"
    extra[f"{a.top}_configuration.json"] = json.dumps(info, indent=1, default=str) + "\n"
    compile_array(a, out, extra=extra)
    return info


def build_job(case: Path, corner: str, temp: float, vdd: float, bench: dict):
    from ibtessa.compiler.config_benches import build
    from ibtessa.conditions import temp_tag
    return build(case.stem, corner, temp, vdd, path=case, bench=bench,
                 name=f"configure_{case.stem}_{corner}_{temp_tag(temp)}")


def main(argv: list[str] | None = None) -> int:
    from ibtessa.cli import Parser
    from ibtessa.compiler.compile import CompileError
    from ibtessa.conditions import ConditionError, check_corner, check_temp, check_vdd
    from ibtessa.tools import SimError, check_pdk
    ap = Parser(prog="ibtessa configure", description="configure the array from a case file: "
                "bitstream, trim voltages, Verilog stimulus, optionally the simulated response")
    ap.add_argument("case", help="configuration case file (TOML), e.g. tests/cases/lowpass.toml")
    ap.add_argument("-o", "--out", required=True, help="output directory (new, empty, or written by "
                    "an earlier compile/configure)")
    ap.add_argument("--corner", default="tt", help="process corner of the calibration (tt, ss, ff, sf, fs)")
    ap.add_argument("--temp", default="27", help="temperature, C (-55..150)")
    ap.add_argument("--vdd", default="1.8", help="supply, V (1.62..1.98)")
    ap.add_argument("--simulate", action="store_true", help="transistor-level AC response and Bode plot")
    args = ap.parse_args(argv)
    try:
        corner = check_corner(args.corner, "--corner")
        temp = check_temp(args.temp, "--temp")
        vdd = check_vdd(args.vdd, "--vdd")
        check_pdk()
        info = configure(args.case, args.out, corner, temp, vdd, args.simulate)
    except (ConfigError, CompileError, ConditionError, SimError) as e:
        print(f"ibtessa configure: error: {e}; nothing written", file=sys.stderr)
        return 2
    for c in info["cabs"]:
        fu = ", ".join(f"Gm{g.upper()} {f:.4g} Hz / {c['gm_uA_per_V'][g]:.3g} uA/V" for g, f in c["fu_hz"].items())
        print(f"cab{tuple(c['at'])}: {fu}, cap code {c['cap_code']}, KM {c['km']}, vctrl {c['vctrl_V']:.3f} V")
    r = info.get("response")
    if r:
        k = r["key"]
        print(f"simulated ({r['corner']} {r['temp']:g} C): {k} {r[k]:.4g} vs ideal {r[k + '_ideal']:.4g} "
              f"({r['key_err_pct']:+.2f} %)")
    print(f"{info['top']}: {info['n_bits']} bits written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
