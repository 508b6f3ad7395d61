"""`python -m ibtessa configure CASE.toml -o DIR`: schema errors name the key, the allowed keys and
the line; targets as fu (Hz) or Gm (uA/V); out-of-range targets state the reachable range; the
bitstream (text and binary, shift order), trim voltages and a Verilog stimulus that the behavioural
model decodes into the configured fields; --simulate adds the transistor-level response and a Bode
plot (the README example, tests/cases/lowpass.toml, end to end)."""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys

import pytest

from ibtessa import ROOT
from ibtessa.compiler import bitmap
from ibtessa.compiler import configure as conf
from ibtessa.compiler.config import SCHEMA

CASES = ROOT / "tests/cases"
# synthetic calibration (no simulation): a(KM, vctrl) in rad/s per KM per unit cap
CAL = {"corner": "tt", "temp": 27.0, "km": [1, 2, 4, 8], "vctrl": [0.0, 0.9, 1.8],
       "a_rad_per_s": {str(k): [9.6e6, 26e6, 46e6] for k in (1, 2, 4, 8)}}


@pytest.fixture
def synthetic(monkeypatch):
    monkeypatch.setattr(conf, "calibrate", lambda *a, **k: CAL)


LOWPASS = (CASES / "lowpass.toml").read_text()
ONE = "[array]\nrows = 1\ncols = 1\n[[cab]]\nat = [0, 0]\na = \"in\"\n"
TWO = "[array]\nrows = 1\ncols = 2\n[[cab]]\nat = [0, 0]\nfu_hz = 1e6\n[[cab]]\nat = [0, 1]\n"

BAD = [
    # (id, case text, args, words the one line must hold)
    ("feedbak", LOWPASS.replace("feedback = true", "feedbak = true"), [],
     ["case.toml:10:", "unknown key 'feedbak'", "allowed:", "feedback", "b_polarity"]),
    ("array-row", LOWPASS.replace("rows = 1", "row = 1"), [], ["case.toml:5:", "[array]", "'row'", "rows, cols"]),
    ("array-capbits", LOWPASS.replace("cols = 1", "cols = 1\ncapbits = 4"), [], ["case.toml:7:", "'capbits'", "cap_bits"]),
    ("unknown-table", LOWPASS + "\n[desing]\nkind = 1\n", [], ["'desing'", "[design]"]),
    ("fu-negative", ONE + "fu_hz = -1e3\n", [], ["case.toml:7:", "fu_hz = -1000.0", "positive"]),
    ("gm-zero", ONE + "gm_uA_per_V = 0\n", [], ["gm_uA_per_V = 0", "positive"]),
    ("fu-text", ONE + "fu_hz = \"fast\"\n", [], ["fu_hz = 'fast'", "Hz"]),
    ("fu-and-gm", ONE + "fu_hz = 1e6\ngm_uA_per_V = 20\n", [], ["fu_hz or gm_uA_per_V, not both"]),
    ("no-target", ONE, [], ["no target", "gm_uA_per_V"]),
    ("at-outside", ONE.replace("at = [0, 0]", "at = [0, 1]") + "fu_hz = 1e6\n", [], ["case.toml:5:", "outside the 1x1 array"]),
    ("at-missing", "[[cab]]\nfu_hz = 1e6\n", [], ["'at'", "required"]),
    ("self-input", TWO + "a = [0, 1]\nfu_hz = 1e6\n", [], ["a = [0, 1]", "not another CAB", "[0, 0]"]),
    ("polarity", ONE + "fu_hz = 1e6\nb_polarity = \"sideways\"\n", [], ["'sideways'", "crossed"]),
    ("cap-code", ONE + "fu_hz = 1e6\ncap_code = 99\n", [], ["cap_code 99", "1..15"]),
    ("twice", ONE + "fu_hz = 1e6\n[[cab]]\nat = [0, 0]\nfu_hz = 1e6\n", [], ["configured twice"]),
    ("design-kind", LOWPASS.replace('kind = "lowpass"\nf_hz', 'kind = "highpass"\nf_hz'), [], ["'highpass'", "bandpass"]),
    ("bandpass-no-q", (CASES / "bandpass.toml").read_text().replace("q = 2.0\n", ""), [], ["needs q"]),
    ("toml-syntax", ONE + "fu_hz = = 1\n", [], ["not valid TOML", "line 7"]),
    ("rows-text", LOWPASS.replace("rows = 1", "rows = \"one\""), [], ["rows = 'one'"]),
    ("rows-range", LOWPASS.replace("rows = 1", "rows = 7"), [], ["rows", "out of range"]),
    ("fu-out-of-range", ONE + "fu_hz = 5e9\n", [], ["out of reach", "reachable", "Hz"]),
    ("fu-code-out-of-range", ONE + "fu_hz = 5e9\ncap_code = 2\n", [], ["out of reach with cap code 2", "reachable", "Hz"]),
    ("gm-out-of-range", ONE + "gm_uA_per_V = 9e4\n", [], ["gm_uA_per_V = 90000", "reachable", "uA/V"]),
    ("corner", LOWPASS, ["--corner", "xx"], ["--corner 'xx'"]),
    ("temp-text", LOWPASS, ["--temp", "hot"], ["--temp 'hot'"]),
    ("temp-range", LOWPASS, ["--temp", "200"], ["200 C", "-55..150"]),
    ("vdd", LOWPASS, ["--vdd", "3.3"], ["3.3 V", "1.62..1.98"]),
    ("simulate-no-ideal", ONE + "fu_hz = 1e6\n", ["--simulate"], ["--simulate needs"]),
]


@pytest.mark.parametrize("name,text,args,words", BAD, ids=[b[0] for b in BAD])
def test_bad_case_one_line_exit_2(name, text, args, words, tmp_path, capsys, synthetic):
    case = tmp_path / "case.toml"
    case.write_text(text)
    out = tmp_path / "out"
    before = sorted(p.name for p in tmp_path.iterdir())
    rc = conf.main([str(case), "-o", str(out), *args])
    err = capsys.readouterr().err.strip()
    assert rc == 2 and len(err.splitlines()) == 1 and "Traceback" not in err, err
    for w in words:
        assert w in err, (w, err)
    assert sorted(p.name for p in tmp_path.iterdir()) == before


def test_missing_case_and_bad_output(tmp_path, capsys, synthetic):
    rc = conf.main([str(tmp_path / "none.toml"), "-o", str(tmp_path / "o")])
    assert rc == 2 and "no such case file" in capsys.readouterr().err
    (tmp_path / "user").mkdir()
    (tmp_path / "user" / "keep.txt").write_text("mine")
    rc = conf.main([str(CASES / "lowpass.toml"), "-o", str(tmp_path / "user")])
    err = capsys.readouterr().err
    assert rc == 2 and str(tmp_path / "user") in err and (tmp_path / "user" / "keep.txt").read_text() == "mine"


def test_schema_lists_every_key_the_cases_use():
    import tomllib
    for p in CASES.glob("*.toml"):
        d = tomllib.loads(p.read_text())
        for sec, t in d.items():
            for x in (t if isinstance(t, list) else [t]):
                assert set(x) <= set(SCHEMA[sec]), (p.name, sec)


def _fields_from_model(out, top):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog is required"
    p = subprocess.run([iverilog, "-g2012", "-o", str(out.parent / "tb.vvp"), f"{top}_stimulus.v",
                        f"{top}_config.v"], cwd=out, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    r = subprocess.run([vvp, "-n", str(out.parent / "tb.vvp")], cwd=out, capture_output=True, text=True)
    return {l.split()[1]: l.split()[2] for l in r.stdout.splitlines() if l.startswith("FIELD")}


@pytest.mark.parametrize("case", ["lowpass", "bandpass", "gm"])
def test_configure_writes_bitstream_trim_and_stimulus(case, tmp_path, capsys, synthetic):
    from ibtessa.compiler.compile import MARKER
    from ibtessa.compiler.views import verilog
    if case == "gm":
        src = tmp_path / "gm.toml"
        src.write_text(ONE + "gm_uA_per_V = 20\nfeedback = true\n")
    else:
        src = CASES / f"{case}.toml"
    out = tmp_path / "o"
    assert conf.main([str(src), "-o", str(out)]) == 0
    info = json.loads(next(out.glob("*_configuration.json")).read_text())
    top = info["top"]
    n = info["n_bits"]
    # text: the stream line, then one line per bit, first shifted first
    lines = [l for l in (out / f"{top}_bitstream.txt").read_text().splitlines() if not l.startswith("#")]
    stream = [int(c) for c in lines[0]]
    assert len(stream) == n == len(lines) - 1 and lines[0] == info["bitstream"]
    order = bitmap.array_bits(info["array"]["rows"], info["array"]["cols"], info["array"]["mirror_bits"],
                              info["array"]["cap_bits"], n - info["array"]["rows"] * info["array"]["cols"]
                              * len(bitmap.cab_bits(info["array"]["mirror_bits"], info["array"]["cap_bits"])))
    assert bitmap.from_flops(list(reversed(stream)), order) == {k: info["bits"].get(k, 0) for k in order}
    assert lines[1].split() == [str(stream[0]), f"q{n - 1}", order[n - 1]]
    # binary: MSB first, padded
    b = (out / f"{top}_bitstream.bin").read_bytes()
    assert len(b) == (n + 7) // 8
    assert "".join(f"{x:08b}" for x in b)[:n] == lines[0] and set("".join(f"{x:08b}" for x in b)[n:]) <= {"0"}
    # trims
    trims = dict(l.split()[:2] for l in (out / f"{top}_trim.txt").read_text().splitlines())
    assert {k: round(float(v), 4) for k, v in trims.items()} == {k: round(v, 4) for k, v in info["vctrl_V"].items()}
    for c in info["cabs"]:
        assert 0.0 <= c["vctrl_V"] <= 1.8 and c["km"] and all(1 <= k <= 8 for k in c["km"].values())
    if case == "gm":
        c = info["cabs"][0]
        assert c["gm_uA_per_V"]["a"] == pytest.approx(20, rel=1e-9) and c["cap_code"] == 8
    # the behavioural model decodes the stimulus into the configured fields
    a_spec = __import__("ibtessa.compiler.array", fromlist=["ArraySpec"]).ArraySpec(
        info["array"]["rows"], info["array"]["cols"], info["array"]["cap_bits"], info["array"]["mirror_bits"])
    got = _fields_from_model(out, top)
    for f, bl in verilog.fields(a_spec):
        assert got[f] == "".join(str(info["bits"].get(x, 0)) for x in reversed(bl)), f
    # the views are the compiler's own (marked): configuring again into the directory works
    marked = json.loads((out / MARKER).read_text())["files"]
    assert {f"{top}_bitstream.txt", f"{top}_bitstream.bin", f"{top}_trim.txt", f"{top}_stimulus.v",
            f"{top}_configuration.json", f"{top}_merged.spice"} <= set(marked)
    assert conf.main([str(src), "-o", str(out)]) == 0


def test_readme_example_end_to_end(tmp_path):
    """The README example, tests/cases/lowpass.toml at tt, as a user runs it (without --simulate:
    the transistor-level response of the same case is the lowpass of test_config_benches'
    test_all_cases_tt; the whole example with --simulate and its Bode plot is
    `make configure-example`, outside CI)."""
    out = tmp_path / "lowpass"
    p = subprocess.run([sys.executable, "-m", "ibtessa", "configure", str(CASES / "lowpass.toml"),
                        "-o", str(out), "--corner", "tt"], cwd=ROOT,
                       env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True,
                       timeout=3600)
    assert p.returncode == 0, p.stderr[-2000:]
    for f in ("fpaa_1x1_bitstream.txt", "fpaa_1x1_bitstream.bin", "fpaa_1x1_trim.txt", "fpaa_1x1_stimulus.v",
              "fpaa_1x1_configuration.json", "fpaa_1x1_datasheet.md"):
        assert (out / f).is_file() and (out / f).stat().st_size > 0, f
