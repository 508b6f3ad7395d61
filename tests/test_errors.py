"""Bad inputs of the commands: each gets exit 2 and one line on stderr naming the problem, never a
traceback, and nothing is written. The kit is checked before any tool runs, and the caches of
measured values are keyed by the kit (PDK path and model file)."""
from __future__ import annotations

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from ibtessa import ROOT

REAL_PDK = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def _fake_kit(root: Path, with_model: bool = True) -> Path:
    """A PDK_ROOT whose sky130A has the kit files as links, the model library optionally left out."""
    k = root / "sky130A"
    for rel in ("libs.tech/xschem/xschemrc", "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"):
        (k / rel).parent.mkdir(parents=True, exist_ok=True)
        (k / rel).symlink_to(REAL_PDK / "sky130A" / rel)
    if with_model:
        m = k / "libs.tech/combined/sky130.lib.spice"
        m.parent.mkdir(parents=True, exist_ok=True)
        m.write_text((REAL_PDK / "sky130A/libs.tech/combined/sky130.lib.spice").read_text() + "* changed\n")
    return root


def _ibtessa(args, cwd, env_pdk=None):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    if env_pdk is not None:
        env["PDK_ROOT"] = str(env_pdk)
    return subprocess.run([sys.executable, "-m", "ibtessa", *args], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=120)


BAD = [
    # (name, args, PDK_ROOT or None, words the line must hold)
    ("pdk-missing-compile", ["compile", "--rows", "1", "--cols", "1", "-o", "OUT"], "/nonexistent", ["PDK_ROOT=/nonexistent"]),
    ("pdk-missing-hand", ["hand"], "/nonexistent", ["PDK_ROOT=/nonexistent"]),
    ("pdk-missing-spec", ["spec", "--short", "--block", "switch"], "/nonexistent", ["PDK_ROOT=/nonexistent"]),
    ("pdk-missing-configure", ["configure", str(ROOT / "tests/cases/lowpass.toml"), "-o", "OUT"], "/nonexistent", ["PDK_ROOT=/nonexistent"]),
    ("pdk-is-sky130A", ["compile", "--rows", "1", "--cols", "1", "-o", "OUT"], REAL_PDK / "sky130A", ["not sky130A itself"]),
    ("pdk-no-model", ["compile", "--rows", "1", "--cols", "1", "-o", "OUT"], "NOMODEL", ["sky130.lib.spice", "not found"]),
    ("pdk-no-model-hand", ["hand"], "NOMODEL", ["sky130.lib.spice"]),
    ("temps-abc", ["spec", "--temps", "abc"], None, ["'abc'", "not a number"]),
    ("temps-500", ["spec", "--temps", "500"], None, ["500", "-55..150"]),
    ("temps-cold", ["spec", "--temps=-40,-60"], None, ["-60", "-55..150"]),
    ("temps-empty-item", ["spec", "--temps", "27,,125"], None, ["empty item"]),
    ("corner-unknown", ["spec", "--corners", "tt,xx"], None, ["'xx'", "known"]),
    ("mc-zero", ["spec", "--mc", "0"], None, ["--mc"]),
    ("mc-text", ["spec", "--mc", "many"], None, ["--mc", "'many'"]),
    ("block-unknown", ["spec", "--block", "adc"], None, ["'adc'"]),
    ("unknown-command", ["synth"], None, ["'synth'"]),
    ("compile-rows-text", ["compile", "--rows", "x", "--cols", "1", "-o", "OUT"], None, ["--rows", "'x'"]),
    ("compile-no-out", ["compile", "--rows", "1", "--cols", "1"], None, ["-o"]),
    ("compile-results-missing", ["compile", "--rows", "1", "--cols", "1", "-o", "OUT", "--results", "none.json"], None, ["none.json", "not found"]),
    ("compile-out-file", ["compile", "--rows", "1", "--cols", "1", "-o", "user.txt"], None, ["user.txt", "not a directory"]),
]


@pytest.mark.parametrize("name,args,pdk,words", BAD, ids=[b[0] for b in BAD])
def test_bad_input_one_line_exit_2(name, args, pdk, words, tmp_path):
    (tmp_path / "user.txt").write_text("the user's file\n")
    if pdk == "NOMODEL":
        pdk = _fake_kit(tmp_path / "kit", with_model=False)
    args = [str(tmp_path / "out") if a == "OUT" else a for a in args]
    before = sorted(str(p) for p in tmp_path.rglob("*"))
    p = _ibtessa(args, tmp_path, pdk)
    err = p.stderr.strip()
    assert p.returncode == 2, (p.returncode, p.stdout[-300:], err[-600:])
    assert "Traceback" not in err and len(err.splitlines()) == 1, err
    assert "error" in err
    for w in words:
        assert w in err, (w, err)
    assert sorted(str(p) for p in tmp_path.rglob("*")) == before     # nothing written
    assert (tmp_path / "user.txt").read_text() == "the user's file\n"


def test_spec_table_conditions_checked(tmp_path):
    """A row of the table at a supply or temperature outside the range is refused by name."""
    from ibtessa.spec import SpecError, load_table
    text = (ROOT / "spec/cab.toml").read_text()
    for bad, word in (("vdd = [1.8]", "vdd = [2.5]"), ("temps = [-40, 27, 125]", "temps = [-40, 27, 175]")):
        p = tmp_path / "cab.toml"
        p.write_text(text.replace(bad, word, 1))
        with pytest.raises(SpecError, match=r"row .*(2\.5 V|175 C) is outside"):
            load_table(p)


@pytest.mark.parametrize("check,value,ok", [
    ("check_temp", "-55", True), ("check_temp", "150", True), ("check_temp", "150.5", False),
    ("check_temp", "nan", False), ("check_vdd", "1.62", True), ("check_vdd", "2.0", False),
    ("check_vdd", "x", False), ("check_corner", "ff", True), ("check_corner", "TT", False)])
def test_condition_checks(check, value, ok):
    from ibtessa import conditions
    f = getattr(conditions, check)
    if ok:
        f(value)
    else:
        with pytest.raises(conditions.ConditionError):
            f(value)


def test_kit_key_follows_pdk_path_and_model(tmp_path):
    code = "from ibtessa.tools import kit_key; print(kit_key())"
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    keys = []
    for pdk in (REAL_PDK, _fake_kit(tmp_path / "kit")):
        p = subprocess.run([sys.executable, "-c", code], env=dict(env, PDK_ROOT=str(pdk)),
                           capture_output=True, text=True)
        assert p.returncode == 0, p.stderr
        keys.append(p.stdout.strip())
    assert keys[0] != keys[1] and all(len(k) == 10 for k in keys)


def test_device_cache_keyed_by_kit(tmp_path, monkeypatch):
    """A device-parameter cache written with another kit is not used: extraction runs again."""
    from ibtessa import devices, tools
    cache = tmp_path / "device_params.json"
    key = {"corners": ["tt"], "temps": [27.0], "lengths": [0.5], "kit": "0123456789",
           "model_lib": str(tools.MODEL_LIB)}
    cache.write_text(json.dumps({"key": key, "params": []}))
    monkeypatch.setattr(devices, "CACHE", cache)

    class Ran(Exception):
        pass

    def fake_run(jobs, *a, **k):
        raise Ran()
    monkeypatch.setattr(devices, "run", fake_run)
    with pytest.raises(Ran):
        devices.extract(("tt",), (27.0,), (0.5,))
    key["kit"] = tools.kit_key()
    cache.write_text(json.dumps({"key": key, "params": []}))
    assert devices.extract(("tt",), (27.0,), (0.5,)) == []
