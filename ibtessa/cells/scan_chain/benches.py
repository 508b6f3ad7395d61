"""Benches of `scan_chain_<N>`: scan_chain_shift (transistor-level shift-in / shift-out with
the kit's standard-cell SPICE, benches/scan_chain_shift.sp.j2) and the gate-level Icarus bench
against the behavioural model. Row: scan_shift (scan_errors)."""
from __future__ import annotations

import random
import shutil
import subprocess
from pathlib import Path

from ibtessa import BUILD, ROOT
from ibtessa.bench import Bench, Block
from ibtessa.cells.scan_chain.schematic import write_spice, write_verilog, write_verilog_behavioural
from ibtessa.sim import Job, run
from ibtessa.tools import STDCELL_VERILOG, SimError, require_tool

# bench defaults
clk_period_ns = 5.0        # 200 MHz shift clock in the benches; worst tcq (ss 125C 1.62V) is ~0.5 ns
clk_edge_ns = 0.1          # clock and din rise/fall time
load_cap_fF = 5.0          # load on every q pin and on dout (stands for the switch gate + wire)
short_n_bits = 8           # chain length simulated at transistor level in the short form
full_n_bits = 16


# ---------------------------------------------------------------- test patterns

def pattern(n: int, seed: int = 1) -> list[int]:
    """First flop state to load (index = flop, q0 first). n=8: 0xA5 with q0 = LSB.
    Other n: fixed-seed pseudo-random pattern containing both values."""
    if n == 8:
        return [(0xA5 >> i) & 1 for i in range(8)]
    if n < 2:
        return [1] * n
    rng = random.Random(seed * 7919 + n)
    while True:
        p = [rng.randint(0, 1) for _ in range(n)]
        if 0 < sum(p) < n:
            return p


def test_sequence(n: int):
    """Stimulus and expected response of the shift test (used by both the SPICE and Icarus benches).

    Phase 1 (edges 0..n-1): shift `pattern(n)` in (bit order from ibtessa.compiler.bitmap.to_bitstream);
    phase 2 (edges n..2n-1): shift a walking one in (a single 1 followed by zeros) while the
    phase-1 pattern comes out at dout. After EVERY edge all q pins and dout are checked where the
    reference model knows the value (flops not yet reached by the stream are unknown -> None).

    Returns (stream, states) with stream[k] the din bit for edge k and states[k] the expected
    [q0..q{n-1}, dout] after edge k.
    """
    from ibtessa.compiler.bitmap import to_bitstream
    order = [f"q{i}" for i in range(n)]
    p1 = pattern(n)
    walk = [0] * (n - 1) + [1]  # flop state whose bitstream is 1, 0, 0, ...
    stream = (to_bitstream(dict(zip(order, p1)), order)
              + to_bitstream(dict(zip(order, walk)), order))
    q = [None] * n
    states = []
    for b in stream:
        q = [b] + q[:-1]
        states.append(q + [q[-1]])
    assert states[n - 1][:n] == p1 and states[2 * n - 1][:n] == walk
    return stream, states


def samples(n: int, plant_error: int = -1):
    """Flatten the checks: list of (edge index, node, expected bit). `plant_error` >= 0 flips the
    expected value of that check (test hook: the bench must then report exactly one error)."""
    stream, states = test_sequence(n)
    nodes = [f"q{i}" for i in range(n)] + ["dout"]
    out = [(k, nodes[i], v) for k, st in enumerate(states) for i, v in enumerate(st) if v is not None]
    if 0 <= plant_error < len(out):
        k, node, v = out[plant_error]
        out[plant_error] = (k, node, 1 - v)
    return stream, out


# ---------------------------------------------------------------- transistor-level bench

def shift_job(n: int, corner: str, temp: float, vdd: float, plant_error: int = -1,
              period_ns: float = clk_period_ns, tag: str = "") -> Job:
    stream, checks = samples(n, plant_error)
    _, states = test_sequence(n)
    nodes = [f"q{i}" for i in range(n)] + ["dout"]
    tmeas = []  # (name, edge index, node, 'rise'|'fall') for every expected output transition
    for k in range(1, len(states)):
        for i, node in enumerate(nodes):
            a, b = states[k - 1][i], states[k][i]
            if a is not None and b is not None and a != b:
                kind = "r" if b else "f"
                pre = "tcqd" if node == "dout" else "tcq"
                tmeas.append((f"{pre}{kind}_{node}_{k}", k, node, "rise" if b else "fall"))
    net = write_spice(n)
    name = f"scan_chain{n}_{corner}_{temp:g}C_{vdd:g}V_{period_ns:g}ns{tag}"
    return Job(bench="scan_chain_shift.sp.j2", name=name, corner=corner, temp=temp, vdd=vdd,
               netlist={f"scan_chain_{n}": net},
               params=dict(n=n, stream=stream, checks=checks, tmeas=tmeas, period=period_ns,
                           tedge=clk_edge_ns, cload=load_cap_fF, cell=f"scan_chain_{n}"),
               timeout_s=600)


def timing(res) -> dict:
    """Worst clock->q delays (ps) from a shift bench result."""
    m = res.meas
    def worst(prefix):
        v = [x for k, x in m.items() if k.startswith(prefix)]
        return max(v) * 1e12 if v else float("nan")
    return {"tcq_rise_max_ps": worst("tcqr_"), "tcq_fall_max_ps": worst("tcqf_"),
            "tcq_dout_rise_max_ps": worst("tcqdr_"), "tcq_dout_fall_max_ps": worst("tcqdf_")}


def run_shift(jobs: list[Job], workers: int = 3):
    return run(jobs, workers=workers)


# ---------------------------------------------------------------- gate-level (Icarus) bench

TB = ROOT / "tests/cases/scan_chain_tb.v"


def icarus(n: int = 8, plant_error: int = -1, workdir: Path | None = None) -> dict:
    """Simulate structural scan_chain_<n>.v (kit Verilog models, -DFUNCTIONAL -DUNIT_DELAY=#1
    -DUSE_POWER_PINS) next to the behavioural model; returns {'errors': int, 'beh_errors': int, 'log': str}."""
    iverilog, vvp = require_tool("iverilog"), require_tool("vvp")
    wd = Path(workdir or BUILD / "icarus" / f"scan_chain_{n}")
    if wd.exists():
        shutil.rmtree(wd)
    wd.mkdir(parents=True)
    struct_v = write_verilog(n, wd)
    beh_v = write_verilog_behavioural(n, wd)
    stream, states = test_sequence(n)
    _, checks = samples(n, plant_error)
    nodes = [f"q{i}" for i in range(n)] + ["dout"]
    exp = [["x"] * (n + 1) for _ in states]
    for k, node, val in checks:
        exp[k][nodes.index(node)] = str(val)
    (wd / "stream.mem").write_text("\n".join(map(str, stream)) + "\n")
    # one line per edge, MSB first: dout, q{n-1} .. q0 ('x' = not yet known)
    (wd / "expect.mem").write_text("\n".join("".join(reversed(e)) for e in exp) + "\n")
    qs = ", ".join(f"q{i}" for i in range(n))
    (wd / "dut.vh").write_text(
        f"`define N {n}\n"
        f"`define DUT scan_chain_{n}\n`define BEH scan_chain_{n}_beh\n"
        f"`define QLIST {{{', '.join(f'q{i}' for i in reversed(range(n)))}}}\n"
        f"`define QLIST_B {{{', '.join(f'b{i}' for i in reversed(range(n)))}}}\n"
        f"`define DUT_PORTS .clk(clk), .din(din), .dout(dout), .vdd(vdd), .vss(vss), "
        + ", ".join(f".q{i}(q{i})" for i in range(n)) + "\n"
        f"`define BEH_PORTS .clk(clk), .din(din), .dout(bdout), .vdd(vdd), .vss(vss), "
        + ", ".join(f".q{i}(b{i})" for i in range(n)) + "\n"
        f"`define QDECL wire {qs};\n"
        f"`define BDECL wire {', '.join(f'b{i}' for i in range(n))};\n")
    v = STDCELL_VERILOG
    cmd = [iverilog, "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-DUSE_POWER_PINS",
           "-I", str(wd), "-I", str(v), "-o", "tb.vvp", str(TB), str(struct_v), str(beh_v),
           str(v / "primitives.v"), str(v / "sky130_fd_sc_hd.v")]
    p = subprocess.run(cmd, cwd=wd, capture_output=True, text=True, timeout=300)
    if p.returncode != 0:
        raise SimError(f"iverilog failed: {p.stderr[-800:]}")
    r = subprocess.run([vvp, "-n", "tb.vvp"], cwd=wd, capture_output=True, text=True, timeout=300)
    log = r.stdout + r.stderr
    (wd / "vvp.log").write_text(log)
    res = {"log": log}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == "MEAS":
            res[parts[1]] = int(parts[2])
    if "errors" not in res or "beh_errors" not in res:
        raise SimError(f"Icarus bench printed no MEAS errors line; see {wd}/vvp.log")
    return res


# ---------------------------------------------------------------- spec interface

def chain_bits(cond) -> int:
    return short_n_bits if cond.short else full_n_bits


def shift_jobs(cond, netlist=None) -> list[Job]:
    """Shift benches at cond.grid() (1.8 V) plus ss/125/1.62 V (and ss/-40/1.62 V in the full
    form). netlist: not used (the chain's SPICE is written from its connection list)."""
    n = chain_bits(cond)
    jobs = [shift_job(n, c, t, 1.8) for c, t in cond.grid()]
    jobs.append(shift_job(n, "ss", 125.0, 1.62))
    if not cond.short:
        jobs.append(shift_job(n, "ss", -40.0, 1.62))
    return jobs


def measure(cond, res: dict):
    """scan_errors per condition = mismatched bits (q after shift-in, dout during shift-out, q after
    the second pattern) at transistor level; plus one gate-level (Icarus) condition. 0 = pass."""
    from ibtessa.spec import Measurement
    n = chain_bits(cond)
    out = []
    for r in res["scan_chain_shift"]:
        j = r.job
        out.append(Measurement("scan_errors",
                               f"{j.corner} {j.temp:g}C {j.vdd:g}V N={n} {j.params['period']:g}ns clk",
                               r["errors"]))
    ic = icarus(n)
    out.append(Measurement("scan_errors", f"Icarus gate-level N={n} kit Verilog", ic["errors"]))
    return out


BLOCK = Block("scan_chain", (Bench("scan_chain_shift", "scan_chain_shift.sp.j2", shift_jobs),), measure)
