"""Netlist-level compiler: sizes 1x1, 1x2, 2x2; bad sizes rejected with nothing written; the Verilog
configuration model against the SPICE bit map (Icarus Verilog)."""
from __future__ import annotations

import random
import re
import shutil
import subprocess

import pytest

from ibtessa import BUILD
from ibtessa.compiler import bitmap
from ibtessa.compiler.array import ArrayError, ArraySpec
from ibtessa.compiler.views.spice import spice_bitmap
from ibtessa.compiler.compile import compile_array, main
from ibtessa.compiler.views import verilog

OUT = BUILD / "test_compile"
KIT = re.compile(r"sky130_fd_pr__(nfet_01v8|pfet_01v8|cap_mim_m3_1|res_high_po(_0p35)?)\b")


def _subckts(text):
    return set(re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I))


@pytest.mark.parametrize("rows,cols,cb,mb", [(1, 1, 4, 3), (1, 2, 3, 3), (2, 2, 5, 3), (1, 1, 4, 2), (1, 1, 3, 4)])
def test_compile_sizes(rows, cols, cb, mb):
    a = ArraySpec(rows, cols, cb, mb)
    out = OUT / f"{a.tag}_m{mb}_c{cb}"
    files = compile_array(a, out)
    top = (out / f"{a.top}.spice").read_text()
    for inc in re.findall(r"^\.include\s+(\S+)", top, re.M):
        assert (out / inc).exists(), inc
    merged = files["merged"].read_text()
    defined = _subckts(merged)
    # every instance of the merged deck refers to a defined subckt, a kit device or a kit std cell
    for line in merged.splitlines():
        if line.startswith("X"):
            model = line.split()[-1] if "=" not in line.split()[-1] else None
            if model is None:
                assert KIT.search(line), line
            else:
                assert model in defined or model.startswith("sky130_fd_sc_hd__"), line
    assert {a.top, a.cab, a.matrix, a.bias_tree, a.chain, a.gm_cell, a.cap_cell} <= defined
    # no ideal element in any generated cell
    for line in merged.splitlines():
        s = line.strip()
        assert not s or s[0] in "*.+xX", line
    # scan chain length = bit map length; one CAB instance per position; 4 bias outputs per CAB
    assert len(spice_bitmap(top)) == len(a.bits())
    assert len(re.findall(rf"^Xcab\d_\d .* {a.cab}$", top, re.M)) == rows * cols
    assert "## Specification" in (out / f"{a.top}_datasheet.md").read_text()
    # make rule reproduces the merged deck
    if shutil.which("make"):
        p = subprocess.run(["make", "-B", "-s", "-C", str(out)], capture_output=True, text=True)
        assert p.returncode == 0, p.stderr
        assert (out / f"{a.top}_merged.spice").read_text().split() == merged.split()


def test_transconductor_variant_matches_schematic():
    """The generated 3-bit transconductor equals the xschem netlist (same devices), so the 2/4-bit
    variants come from the same connection list."""
    from ibtessa.compiler.views.spice import transconductor_variant
    from ibtessa.netlist import netlist

    def devs(text):
        out = set()
        for l in text.splitlines():
            if l.startswith("X"):
                t = l.split()
                if "res_high_po" in l:
                    t[1:3] = sorted(t[1:3])
                out.add(" ".join(t[:6] if "res" not in l else t[:4]) + " " + " ".join(
                    sorted(x for x in t if x.startswith(("W=", "L=", "m=")))).replace(".0 ", " "))
        return out
    gen = devs(transconductor_variant(3))
    ref = devs(netlist("transconductor", outdir=OUT / "ref").read_text())
    assert len(gen) == len(ref) > 50
    assert gen == ref, sorted(gen ^ ref)[:6]


@pytest.mark.parametrize("argv,msg", [
    (["--rows", "0", "--cols", "1"], "rows"), (["--rows", "5", "--cols", "1"], "rows"),
    (["--rows", "1", "--cols", "7"], "cols"), (["--rows", "1", "--cols", "1", "--cap-bits", "2"], "cap bits"),
    (["--rows", "1", "--cols", "1", "--cap-bits", "6"], "cap bits"),
    (["--rows", "1", "--cols", "1", "--mirror-bits", "1"], "mirror bits"),
    (["--rows", "1", "--cols", "1", "--mirror-bits", "5"], "mirror bits")])
def test_bad_sizes_rejected(argv, msg, capsys, tmp_path):
    out = tmp_path / "bad"
    assert main(argv + ["-o", str(out)]) == 2
    err = capsys.readouterr().err
    assert msg in err and "out of range" in err and "nothing written" in err
    assert not out.exists()
    assert list(tmp_path.iterdir()) == []
    with pytest.raises(ArrayError):
        ArraySpec(*[int(x) for x in argv[1::2][:2]], 4, 3) if msg in ("rows", "cols") else ArraySpec(1, 1, 9, 9)


def test_failed_compile_leaves_old_output(tmp_path, monkeypatch):
    """A failure half-way writes nothing: the previous output stays, no temp dir is left."""
    from ibtessa.compiler.views import spice
    out = tmp_path / "1x1"
    compile_array(ArraySpec(1, 1), out)
    before = sorted(p.name for p in out.iterdir())
    monkeypatch.setattr(spice, "merge", lambda *a, **k: (_ for _ in ()).throw(RuntimeError("boom")))
    with pytest.raises(RuntimeError):
        compile_array(ArraySpec(1, 2), out)
    assert sorted(p.name for p in out.iterdir()) == before
    assert sorted(p.name for p in tmp_path.iterdir()) == ["1x1"]


@pytest.mark.parametrize("rows,cols,cb,mb", [(1, 1, 4, 3), (2, 2, 3, 4)])
def test_verilog_model_matches_spice_bitmap(rows, cols, cb, mb):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog is required"
    a = ArraySpec(rows, cols, cb, mb)
    out = OUT / f"v_{a.tag}"
    compile_array(a, out)
    smap = spice_bitmap((out / f"{a.top}.spice").read_text())     # flop -> SPICE net
    rnd = random.Random(7)
    for trial in range(3):
        vals = {b: rnd.randint(0, 1) for b in a.bits()}
        stream = bitmap.to_bitstream(vals, a.bits())
        flops = list(reversed(stream))                              # value of flop i after the shift
        net_val = {smap[i]: flops[i] for i in range(len(flops))}
        (out / "tb.v").write_text(verilog.testbench(a, stream))
        p = subprocess.run([iverilog, "-g2012", "-o", "tb.vvp", "tb.v", f"{a.top}_config.v"],
                           cwd=out, capture_output=True, text=True)
        assert p.returncode == 0, p.stderr
        r = subprocess.run([vvp, "-n", "tb.vvp"], cwd=out, capture_output=True, text=True)
        got = {}
        for line in r.stdout.splitlines():
            if line.startswith("FIELD"):
                _, f, v = line.split()
                got[f] = v
        nchk = 0
        for f, bl in verilog.fields(a):
            v = got[f]
            assert len(v) == len(bl)
            for j, b in enumerate(bl):       # bl LSB first, v printed MSB first
                net = "cfg_" + b.replace(".", "_")
                assert int(v[len(bl) - 1 - j]) == net_val[net], (f, b)
                nchk += 1
        assert nchk == len(a.bits())
        assert 0 < sum(flops) < len(flops)


# ------------------------------------------------------------------ output safety
def _snapshot(root):
    """{relative path: bytes} of every file under root (hidden ones included)."""
    return {str(p.relative_to(root)): p.read_bytes() for p in sorted(root.rglob("*")) if p.is_file()}


def _plant(d):
    d.mkdir(parents=True, exist_ok=True)
    (d / "notes.txt").write_text("user notes\n")
    (d / "sub").mkdir(exist_ok=True)
    (d / "sub" / "data.csv").write_text("1,2\n")


def _run(capsys, argv):
    rc = main(argv)
    err = capsys.readouterr().err
    return rc, err


def test_refuses_unmarked_nonempty_dir(tmp_path, capsys):
    out = tmp_path / "mine"
    _plant(out)
    before = _snapshot(tmp_path)
    rc, err = _run(capsys, ["--rows", "1", "--cols", "1", "-o", str(out)])
    assert rc == 2 and str(out) in err and "refusing" in err and "Traceback" not in err
    assert len(err.strip().splitlines()) == 1
    assert _snapshot(tmp_path) == before
    assert sorted(p.name for p in tmp_path.iterdir()) == ["mine"]


def test_refuses_dot_in_user_dir(tmp_path, capsys, monkeypatch):
    _plant(tmp_path)
    before = _snapshot(tmp_path)
    monkeypatch.chdir(tmp_path)
    rc, err = _run(capsys, ["--rows", "1", "--cols", "1", "-o", "."])
    assert rc == 2 and str(tmp_path) in err
    assert _snapshot(tmp_path) == before and len(list(tmp_path.iterdir())) == 2


@pytest.mark.parametrize("target", ["file", "file/below"])
def test_refuses_regular_file(tmp_path, capsys, target):
    (tmp_path / "file").write_text("precious\n")
    rc, err = _run(capsys, ["--rows", "1", "--cols", "1", "-o", str(tmp_path / target)])
    assert rc == 2 and "not a directory" in err and str(tmp_path / "file") in err
    assert len(err.strip().splitlines()) == 1
    assert (tmp_path / "file").read_text() == "precious\n"
    assert [p.name for p in tmp_path.iterdir()] == ["file"]


def test_marked_dir_keeps_user_files(tmp_path, capsys):
    """Success paths: new dir, empty dir, rewrite of a marked dir (other size) with user files."""
    import os
    from ibtessa.compiler.compile import MARKER
    out = tmp_path / "o"
    assert main(["--rows", "1", "--cols", "1", "-o", str(out)]) == 0
    assert (out / MARKER).is_file() and (out / "fpaa_1x1.spice").is_file()
    umask = os.umask(0o022)
    os.umask(umask)
    assert out.stat().st_mode & 0o777 == 0o777 & ~umask          # not mkdtemp's 0700
    _plant(out)
    (out / "fpaa_1x1.spice.bak").write_text("user backup\n")
    user = {k: v for k, v in _snapshot(out).items() if k in ("notes.txt", "sub/data.csv", "fpaa_1x1.spice.bak")}
    assert main(["--rows", "1", "--cols", "2", "-o", str(out)]) == 0
    after = _snapshot(out)
    assert {k: after[k] for k in user} == user
    assert "fpaa_1x2.spice" in after and "fpaa_1x1.spice" not in after   # own old file replaced
    assert not [p for p in out.iterdir() if ".tmp" in p.name]
    # the same size again into the marked dir
    assert main(["--rows", "1", "--cols", "2", "-o", str(out)]) == 0
    assert {k: _snapshot(out)[k] for k in user} == user
    # an existing empty directory is accepted
    empty = tmp_path / "empty"
    empty.mkdir()
    assert main(["--rows", "1", "--cols", "1", "-o", str(empty)]) == 0
    assert (empty / "fpaa_1x1_merged.spice").is_file()


def test_marked_dir_refuses_overwriting_user_file(tmp_path, capsys):
    out = tmp_path / "o"
    assert main(["--rows", "1", "--cols", "1", "-o", str(out)]) == 0
    _plant(out)
    (out / "fpaa_1x2.spice").write_text("user's own netlist\n")    # a name the 1x2 compile writes
    before = _snapshot(tmp_path)
    rc, err = _run(capsys, ["--rows", "1", "--cols", "2", "-o", str(out)])
    assert rc == 2 and str(out / "fpaa_1x2.spice") in err
    assert _snapshot(tmp_path) == before


def test_bad_marker_refused(tmp_path, capsys):
    from ibtessa.compiler.compile import MARKER
    out = tmp_path / "o"
    _plant(out)
    (out / MARKER).write_text("garbage")
    before = _snapshot(tmp_path)
    rc, err = _run(capsys, ["--rows", "1", "--cols", "1", "-o", str(out)])
    assert rc == 2 and MARKER in err and str(out) in err
    assert _snapshot(tmp_path) == before


def test_failure_paths_keep_user_files(tmp_path, capsys, monkeypatch):
    """Bad size, bad results file and a tool failure half-way, into a marked directory holding
    user files and into a new one: nothing changes, no temporary directory is left."""
    from ibtessa.compiler.views import spice as spice_view
    out = tmp_path / "o"
    assert main(["--rows", "1", "--cols", "1", "-o", str(out)]) == 0
    _plant(out)
    (tmp_path / "beside.txt").write_text("next to the output\n")
    before = _snapshot(tmp_path)
    for argv in (["--rows", "9", "--cols", "1"], ["--rows", "1", "--cols", "1", "--results", str(tmp_path / "none.json")],
                 ["--rows", "1", "--cols", "1", "--results", str(tmp_path / "beside.txt")]):
        for o in (out, tmp_path / "new"):
            rc, err = _run(capsys, argv + ["-o", str(o)])
            assert rc == 2 and len(err.strip().splitlines()) == 1 and "Traceback" not in err, err
            assert _snapshot(tmp_path) == before
    from ibtessa.tools import SimError

    def boom(*a, **k):
        raise SimError("xschem failed (planted)")
    monkeypatch.setattr(spice_view, "merge", boom)
    for o in (out, tmp_path / "new"):
        rc, err = _run(capsys, ["--rows", "1", "--cols", "2", "-o", str(o)])
        assert rc == 2 and "planted" in err
        assert _snapshot(tmp_path) == before
        assert sorted(p.name for p in tmp_path.iterdir()) == ["beside.txt", "o"]
    monkeypatch.setattr(spice_view, "merge", lambda *a, **k: (_ for _ in ()).throw(KeyboardInterrupt()))
    with pytest.raises(KeyboardInterrupt):
        compile_array(ArraySpec(1, 2), out)
    assert _snapshot(tmp_path) == before


# ------------------------------------------------------------------ clean views
def _umask():
    import os
    m = os.umask(0o022)
    os.umask(m)
    return m


@pytest.mark.parametrize("junctions", [False, True])
def test_views_clean(tmp_path, junctions):
    """One definition per subckt in the merged deck, one cell per file, no machine path in any
    output, ordinary file modes."""
    import os
    from ibtessa import ROOT
    from ibtessa.tools import PDK_ROOT
    a = ArraySpec(1, 2)
    out = tmp_path / "o"
    files = compile_array(a, out, junctions=junctions)
    merged = files["merged"].read_text()
    names = re.findall(r"^\.subckt\s+(\S+)", merged, re.M | re.I)
    assert len(names) == len(set(names)), sorted(n for n in names if names.count(n) > 1)
    for cell, p in files.items():
        if cell != "merged":
            defined = re.findall(r"^\.subckt\s+(\S+)", p.read_text(), re.M | re.I)
            assert defined == [cell], (p.name, defined)
    m = _umask()
    assert out.stat().st_mode & 0o777 == 0o777 & ~m
    home = os.path.expanduser("~")
    for p in out.iterdir():
        assert p.stat().st_mode & 0o777 == 0o666 & ~m, p.name
        text = p.read_text()
        for bad in {str(ROOT), str(PDK_ROOT), str(tmp_path), home, "/tmp/"}:
            assert bad not in text, (p.name, bad)


def test_ngspice_reads_merged_deck_without_warning(tmp_path):
    from ibtessa.tools import MODEL_LIB, STDCELL_SPICE, require_tool
    a = ArraySpec(1, 1)
    files = compile_array(a, tmp_path / "o")
    top = (tmp_path / "o" / f"{a.top}.spice").read_text()
    pins = re.search(rf"^\.subckt {a.top} (.*)$", top, re.M).group(1).split()
    deck = tmp_path / "read.sp"
    deck.write_text(f"* ngspice reads the merged deck\n.lib {MODEL_LIB} tt\n.include {STDCELL_SPICE}\n"
                    f".include {files['merged']}\nXTOP {' '.join(pins)} {a.top}\n"
                    ".control\necho DECK-READ\nquit\n.endc\n.end\n")
    p = subprocess.run([require_tool("ngspice"), "-b", str(deck)], capture_output=True, text=True,
                       cwd=tmp_path, timeout=600)
    log = p.stdout + p.stderr
    assert p.returncode == 0 and "DECK-READ" in log, log[-2000:]
    bad = [l for l in log.splitlines() if any(w in l.lower() for w in ("warning", "error", "redefinition", "unknown"))]
    assert not bad, bad


# ------------------------------------------------------------------ datasheet
def test_datasheet_filled_by_default(tmp_path):
    """`compile` without --results fills the datasheet from the committed results of the last
    `make spec` (reports/spec_results.json): a measured value in every row of the table that the
    results measure (the rest are unmet-list rows without a measurement), conditions, current,
    pins with direction and range, scan timing and power-on state, Gm and fu per code."""
    import json
    from ibtessa import ROOT
    from ibtessa.compiler.views.datasheet import DEFAULT_RESULTS
    from ibtessa.spec import load_table
    assert DEFAULT_RESULTS == ROOT / "reports" / "spec_results.json" and DEFAULT_RESULTS.is_file()
    res = json.loads(DEFAULT_RESULTS.read_text())["lines"]
    measured = {l["quantity"] for l in res if l["value"] is not None}
    unmeasured = {l["quantity"] for l in res if l["value"] is None and l["verdict"].startswith("UNMET")}
    a = ArraySpec(1, 1)
    assert main(["--rows", "1", "--cols", "1", "-o", str(tmp_path / "o")]) == 0
    text = (tmp_path / "o" / f"{a.top}_datasheet.md").read_text()
    spec = text.split("## Specification")[1].split("## Unmet")[0]
    rows = [l.split(" | ") for l in spec.splitlines() if l.startswith("| ") and not l.startswith("| row")]
    checks = [ch.quantity for r in load_table() for ch in r.checks]
    assert len(rows) == len(checks) >= 19
    for r in rows:
        q, meas = r[2], r[4]
        if q in measured:
            assert meas != "not measured" and ("PASS" in meas or "UNMET" in meas), r
        else:
            assert q in unmeasured and meas == "not measured", r
    for words in ("## Conditions", "-40..125 C", "1.62..1.98 V", "Per CAB", "uA at tt 27C",
                  "| vdd | supply |", "| clk | digital input |", "| vctrl0_0 | analog input | 0..1.8 V",
                  "Input common-mode range", "5ns clk", "Power-on state", "## Gm and fu per code",
                  "| 8 |", "## Unmet figures", "cab_current"):
        assert words in text, words
