"""Instances and pins of `scan_chain_<N>`: N sky130_fd_sc_hd__dfxtp_1 flops in series and a
buf_2 on dout (kit standard cells, referenced by name, never copied)."""
from __future__ import annotations

FLOP_CELL = "sky130_fd_sc_hd__dfxtp_1"      # pins CLK D VGND VNB VPB VPWR Q
DOUT_BUF_CELL = "sky130_fd_sc_hd__buf_2"    # pins A VGND VNB VPB VPWR X
SPICE_PIN_ORDER = {FLOP_CELL: ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"],
                   DOUT_BUF_CELL: ["A", "VGND", "VNB", "VPB", "VPWR", "X"]}
POWER = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}


def cell_name(n: int) -> str:
    return f"scan_chain_{n}"


def pins(n: int) -> list[str]:
    return ["clk", "din", "dout"] + [f"q{i}" for i in range(n)] + ["vdd", "vss"]


def pin_dirs(n: int) -> list[tuple[str, str]]:
    return [(p, "in" if p in ("clk", "din") else "inout" if p in ("vdd", "vss") else "out")
            for p in pins(n)]


def instances(n: int) -> list[tuple[str, str, dict[str, str]]]:
    """The connection list: (instance name, kit cell, {cell pin: net})."""
    if n < 1:
        raise ValueError("a scan chain needs at least one flop")
    insts = []
    for i in range(n):
        d = "din" if i == 0 else f"q{i - 1}"
        insts.append((f"xff{i}", FLOP_CELL, {"CLK": "clk", "D": d, **POWER, "Q": f"q{i}"}))
    insts.append(("xbufo", DOUT_BUF_CELL, {"A": f"q{n - 1}", **POWER, "X": "dout"}))
    return insts
