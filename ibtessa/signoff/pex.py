"""Parasitic extraction with Magic: C-only (hierarchical) and full RC (flatten, then extresist,
as in recipes s5), written into build/signoff/<cell>/.

The extracted netlists are rewritten so that benches can use them in place of the schematic
netlist: the top subcircuit is named `<cell>` (the RC one comes out as `<cell>_flat`) and its
ports are put in the schematic's order (Magic orders ports by its own port index, e.g. the
transmission gate comes out as `a b en vss vdd` against the schematic's `a b en vdd vss`).
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

from ibtessa import BUILD, spiceio
from ibtessa.signoff.lvs import extract, subckt_ports


def _rewrite_top(src: Path, dst: Path, old: str, new: str, order: list[str]) -> Path:
    """Rename subckt `old` to `new` with its ports in `order`; every other line stays Magic's.
    Kept as text: a klayout.db.Circuit cannot reorder its pins (they are numbered as created),
    and NetlistSpiceWriter would re-emit the thousands of parasitic R/C lines and every device
    line in its own names and parameter order (tried: spiceio.read + write is equivalent by
    spiceio.canonical, but the bench-ready file would no longer be Magic's netlist)."""
    lines = src.read_text().splitlines()
    out, i = [], 0
    found = False
    while i < len(lines):
        t = lines[i].split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == old:
            ports = t[2:]
            i += 1
            while i < len(lines) and lines[i].startswith("+"):
                ports += lines[i][1:].split()
                i += 1
            if set(ports) != set(order):
                raise RuntimeError(f"{src}: extracted ports {ports} differ from schematic pins {order}")
            out.append(f".subckt {new} " + " ".join(order))
            found = True
            continue
        if re.match(r"^\.ends\s+" + re.escape(old) + r"\s*$", lines[i]):
            out.append(f".ends {new}")
            i += 1
            continue
        out.append(lines[i])
        i += 1
    if not found:
        raise RuntimeError(f"no .subckt {old} in {src}")
    dst.write_text("\n".join(out) + "\n")
    return dst


def pex(gds, cell: str, sch_netlist=None, outdir: Path | None = None, top: str | None = None,
        rc: bool = True) -> dict:
    """Returns {'lvs','pex_c','pex_rc'} paths (bench-ready: subckt `cell`, schematic pin order);
    rc=False: C only (no 'pex_rc'), for cells whose flat RC netlist is too large to simulate."""
    top = top or cell
    if sch_netlist is None:
        from ibtessa.netlist import netlist
        sch_netlist = netlist(cell)
    order = subckt_ports(sch_netlist, cell)
    outdir = Path(outdir or BUILD / "signoff" / top)
    raw = extract(gds, top, outdir, mode="all" if rc else "c")
    res = {}
    res["lvs"] = _rewrite_top(raw["lvs"], outdir / f"{cell}_ext_lvs.spice", top, cell, order)
    res["pex_c"] = _rewrite_top(raw["pex_c"], outdir / f"{cell}_ext_c.spice", top, cell, order)
    if not rc:
        return res
    res["pex_rc"] = _rewrite_top(raw["pex_rc"], outdir / f"{cell}_ext_rc.spice", f"{top}_flat", cell,
                                 order)
    return res


def stats(path) -> dict:
    """Number of resistors (R), capacitors (C) and X elements (kit devices and subcircuit
    instances) of an extracted netlist, over all its subckts (read with klayout.db.Netlist)."""
    n = dict(R=0, C=0, X=0)
    for c in spiceio.read(path).each_circuit():
        n["X"] += sum(1 for _ in c.each_subcircuit())
        for d in c.each_device():
            if spiceio.is_generic(d):
                n["X"] += 1
            elif isinstance(d.device_class(), db.DeviceClassResistor):
                n["R"] += 1
            elif isinstance(d.device_class(), db.DeviceClassCapacitor):
                n["C"] += 1
    return n


if __name__ == "__main__":
    import sys
    r = pex(sys.argv[1], sys.argv[2])
    for k, v in r.items():
        print(k, v, stats(v))
