"""Compact capacitor arrays (issue 14): the MiM array over its own binary-weighted switches.

Size bounds are real bounds on the generated GDS (bounding box of the top cell), the switches lie
under the MiM, the pins sit on the cell edge, and the 4-bit array and the CAB routing switch are
DRC-clean in both decks and LVS CLEAN."""
import json

import klayout.db as db
import pytest

from ibtessa.cells.cap_array import layout as cal
from ibtessa.cells.transmission_gate import devices as tgd
from ibtessa.cells.transmission_gate import layout as tgl
from ibtessa.layout import L
from ibtessa.signoff.drc import klayout_drc, magic_drc
from ibtessa.signoff.lvs import lvs

# (width, height) bounds in um; measured 35.7 x 57.6, 53.4 x 71.9, 129.2 x 57.6 (the issue's
# target for the 4-bit array: about 60 x 80 um)
SIZE_BOUND_UM = {3: (36.0, 58.0), 4: (54.0, 72.5), 5: (130.0, 58.0)}


@pytest.fixture(scope="module")
def arrays():
    return {nb: cal.build(nb) for nb in (3, 4, 5)}


def _meta(gds):
    return json.loads(gds.with_suffix(".json").read_text())


@pytest.mark.parametrize("nbits", (3, 4, 5))
def test_size_bound(arrays, nbits):
    bb = _meta(arrays[nbits])["bbox"]
    w, h = bb[2] - bb[0], bb[3] - bb[1]
    bw, bh = SIZE_BOUND_UM[nbits]
    assert w <= bw and h <= bh, f"{nbits} bits: {w:.2f} x {h:.2f} um > {bw} x {bh} um"


@pytest.mark.parametrize("nbits", (3, 4, 5))
def test_switches_under_the_mim(arrays, nbits):
    """Every bit switch lies inside the MiM's x range and below its top; the cell is the MiM
    plus a pin margin: at most 5.5 um wider (pin via stacks 1.6 um out on each side, supply
    straps: 1.5 um more with three switch rows) and 2.5 um taller (the lowest switch row's a track 1.45 um under the MiM)."""
    gds = arrays[nbits]
    m = _meta(gds)
    mim = db.DBox(*m["mim"])
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(m["cell"])
    gates = [i for i in top.each_inst() if i.cell.name.startswith("transmission_gate_n")]
    assert sorted(i.cell.name for i in gates) == sorted(tgd.bit_switch(n) for n in range(nbits))
    for i in gates:
        b = i.dbbox()
        assert mim.left - 1e-6 <= b.left and b.right <= mim.right + 1e-6 and b.top <= mim.top, i.cell.name
    bb = top.dbbox()
    assert bb.width() <= mim.width() + 5.5 and bb.height() <= mim.height() + 2.5, (bb, mim)
    # the gates carry no metal 3: the MiM bottom plates lie over them
    for i in gates:
        assert i.cell.dbbox_per_layer(ly.layer(*L["m3"])).empty()


def test_pins_on_the_cell_edge(arrays):
    gds = arrays[4]
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("cap_array")
    bb = top.dbbox()
    texts = {}
    for layer in ("m3pin", "m4pin"):
        for s in top.shapes(ly.layer(*L[layer])).each():
            if s.is_text():
                texts[s.text_string] = (layer, s.dtext.x, s.dtext.y)
    assert set(texts) == {"a", "b", "b0", "b1", "b2", "b3", "vdd", "vss"}
    assert texts["a"][0] == "m4pin"
    for name, (_, x, y) in texts.items():   # within 2.5 um of an edge of the bounding box
        assert min(x - bb.left, bb.right - x, y - bb.bottom, bb.top - y) <= 2.5, name


def test_cap_array_4b_drc_lvs(arrays):
    gds = arrays[4]
    n, msgs = magic_drc(gds, "cap_array")
    assert n == 0, msgs
    n, per = klayout_drc(gds, "cap_array")
    assert n == 0, per
    r = lvs(gds, "cap_array")
    assert r.verdict == "CLEAN", r.details


def test_binary_weighted_bit_switches():
    """Bit k's switch is 2^k times the bit-0 gate (Ron x C_bit the same for every bit)."""
    w0 = tgd.widths_of(tgd.bit_switch(0))
    for k in range(5):
        assert tgd.widths_of(tgd.bit_switch(k)) == (w0[0] * 2 ** k, w0[1] * 2 ** k)


def test_routing_switch_layout_clean_and_smaller():
    cell = tgd.ROUTING_SWITCH
    gds = tgl.build_sized(cell)
    n, msgs = magic_drc(gds, cell)
    assert n == 0, msgs
    n, per = klayout_drc(gds, cell)
    assert n == 0, per
    r = lvs(gds, cell)
    assert r.verdict == "CLEAN", r.details
    bb = _meta(gds)["bbox"]
    full = tgl.build()
    ly = db.Layout()
    ly.read(str(full))
    fb = ly.top_cell().dbbox()
    assert (bb[2] - bb[0]) * (bb[3] - bb[1]) <= 0.65 * fb.area()
