"""The ONE definition of the FPAA configuration bit order (which scan flop holds which bit).

Everything that needs to know where a configuration bit lives (the compiler that writes a
bitstream, the scan-chain netlist generator, benches, tests) takes the order from here.

Scan chain convention (see ibtessa/cells/scan_chain):

    din -> flop 0 (q0) -> flop 1 (q1) -> ... -> flop N-1 (q{N-1}) -> dout

`order[i]` is the name of the configuration bit held by flop i (pin q<i>) once the whole
bitstream has been shifted in. Because each clock edge moves every bit one flop further from
`din`, the FIRST bit shifted in travels furthest and ends up in the LAST flop (q{N-1}); the last
bit shifted in stays in flop 0. `to_bitstream` therefore returns the bits in reverse flop order.
"""
from __future__ import annotations

from typing import Iterable

# The CAB's transconductors: GmA (input A), GmB (input B, straight or crossed), GmC (the CAB's own
# output, crossed: feedback). Each has its own KM bits; its enable is its routing bit (GmA: sw_in,
# GmB: sw_b or sw_bx, GmC: sw_fb): a transconductor whose input is not routed is powered down.
GMS = ("a", "b", "c")
# Routing and control bits of one CAB, in chain order (after the KM and capacitor bits).
CAB_ROUTING_BITS = (
    "sw_in",    # GmA on, its input to the CAB's A input (else powered down, input at vcm)
    "sw_fb",    # GmC on, its input to the CAB's own output crossed (negative feedback)
    "sw_out",   # the CAB output to its output pins
    "sw_b",     # GmB on, input B straight
    "sw_bx",    # GmB on, input B crossed (inverted)
    "rst",      # integrator reset: op-amp in unity feedback, capacitors discharged
)


def cab_bits(mirror_bits: int = 3, cap_bits: int = 4) -> list[str]:
    """Ordered names of one CAB's configuration bits (flop order within the CAB); all of a CAB's
    bits are contiguous, so a CAB tile carries its own flip-flops.

    1. ``kma0 .. kma{m-1}``, ``kmb0 ..``, ``kmc0 ..``: KM code (KM = 1 + code) of GmA, GmB, GmC, LSB first;
    2. ``capp0 .. capp{cap_bits-1}``: binary-weighted feedback capacitor array on the + side, LSB first;
    3. ``capn0 .. capn{cap_bits-1}``: the same for the - side array;
    4. ``CAB_ROUTING_BITS`` (``sw_in, sw_fb, sw_out, sw_b, sw_bx, rst``).

    Default: 9 + 4 + 4 + 6 = 23 bits.
    """
    if mirror_bits < 0 or cap_bits < 0:
        raise ValueError("bit counts must be >= 0")
    return ([f"km{g}{i}" for g in GMS for i in range(mirror_bits)]
            + [f"capp{i}" for i in range(cap_bits)]
            + [f"capn{i}" for i in range(cap_bits)]
            + list(CAB_ROUTING_BITS))


def cab_prefix(row: int, col: int) -> str:
    """Name prefix of the bits of the CAB at (row, col): ``cab<row>_<col>.``"""
    return f"cab{row}_{col}."


def array_bits(rows: int, cols: int, mirror_bits: int = 3, cap_bits: int = 4,
               n_matrix_switches: int = 0) -> list[str]:
    """Ordered bit names of the whole array (flop order, flop 0 first).

    The CABs come in row-major order (cab0_0, cab0_1, ..., cab1_0, ...), each contributing
    ``cab_bits(mirror_bits, cap_bits)`` prefixed with ``cab<r>_<c>.``; then the switch-matrix
    enables ``sm0 .. sm{n_matrix_switches-1}``.
    """
    if rows < 0 or cols < 0 or n_matrix_switches < 0:
        raise ValueError("rows, cols and n_matrix_switches must be >= 0")
    one = cab_bits(mirror_bits, cap_bits)
    names = [cab_prefix(r, c) + b for r in range(rows) for c in range(cols) for b in one]
    names += [f"sm{i}" for i in range(n_matrix_switches)]
    return names


def _check_order(order: list[str]) -> None:
    if len(set(order)) != len(order):
        dup = sorted({n for n in order if order.count(n) > 1})
        raise ValueError(f"bit order has duplicate names: {dup[:5]}")


def flop_values(config: dict[str, int], order: list[str]) -> list[int]:
    """Value each flop must hold: ``flop_values(...)[i]`` is the bit for flop i (pin q<i>).

    Bits not named in `config` are 0. A name in `config` that is not in `order`, or a value other
    than 0/1, raises ValueError (a misspelt bit must not be silently dropped).
    """
    order = list(order)
    _check_order(order)
    known = set(order)
    unknown = [k for k in config if k not in known]
    if unknown:
        raise ValueError(f"configuration names bits not in the order: {unknown[:5]}")
    out = []
    for name in order:
        v = config.get(name, 0)
        if v not in (0, 1, True, False):
            raise ValueError(f"bit {name} = {v!r}; must be 0 or 1")
        out.append(int(v))
    return out


def to_bitstream(config: dict[str, int], order: list[str]) -> list[int]:
    """Bits in the order they are shifted in at `din`, one per rising clock edge.

    ``stream[0]`` is shifted in first and, after ``len(order)`` edges, sits in the LAST flop
    (``order[-1]``, pin q{N-1}); ``stream[-1]`` is shifted in last and sits in flop 0
    (``order[0]``). So ``stream == list(reversed(flop_values(config, order)))``.
    """
    return list(reversed(flop_values(config, order)))


def shift(state: list[int], stream: Iterable[int]) -> tuple[list[int], list[int]]:
    """Reference model of the chain: clock `stream` in at din starting from flop `state`.

    Returns (new flop state, bits seen at dout just BEFORE each edge, i.e. what a tester reads
    from dout while shifting). Used by the benches and tests as the expected behaviour.
    """
    q = list(state)
    seen = []
    for b in stream:
        seen.append(q[-1] if q else int(b))
        q = [int(b)] + q[:-1]
    return q, seen


def from_flops(values: list[int], order: list[str]) -> dict[str, int]:
    """Inverse of `flop_values`: read a flop state back into a {name: bit} dict."""
    if len(values) != len(order):
        raise ValueError(f"{len(values)} flop values for {len(order)} bits")
    return {n: int(v) for n, v in zip(order, values)}
