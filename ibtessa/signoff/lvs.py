"""LVS sign-off: Magic extraction of the GDS, netgen against the xschem netlist.

lvs(gds, cell) -> LvsResult(verdict, details, paths)
Verdicts: CLEAN, PROPERTY_ERROR, NETLIST_MISMATCH, BLACKBOX, PIN_MISMATCH.
netgen exits 0 and its last line says "match" even with property errors, so the verdict comes
from the JSON (recipes s6 lvs_check.py: badnets/badelements, device/net counts, properties) and
the .out text (property errors, pin mismatches, black-boxed cells).
"""
from __future__ import annotations

import json
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from ibtessa import BUILD, spiceio
from ibtessa.layout import MAGIC_DIR
from ibtessa.tools import PDK_ROOT, require_tool, run_magic

KIT_NETGEN_SETUP = PDK_ROOT / "sky130A/libs.tech/netgen/sky130A_setup.tcl"
NETGEN_SETUP = BUILD / "signoff" / "netgen_setup.tcl"
# The one netgen rule added to the kit's setup: Magic extracts a res_high_po of a kit width as
# the fixed-width class sky130_fd_pr__res_high_po_<w> (0p35, 0p69, 1p41, 2p85, 5p73: the width is
# the class, so the line carries only l), while xschem's res_high_po symbol writes
# sky130_fd_pr__res_high_po W=<w>. Both are the same kit model; the (one) class found in the
# layout is equated with the generic class and l (series-merged by the kit setup) is compared.
# The schematic's W is only accepted if it is a class width and, per cell, the one class the
# layout holds: anything else is refused before/after netgen (check_res_widths, res_classes).
RES_CLASSES = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}
NETGEN_EXTRA = """
foreach cls {0p35 0p69 1p41 2p85 5p73} {
    if {[lsearch $cells1 sky130_fd_pr__res_high_po_$cls] >= 0 && [lsearch $cells2 sky130_fd_pr__res_high_po] >= 0} {
        property "-circuit2 sky130_fd_pr__res_high_po" delete W w
        equate classes "-circuit1 sky130_fd_pr__res_high_po_$cls" "-circuit2 sky130_fd_pr__res_high_po"
        break
    }
}
"""


def netgen_setup() -> Path:
    NETGEN_SETUP.parent.mkdir(parents=True, exist_ok=True)
    text = f"source {KIT_NETGEN_SETUP}\n{NETGEN_EXTRA}"
    if not NETGEN_SETUP.exists() or NETGEN_SETUP.read_text() != text:
        NETGEN_SETUP.write_text(text)
    return NETGEN_SETUP


def _cells_under(sch_spice, cell: str) -> set[str]:
    """Names (upper case) of `cell` and every subckt it instantiates, at any depth."""
    nl = spiceio.read(sch_spice)
    seen, todo = set(), [spiceio.circuit(nl, cell)]
    while todo:
        c = todo.pop()
        if c.name.upper() in seen:
            continue
        seen.add(c.name.upper())
        todo += [sc.circuit_ref() for sc in c.each_subcircuit()]
    return seen


def _res_widths(sch_spice, cell: str | None = None) -> list[tuple[str, float]]:
    """(instance, W) of the res_high_po lines of the netlist (of `cell`'s hierarchy only)."""
    under = _cells_under(sch_spice, cell) if cell else None
    out, scope = [], None
    for l in _ext2spice_lines(sch_spice):
        t = l.split()
        if t and t[0].lower() == ".subckt":
            scope = t[1].upper()
        elif t and t[0].lower().startswith(".ends"):
            scope = None
        if under is not None and scope not in under:
            continue
        if len(t) > 1 and t[0][:1] in "Xx" and any(x.lower() == "sky130_fd_pr__res_high_po" for x in t):
            w = [x.split("=", 1)[1] for x in t if x.lower().startswith("w=")]
            if w:
                out.append((t[0], float(w[0])))
    return out


def check_res_widths(sch_spice, layout_classes=None, cell: str | None = None) -> list[str]:
    """Schematic res_high_po lines whose W is not a kit class width, or not the width of the
    class the layout holds (layout_classes: the res_high_po_<w> classes of the extracted
    netlist; default: 0p35 only, as before the other classes were drawn)."""
    classes = {"0p35"} if layout_classes is None else set(layout_classes)
    allowed = {RES_CLASSES[c] for c in classes if c in RES_CLASSES}
    bad = []
    for name, w in _res_widths(sch_spice, cell):
        if not any(abs(w - a) < 1e-6 for a in allowed):
            bad.append(f"{name}: res_high_po W={w:g} (layout class {'/'.join(sorted(classes)) or 'none'})")
    return bad


def res_classes(layout_spice) -> set:
    """The fixed-width res_high_po classes (0p35, 1p41, ...) used in an extracted netlist."""
    return set(re.findall(r"sky130_fd_pr__res_high_po_(\dp\d\d)\b", Path(layout_spice).read_text()))


@dataclass
class LvsResult:
    verdict: str
    details: list = field(default_factory=list)
    out: Path | None = None
    layout_netlist: Path | None = None
    schematic_netlist: Path | None = None

    @property
    def clean(self):
        return self.verdict == "CLEAN"


def extract(gds, top: str, outdir: Path, mode: str = "lvs") -> dict:
    """Magic extraction (magic/extract.tcl). mode 'lvs', 'c' (adds the C-only PEX netlist) or
    'all' (C and flat RC)."""
    gds = Path(gds).resolve()
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    for f in outdir.glob("*.ext"):
        f.unlink()
    run_magic(MAGIC_DIR / "extract.tcl", dict(GDS=gds, TOP=top, OUT=outdir.resolve(), MODE=mode),
              cwd=outdir)
    res = {"lvs": outdir / f"{top}_lvs.spice"}
    if mode != "lvs":
        res["pex_c"] = outdir / f"{top}_pex_c.spice"
    if mode == "all":
        res["pex_rc"] = outdir / f"{top}_pex_rc.spice"
    for k, p in res.items():
        if not p.exists():
            raise RuntimeError(f"Magic extraction did not write {p}")
    return res


def subckt_ports(path, name: str) -> list[str]:
    """Port list of `.subckt name ...` (read with klayout.db.Netlist, ibtessa.spiceio)."""
    nl = spiceio.read(path)  # keep the netlist alive while its circuit is used
    try:
        return spiceio.ports(spiceio.circuit(nl, name))
    except ValueError:
        raise ValueError(f"no .subckt {name} in {path}") from None


def _ext2spice_lines(src: Path) -> list[str]:
    """Lines of an ext2spice netlist with continuation lines joined."""
    joined = []
    for l in Path(src).read_text().splitlines():
        if l.startswith("+") and joined:
            joined[-1] += " " + l[1:].strip()
        else:
            joined.append(l)
    return joined


def drop_shorted_dummies(src: Path, dst: Path) -> tuple[Path, int]:
    """Remove dummy devices whose terminals are ALL on one net (layout only).
    Each generated device cell holds one kit device (a sky130_fd_pr__cap_mim_m3_1 unit, or the
    fingers of one generated fet or resistor); an instance of such a cell whose device terminals
    all land on one net is a tied dummy (a MiM with both plates shorted; a fet with drain, gate,
    source and body on its body rail; a resistor with both ends and body on vss): it conducts
    nothing, carries no capacitance between nets, and is not in the schematic. (A device
    shorted by mistake still fails LVS: the schematic device it stands for is then missing;
    a device with only some terminals shorted is kept and compared.)
    The netlist is analysed with klayout.db.Netlist (ibtessa.spiceio); the dummies are then cut
    from Magic's text, which netgen reads: NetlistSpiceWriter would re-emit every device line
    with klayout's names and parameter order (NetlistSpiceReader hands the parameters over as a
    sorted map), and the sign-off reports and tests read Magic's own lines (`w=5 l=0.15`)."""
    nl = spiceio.read(src)

    def outside(sc, net):
        """Name of `net` (inside the instantiated cell) as seen from instance sc."""
        pins = [r.pin() for r in net.each_pin()]
        if not pins:
            return net.name
        pin = next((p for p in pins if p.name() == net.name), pins[0])
        n = sc.net_for_pin(pin.id())
        return n.name if n is not None else None

    shorted = set()  # (parent, instance) of shorted dummies
    for cell in nl.each_circuit():
        devs = list(cell.each_device())
        # the cell body is kit devices only (a MiM unit, or the fingers of one generated fet
        # or resistor), no subcircuits
        if (not devs or any(True for _ in cell.each_subcircuit())
                or not all(d.device_class().name.startswith("sky130_fd_pr__") for d in devs)):
            continue
        terms = [d.net_for_terminal(t.id()) for d in devs
                 for t in d.device_class().terminal_definitions()]
        for sc in cell.each_ref():
            if len({outside(sc, t) if t is not None else None for t in terms}) == 1:
                shorted.add((sc.circuit().name, sc.name))
    out, n, scope, dropping = [], 0, None, False
    for l in Path(src).read_text().splitlines():
        t = l.split()
        if dropping and t and t[0].startswith("+"):
            continue   # continuation lines of a dropped instance go with it
        dropping = False
        if t and t[0].lower() == ".subckt":
            scope = t[1]
        elif t and t[0].lower().startswith(".ends"):
            scope = None
        if t and t[0][:1] in "Xx" and (scope, t[0][1:]) in shorted:
            n += 1
            dropping = True
            continue
        out.append(l)
    Path(dst).write_text("\n".join(out) + "\n")
    return Path(dst), n


def drop_floating_well_ports(src: Path, dst: Path) -> tuple[Path, list]:
    """Magic exports the isolated p-well of a subcell (a p-well inside a deep n-well, auto-named
    `w_<x>_<y>#`) as an implicit substrate port, even when the parent leaves it unconnected.
    Remove such a port from the subckt and its instances when, in EVERY parent instance, the
    net on it appears nowhere else (a floating, private node). A port that the parent really
    connects (a labelled or shared net) is kept, and LVS then flags it as a pin mismatch.
    Which ports go is decided on klayout.db.Netlist (ibtessa.spiceio); the ports are then cut
    from Magic's text (continuation lines joined), for the reason given in drop_shorted_dummies."""
    nl = spiceio.read(src)
    drop = {}  # subckt -> set of port indexes
    for cell in nl.each_circuit():
        for pin in cell.each_pin():
            if not pin.name().startswith("w_"):
                continue
            refs = list(cell.each_ref())
            ok = bool(refs)
            for sc in refs:
                net = sc.net_for_pin(pin.id())
                # floating and private: on this one instance pin only, not a port of the parent
                if net is None or net.pin_count() or net.terminal_count() + net.subcircuit_pin_count() != 1:
                    ok = False
            if ok:
                drop.setdefault(cell.name, set()).add(pin.id())
    dropped, out = [], []
    for l in _ext2spice_lines(src):
        t = l.split()
        if t and t[0].lower() == ".subckt" and t[1] in drop:
            keep = [p for i, p in enumerate(t[2:]) if i not in drop[t[1]]]
            dropped += [f"{t[1]}:{p}" for i, p in enumerate(t[2:]) if i in drop[t[1]]]
            l = " ".join(t[:2] + keep)
        elif l[:1] in "Xx" and t and t[-1] in drop:
            args = t[1:-1]
            l = " ".join([t[0]] + [a for i, a in enumerate(args) if i not in drop[t[-1]]] + [t[-1]])
        out.append(l)
    Path(dst).write_text("\n".join(out) + "\n")
    return Path(dst), dropped


def _classes(counts) -> list:
    """Device counts with the classes equated by NETGEN_EXTRA under one name."""
    eq = {f"sky130_fd_pr__res_high_po_{c}": "sky130_fd_pr__res_high_po" for c in RES_CLASSES}
    return sorted((eq.get(n, n), k) for n, k in counts)


def classify(json_path, out_path, cell: str) -> tuple[str, list]:
    res = json.loads(Path(json_path).read_text())
    text = Path(out_path).read_text()
    topo, props, pins, bb = [], [], [], []
    for c in res:
        if "name" not in c:
            continue
        name = c["name"][0] if isinstance(c["name"], list) else c["name"]
        if c.get("badnets") or c.get("badelements"):
            topo.append(f"{name}: {len(c.get('badnets', []))} bad nets, "
                        f"{len(c.get('badelements', []))} bad elements")
        if c.get("devices") and _classes(c["devices"][0]) != _classes(c["devices"][1]):
            topo.append(f"{name}: devices {c['devices'][0]} vs {c['devices'][1]}")
        if c.get("nets") and c["nets"][0] != c["nets"][1]:
            topo.append(f"{name}: nets {c['nets'][0]} vs {c['nets'][1]}")
        for pair in c.get("properties", []):
            props.append(f"{name}: layout {pair[0]} vs schematic {pair[1]}")
        for p in c.get("pins", []):
            # netgen lists pin pairs; a missing pin shows as "(no pin)" or "(no matching pin)"
            if isinstance(p, list) and any("no pin" in str(x) or "no matching" in str(x) for x in p):
                pins.append(f"{name}: {p}")
    for line in text.splitlines():
        # kit primitives (sky130_fd_pr__*) are netgen placeholders by design; any OTHER
        # black-boxed cell (an own cell, a standard cell) is a failure
        if re.search(r"black.?box", line, re.I):
            names = re.findall(r"cell (\S+)", line)
            if not names or any(not n.startswith("sky130_fd_pr__") for n in names):
                bb.append(line.strip())
        if re.search(r"no matching pin|\(no pin|pin mismatch", line, re.I):
            pins.append(line.strip())
    # a cell compared only by its pins (no "Subcircuit summary" of its devices) was treated
    # as a black box by netgen -- e.g. an empty layout subckt matches anything
    summarized, pinned, lines_ = set(), set(), text.splitlines()
    for i, line in enumerate(lines_[:-1]):
        m = re.match(r"Circuit 1: (\S+)", lines_[i + 1])
        if m and line.strip() == "Subcircuit summary:":
            summarized.add(m.group(1))
        if m and line.strip() == "Subcircuit pins:":
            pinned.add(m.group(1))
    for c in sorted(pinned - summarized):
        if not c.startswith("sky130_fd_pr__"):
            bb.append(f"cell {c} compared as a black box (pins only, no devices)")
    if "Property errors were found" in text or "with property errors" in text:
        props = props or ["netgen: Property errors were found"]
    if "Netlists do not match" in text or "Final result: Circuits do not match" in text:
        topo = topo or ["netgen: Netlists do not match"]
    if "Cell pin lists are equivalent" not in text and "altered to match" not in text:
        pins.append("netgen did not report equivalent pin lists")
    if re.search(r"Top level cell failed pin matching", text):
        pins.append("Top level cell failed pin matching")
    if bb:
        return "BLACKBOX", bb
    if topo:
        return "NETLIST_MISMATCH", topo
    if pins:
        return "PIN_MISMATCH", pins
    if props:
        return "PROPERTY_ERROR", props
    if "Circuits match uniquely" not in text:
        return "NETLIST_MISMATCH", ["netgen did not report a unique match"]
    return "CLEAN", []


def netgen(layout_spice, lcell: str, sch_spice, scell: str, out: Path) -> tuple[str, list]:
    ng = require_tool("netgen")
    out = Path(out).resolve()
    layout_spice, sch_spice = Path(layout_spice).resolve(), Path(sch_spice).resolve()
    js = out.with_suffix(".json")
    for f in (out, js):
        if f.exists():
            f.unlink()
    p = subprocess.run([ng, "-batch", "lvs", f"{layout_spice} {lcell}", f"{sch_spice} {scell}",
                        str(netgen_setup()), str(out), "-json"],
                       capture_output=True, text=True, cwd=out.parent, timeout=600)
    if not out.exists() or not js.exists():
        raise RuntimeError(f"netgen wrote no report (rc {p.returncode}): {(p.stdout + p.stderr)[-1500:]}")
    return classify(js, out, scell)


def res_class_schematic(src: Path, dst: Path) -> Path:
    """The schematic with each generic `sky130_fd_pr__res_high_po W=<w>` written as the kit's
    fixed-width class `sky130_fd_pr__res_high_po_<w>` (w a class width; its W dropped, since the
    class is the width), as Magic extracts it. netgen's `equate classes` pairs one class with
    one other, so a cell that holds two widths (the array: offset resistors 0p35, R_B 1p41) is
    compared this way. A W that is no class width is left as it is and fails LVS (and
    check_res_widths). Kept as text for the reason given in drop_shorted_dummies."""
    out = []
    for l in _ext2spice_lines(src):
        t = l.split()
        if len(t) > 1 and t[0][:1] in "Xx" and "sky130_fd_pr__res_high_po" in [x.lower() for x in t]:
            w = [x.split("=", 1)[1] for x in t if x.lower().startswith("w=")]
            cls = next((c for c, v in RES_CLASSES.items() if w and abs(float(w[0]) - v) < 1e-6), None)
            if cls:
                t = [f"sky130_fd_pr__res_high_po_{cls}" if x.lower() == "sky130_fd_pr__res_high_po" else x
                     for x in t if not x.lower().startswith("w=")]
                l = " ".join(t)
        out.append(l)
    Path(dst).write_text("\n".join(out) + "\n")
    return Path(dst)


def lvs(gds, cell: str, sch_netlist=None, outdir: Path | None = None, top: str | None = None) -> LvsResult:
    """LVS of layout `gds` (top cell `top`, default `cell`) against the schematic of `cell`."""
    top = top or cell
    if sch_netlist is None:
        from ibtessa.netlist import netlist
        sch_netlist = netlist(cell)
    outdir = Path(outdir or BUILD / "signoff" / top)
    ex = extract(gds, top, outdir, mode="lvs")
    lnet, ndummy = drop_shorted_dummies(ex["lvs"], outdir / f"{top}_lvs_nodummy.spice")
    lnet, wells = drop_floating_well_ports(lnet, outdir / f"{top}_lvs_filtered.spice")
    while True:   # one level per pass: a cell's well port goes once its parent's port has gone
        lnet, more = drop_floating_well_ports(lnet, lnet)
        if not more:
            break
        wells += more
    classes = res_classes(lnet)
    sch_cmp = sch_netlist
    if len(classes) > 1:    # more than one resistor width: compare by class (see res_class_schematic)
        sch_cmp = res_class_schematic(sch_netlist, outdir / f"{cell}_sch_res_classes.spice")
    verdict, det = netgen(lnet, top, sch_cmp, cell, outdir / f"{top}_lvs.out")
    badw = check_res_widths(sch_netlist, classes or {"0p35"}, cell)
    if badw and verdict == "CLEAN":
        verdict, det = "PROPERTY_ERROR", badw
    # pins: the layout subckt must carry every schematic pin (netgen can match a cell whose
    # layout pin is missing if the net exists internally)
    try:
        lp = set(subckt_ports(ex["lvs"], top))
        sp = set(subckt_ports(sch_netlist, cell))
        if lp != sp and verdict == "CLEAN":
            verdict, det = "PIN_MISMATCH", [f"layout pins {sorted(lp)} vs schematic {sorted(sp)}"]
    except ValueError as e:
        if verdict == "CLEAN":
            verdict, det = "PIN_MISMATCH", [str(e)]
    r = LvsResult(verdict, det, outdir / f"{top}_lvs.out", lnet, Path(sch_netlist))
    r.dummies_dropped = ndummy
    r.well_ports_dropped = wells
    return r


if __name__ == "__main__":
    import sys
    r = lvs(sys.argv[1], sys.argv[2], top=sys.argv[3] if len(sys.argv) > 3 else None)
    print(r.verdict, *r.details, sep="\n  ")
