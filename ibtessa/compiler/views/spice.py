"""SPICE view: one file per cell, the top netlist that includes them, and a merged single deck.

The generated cells (CAB, bias tree, switch matrix, top, transconductor variants) and the Makefile
are rendered from ibtessa/templates/ (cab.spice.j2, bias_tree.spice.j2, switch_matrix.spice.j2,
top.spice.j2, transconductor.spice.j2, Makefile.j2); names, pins and bit order come from the
model in ibtessa.compiler.array."""
from __future__ import annotations

from pathlib import Path

from ibtessa.compiler import array
from ibtessa.compiler.array import ArraySpec, cfg_net
from ibtessa.cells.scan_chain import schematic as scan_chain
from ibtessa.cells.transconductor import devices as transconductor
from ibtessa.render import render

XSCHEM_CELLS = ("opamp", "transmission_gate", "constant_gm_bias", "bias_branch")


def xschem_cells(a: ArraySpec) -> tuple[str, ...]:
    """The cells netlisted from xschem/, each into its own file: XSCHEM_CELLS, the CAB routing
    switch and the capacitor array's bit switches (then the array itself, written by write())."""
    from ibtessa.cells.transmission_gate.devices import ROUTING_SWITCH, bit_switch
    return XSCHEM_CELLS + (ROUTING_SWITCH,) + tuple(bit_switch(n) for n in range(a.cap_bits))


def transconductor_variant(bits: int) -> str:
    """SPICE text of the transconductor with `bits` mirror bits, from transconductor.devices(bits)."""
    name = "transconductor" if bits == transconductor.MIRROR_BITS else f"transconductor_m{bits}"
    return render("transconductor.spice.j2", name=name, bits=bits, pins=transconductor.pins(bits),
                  devices=transconductor.devices(bits))


def cab_spice(a: ArraySpec) -> str:
    from ibtessa.cells.transmission_gate.devices import ROUTING_SWITCH
    return render("cab.spice.j2", a=a, pins=array.cab_pins(a), routing_switch=ROUTING_SWITCH,
                  gms=[("a", "sw_in", "sw_in_b"), ("b", "b_on", "b_off"), ("c", "sw_fb", "sw_fb_b")],
                  km={g: [f"km{g}{i}" for i in range(a.mirror_bits)] for g in "abc"},
                  capp=[f"capp{i}" for i in range(a.cap_bits)], capn=[f"capn{i}" for i in range(a.cap_bits)],
                  w_inv_n=array.w_inv_n_um, w_inv_p=array.w_inv_p_um, l_inv=array.l_inv_um)


def bias_tree_spice(a: ArraySpec) -> str:
    return render("bias_tree.spice.j2", a=a, outs=[f"i{k}" for k in range(a.n_ibn)],
                  w=array.w_tree_um, l=array.l_tree_um, nf=array.nf_tree)


def matrix_spice(a: ArraySpec) -> str:
    return render("switch_matrix.spice.j2", a=a, pins=array.matrix_pins(a), switches=array.matrix_routes(a))


def top_spice(a: ArraySpec, includes: list[str]) -> str:
    return render("top.spice.j2", a=a, includes=includes, pins=array.top_pins(a),
                  ibn=[f"ibn{k}" for k in range(a.n_ibn)], cfg=[cfg_net(b) for b in a.bits()],
                  cabs=[(f"cab{r}_{c}", array.cab_nets(a, r, c)) for r, c in a.cabs],
                  matrix_nets=[cfg_net(p) if p.startswith("sm") else p for p in array.matrix_pins(a)])


def _blocks(lines: list[str]) -> list[tuple[str | None, list[str]]]:
    """Split netlist lines into (subckt name, lines) blocks; text outside a subckt has name None.
    xschem's comment lines that introduce a subckt (`* expanding symbol`, `** sym_path`,
    `** sch_path`) go with the block they introduce."""
    out: list[tuple[str | None, list[str]]] = []
    cur: list[str] = []
    name = None
    for l in lines:
        t = l.split()
        if name is None and t and t[0].lower() == ".subckt":
            intro = []
            while cur and cur[-1].startswith(("* expanding", "** sym_path", "** sch_path")):
                intro.insert(0, cur.pop())
            if cur:
                out.append((None, cur))
            name, cur = t[1], intro + [l]
        elif name is not None and t and t[0].lower() == ".ends":
            out.append((name, cur + [l]))
            name, cur = None, []
        else:
            cur.append(l)
    if cur:
        out.append((name, cur))
    return out


def _body(block: list[str]) -> list[str]:
    return [l.strip() for l in block if l.strip() and not l.lstrip().startswith("*")]


def one_cell_per_file(files: dict[str, Path]) -> None:
    """Each file holds one cell: a subckt that a netlist defines for a cell with its own file
    (xschem writes cap_array with transmission_gate inside) is dropped there, after checking that
    both definitions are the same. Absolute paths of xschem's comments become relative to the
    project (`** sch_path: xschem/cap_array.sch`), so no machine path is written."""
    from ibtessa import ROOT
    from ibtessa.tools import SimError
    own = {}
    for cell, p in files.items():
        for name, bl in _blocks(p.read_text().splitlines()):
            if name == cell:
                own[cell] = bl
    for cell, p in files.items():
        keep = []
        for name, bl in _blocks(p.read_text().splitlines()):
            if name is not None and name != cell and name in own:
                if _body(bl) != _body(own[name]):
                    raise SimError(f"{p.name}: subckt {name} differs from the one in {files[name].name}")
                while keep and not keep[-1].strip():
                    keep.pop()
                continue
            keep += bl
        text = "\n".join(keep).rstrip("\n") + "\n"
        text = text.replace(str(ROOT) + "/", "")
        p.write_text(text)


def _fix_junctions(path: Path) -> None:
    from ibtessa.netlist import add_junctions
    j = add_junctions(path)
    j.replace(path)


def write(a: ArraySpec, outdir: Path, junctions: bool = False) -> dict[str, Path]:
    """Write every cell netlist of array `a` into `outdir`; returns {cell: path} (top last)."""
    from ibtessa.netlist import check_kit_only, netlist
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    files: dict[str, Path] = {}
    for cell in xschem_cells(a) + (a.cap_cell,):
        files[cell] = netlist(cell, outdir=outdir)
    if a.mirror_bits == transconductor.MIRROR_BITS:
        files[a.gm_cell] = netlist("transconductor", outdir=outdir)
    else:
        p = outdir / f"{a.gm_cell}.spice"
        p.write_text(transconductor_variant(a.mirror_bits))
        check_kit_only(p)
        files[a.gm_cell] = p
    for name, text in ((a.cab, cab_spice(a)), (a.bias_tree, bias_tree_spice(a)),
                       (a.matrix, matrix_spice(a))):
        p = outdir / f"{name}.spice"
        p.write_text(text)
        check_kit_only(p)
        files[name] = p
    n = len(a.bits())
    files[a.chain] = scan_chain.write_spice(n, outdir)
    one_cell_per_file(files)
    if junctions:
        for cell, p in files.items():
            if cell != a.chain:
                _fix_junctions(p)
    # the top includes the cells by file name (relative to the top file's directory)
    top = outdir / f"{a.top}.spice"
    top.write_text(top_spice(a, [p.name for p in files.values()]))
    files[a.top] = top
    return files


def merge(files: dict[str, Path], out: Path) -> Path:
    """Single deck: every cell file then the top subckt without its .include lines."""
    parts = []
    for cell, p in files.items():
        text = p.read_text()
        lines = [l for l in text.splitlines() if not l.lower().startswith(".include")]
        parts.append(f"* ---- {p.name}\n" + "\n".join(lines) + "\n")
    out.write_text("".join(parts))
    return out


def makefile(a: ArraySpec, files: dict[str, Path]) -> str:
    """Make rule that rebuilds the merged deck from the per-cell files (templates/Makefile.j2)."""
    return render("Makefile.j2", top=a.top, cells=[p.name for c, p in files.items() if c != a.top])


def spice_bitmap(top_text: str) -> dict[int, str]:
    """Scan flop index -> configuration net, from the scan chain instance XSC of a top netlist
    (read with klayout.db.Netlist, ibtessa.spiceio). The .include lines are left out: the cell
    files they name are not needed here."""
    from ibtessa import spiceio
    text = "\n".join(l for l in top_text.splitlines() if not l.lower().startswith(".include"))
    for c in spiceio.read_text(text).each_circuit():
        for d in c.each_device():
            if d.name == "SC":
                qs = spiceio.nets(d)[3:-2]
                return {i: n for i, n in enumerate(qs)}
    raise ValueError("no scan chain instance XSC in the top netlist")
