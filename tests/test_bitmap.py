"""Unit tests of the configuration bit order (ibtessa/compiler/bitmap.py)."""
import pytest

from ibtessa.compiler.bitmap import (array_bits, cab_bits, flop_values, from_flops, shift,
                            to_bitstream)


def test_cab_bits_default():
    """Each transconductor has its own KM bits; all of a CAB's bits are contiguous."""
    b = cab_bits()
    assert b[:9] == ["kma0", "kma1", "kma2", "kmb0", "kmb1", "kmb2", "kmc0", "kmc1", "kmc2"]
    assert b[9:13] == ["capp0", "capp1", "capp2", "capp3"]
    assert b[13:17] == ["capn0", "capn1", "capn2", "capn3"]
    assert b[17:] == ["sw_in", "sw_fb", "sw_out", "sw_b", "sw_bx", "rst"]
    assert len(set(b)) == len(b) == 23


def test_cab_bits_sizes():
    assert len(cab_bits(mirror_bits=4, cap_bits=6)) == 3 * 4 + 12 + 6
    with pytest.raises(ValueError):
        cab_bits(-1)


def test_array_bits_row_major_then_matrix():
    a = array_bits(2, 3, 3, 4, n_matrix_switches=5)
    per = len(cab_bits())
    assert len(a) == 6 * per + 5 and len(set(a)) == len(a)
    assert a[0] == "cab0_0.kma0"
    assert a[per] == "cab0_1.kma0"          # row-major: column index runs first
    assert a[3 * per] == "cab1_0.kma0"
    assert a[-5:] == [f"sm{i}" for i in range(5)]


def test_first_bit_shifted_ends_in_last_flop():
    order = ["a", "b", "c", "d"]
    cfg = {"a": 1, "b": 0, "c": 1, "d": 1}
    stream = to_bitstream(cfg, order)
    assert stream == [1, 1, 0, 1]           # d first, a last
    state, _ = shift([0] * 4, stream)
    assert from_flops(state, order) == cfg
    assert state[-1] == stream[0]


def test_roundtrip_through_reference_chain_full_array():
    order = array_bits(2, 2, n_matrix_switches=7)
    cfg = {n: (i * 7 + 3) % 5 % 2 for i, n in enumerate(order)}
    state, _ = shift([0] * len(order), to_bitstream(cfg, order))
    assert from_flops(state, order) == cfg
    # shifting out: dout shows the loaded bits last flop first, i.e. the bitstream again
    _, seen = shift(state, [0] * len(order))
    assert seen == to_bitstream(cfg, order)


def test_planted_wrong_bit_is_detected():
    """The comparison used everywhere must see a single wrong bit."""
    order = array_bits(1, 2, n_matrix_switches=3)
    cfg = {n: i % 2 for i, n in enumerate(order)}
    stream = to_bitstream(cfg, order)
    bad = list(stream)
    bad[5] ^= 1
    state, _ = shift([0] * len(order), bad)
    got = from_flops(state, order)
    wrong = [n for n in order if got[n] != cfg[n]]
    assert wrong == [order[len(order) - 1 - 5]]


def test_missing_bits_default_zero_and_bad_names_rejected():
    order = cab_bits()
    assert flop_values({"kma1": 1}, order) == [0, 1] + [0] * (len(order) - 2)
    with pytest.raises(ValueError):
        to_bitstream({"km9": 1}, order)    # misspelt / non-existent bit
    with pytest.raises(ValueError):
        to_bitstream({"kma0": 2}, order)
    with pytest.raises(ValueError):
        to_bitstream({}, ["a", "a"])
