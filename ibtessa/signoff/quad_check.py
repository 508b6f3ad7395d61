"""Layout check of the transconductor input quad (issue 14 item 4), on the GDS with klayout.db.

quad_check(gds, meta) -> QuadCheck(ok, failures, figures)

Nets are traced from the GDS itself (klayout.db.LayoutToNetlist over poly/li/met1..met4 with
their contacts and vias, named by the met3/met4 texts); the generator's JSON gives only what to
look for: the quad's A gate nets (s1, s2), B gate nets (gb1, gb2) and the rail names.
  1. guard ring: the p+ tap ring (tap & psdm) is one closed ring (a polygon with a hole) whose
     hole holds every quad gate; the n-well ring is closed and holds the p-tap ring; an n+ tap
     ring (tap & nsdm) runs closed inside it. The p-tap ring's net is vss, the n-tap ring's vdd.
  2. shield: the gate-net wiring (met1..met3) in the quad's window (the n-well ring's x span,
     from the ring's bottom to the top of the quad's gate-track band) is covered by
     met4 on net vss, and every gate-net met3 track there has a vss met3 track beside it on
     both sides (within one track pitch).
  3. common centroid: gate areas (poly & diff) inside the ring, grouped by their poly net; the
     area-weighted centroids of A and B coincide within GRID, and A and B have equal gate area.
A planted gap in a ring (fault ring_gap) or a moved quad device (fault move_device) fails it.
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ibtessa.layout import L

GRID = 0.01          # um: centroid tolerance (two placement grid steps of 5 nm)
LBL = (70, 5)


@dataclass
class QuadCheck:
    ok: bool
    failures: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)


def _l2n(ly: db.Layout, top: db.Cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    lay = {}
    for n in ("poly", "licon", "li", "mcon", "m1", "via1", "m2", "via2", "m3", "via3", "m4",
              "diff", "tap", "psdm", "nsdm", "nwell"):
        lay[n] = l2n.make_layer(ly.layer(*L[n]), n)
    t3 = l2n.make_text_layer(ly.layer(*LBL), "m3lbl")
    t3p = l2n.make_text_layer(ly.layer(*L["m3pin"]), "m3pin")
    t4p = l2n.make_text_layer(ly.layer(*L["m4pin"]), "m4pin")
    # the resistor body (poly under the res_high_po id layer 66/13) does not conduct like a wire
    lay["poly"] = lay["poly"] - l2n.make_layer(ly.layer(66, 13), "polyres")
    l2n.register(lay["poly"], "polyc")
    ptap = lay["tap"] & lay["psdm"]
    ntap = lay["tap"] & lay["nsdm"]
    l2n.register(ptap, "ptap")
    l2n.register(ntap, "ntap")
    lay["ptap"], lay["ntap"] = ptap, ntap
    chain = ["li", "mcon", "m1", "via1", "m2", "via2", "m3", "via3", "m4"]
    for n in chain + ["poly", "licon", "ptap", "ntap"]:
        l2n.connect(lay[n])
    for a, b in zip(chain, chain[1:]):
        l2n.connect(lay[a], lay[b])
    for n in ("poly", "ptap", "ntap"):
        l2n.connect(lay["licon"], lay[n])
    l2n.connect(lay["licon"], lay["li"])
    l2n.connect(lay["m3"], t3)
    l2n.connect(lay["m3"], t3p)
    l2n.connect(lay["m4"], t4p)
    l2n.extract_netlist()
    return l2n, lay


def _name(net) -> str | None:
    return net.expanded_name() if net is not None else None


def _closed_ring(region: db.Region, inside: db.Box) -> db.Polygon | None:
    """The polygon of `region` that has a hole containing box `inside`, if any."""
    for p in region.merged().each():
        for h in range(p.holes()):
            hole = db.Polygon(list(p.each_point_hole(h)))
            if (db.Region(db.Box(inside)) - db.Region(hole)).is_empty():
                return p
    return None


def quad_check(gds, meta=None) -> QuadCheck:
    gds = Path(gds)
    meta = json.loads(Path(meta or gds.with_suffix(".json")).read_text()) if not isinstance(meta, dict) else meta
    q = meta["quad"]
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(meta["cell"])
    l2n, lay = _l2n(ly, top)
    dbu = ly.dbu
    fails, fig = [], {}

    def flat(name):
        return db.Region(top.begin_shapes_rec(ly.layer(*L[name])))

    def net_shapes(layer, names):
        out = db.Region()
        for nm in names:
            net = l2n.netlist().circuit_by_name(top.name).net_by_name(nm)
            if net is None:
                continue
            out += l2n.shapes_of_net(net, lay[layer], True)
        return out

    # ---- quad gates: poly & diff inside the p-tap ring's outline, by net
    ring_bb = db.DBox(*q["nwell_ring"]).to_itype(dbu)
    gates = (flat("poly") & flat("diff")) & db.Region(ring_bb)
    groups = {}
    for g in gates.each():
        c = g.bbox().center()
        net = l2n.probe_net(lay["poly"], db.DPoint(c.x * dbu, c.y * dbu))
        groups.setdefault(_name(net), []).append(g)
    a = [g for n in q["a_nets"] for g in groups.get(n, [])]
    b = [g for n in q["b_nets"] for g in groups.get(n, [])]
    fig["gates"] = {k: len(v) for k, v in groups.items()}

    def centroid(ps):
        A = sum(p.area() for p in ps)
        x = sum(p.area() * p.bbox().center().x for p in ps) / A
        y = sum(p.area() * p.bbox().center().y for p in ps) / A
        return A * dbu * dbu, x * dbu, y * dbu

    if not a or not b:
        fails.append(f"quad gates not found: A {len(a)}, B {len(b)} ({fig['gates']})")
    else:
        aa, ax, ay = centroid(a)
        ba, bx, by = centroid(b)
        fig["centroid_A"], fig["centroid_B"] = (round(ax, 4), round(ay, 4)), (round(bx, 4), round(by, 4))
        fig["gate_area_A"], fig["gate_area_B"] = round(aa, 4), round(ba, 4)
        d = max(abs(ax - bx), abs(ay - by))
        fig["centroid_offset_um"] = round(d, 4)
        if d > GRID:
            fails.append(f"quad not common-centroid: A at ({ax:.3f}, {ay:.3f}), B at ({bx:.3f}, {by:.3f}) um")
        if abs(aa - ba) > 1e-6:
            fails.append(f"quad A/B gate areas differ: {aa:.3f} vs {ba:.3f} um2")
    quad_bb = (db.Region(a + b).bbox() if a and b else db.Box())

    # ---- rings
    ptap = (flat("tap") & flat("psdm")).merged()
    pring = _closed_ring(ptap, quad_bb) if a and b else None
    if pring is None:
        fails.append("p-tap guard ring is not closed around the quad")
    else:
        net = l2n.probe_net(lay["ptap"], _inner_point(pring, dbu))
        fig["ptap_ring_net"] = _name(net)
        if _name(net) != "vss":
            fails.append(f"p-tap guard ring is on net {_name(net)}, not vss")
    nw = flat("nwell").merged()
    nring = _closed_ring(nw, pring.bbox()) if pring is not None else None
    if nring is None:
        fails.append("n-well guard ring is not closed around the p-tap ring")
    ntap = (flat("tap") & flat("nsdm")).merged()
    ntring = _closed_ring(ntap, pring.bbox()) if pring is not None else None
    if ntring is None:
        fails.append("n-tap ring in the n-well ring is not closed")
    else:
        net = l2n.probe_net(lay["ntap"], _inner_point(ntring, dbu))
        fig["ntap_ring_net"] = _name(net)
        if _name(net) != "vdd":
            fails.append(f"n-tap guard ring is on net {_name(net)}, not vdd")
        if nring is not None and not (db.Region(ntring) - db.Region(nring)).is_empty():
            fails.append("n-tap ring not inside the n-well ring")

    # ---- shield
    # window: the quad's own routing, i.e. the n-well ring's x span, from the ring's bottom to
    # the top of the quad's gate-track band (beyond it the nets run to their trunks)
    win = db.Region(db.DBox(q["nwell_ring"][0], q["nwell_ring"][1], q["nwell_ring"][2],
                            q["gate_band"][1]).to_itype(dbu))
    gnets = q["gate_nets"]
    wires = db.Region()
    for layer in ("m1", "m2", "m3"):
        wires += net_shapes(layer, gnets) & win
    vss_m4 = net_shapes("m4", ["vss"])
    bare = wires - vss_m4
    fig["gate_wire_area_um2"] = round(wires.area() * dbu * dbu, 3)
    fig["unshielded_area_um2"] = round(bare.area() * dbu * dbu, 4)
    if wires.is_empty():
        fails.append("no gate-net wiring found near the quad")
    elif not bare.is_empty():
        fails.append(f"gate nets not covered by the vss met4 shield: {fig['unshielded_area_um2']} um2 bare")
    vss_m3 = net_shapes("m3", ["vss"]) & win
    pitch = int(round(q.get("track_pitch", 0.8) / dbu))
    nside = 0
    for nm in gnets:
        tracks = [p for p in (net_shapes("m3", [nm]) & win).merged().each()
                  if p.bbox().width() > 4 * p.bbox().height()]
        for t in tracks:
            bb = t.bbox()
            for dy in (pitch, -pitch):
                probe = db.Region(bb.moved(0, dy).enlarged(-10, -10))
                if (probe - vss_m3).is_empty():
                    nside += 1
                else:
                    fails.append(f"gate track {nm} has no vss met3 track {'above' if dy > 0 else 'below'} it")
    fig["shield_side_tracks"] = nside
    return QuadCheck(not fails, fails, fig)


def _inner_point(poly: db.Polygon, dbu: float) -> db.DPoint:
    """A point on a ring polygon: 10 nm above the middle of its bottom edge."""
    b = poly.bbox()
    p = db.Point(b.center().x, b.bottom + 10)
    if not poly.inside(p):
        raise ValueError("ring polygon has no bottom side at its centre")
    return db.DPoint(p.x * dbu, p.y * dbu)


if __name__ == "__main__":
    import sys
    r = quad_check(sys.argv[1])
    print("PASS" if r.ok else "FAIL", r.figures)
    for f in r.failures:
        print("  ", f)
