"""Views of `scan_chain_<N>` from devices.instances(): SPICE subckt, structural and behavioural
Verilog, and the xschem schematic/symbol (the one writer: ibtessa.schematic; the kit's
sky130_stdcells symbols, power pins as attributes).

Run:  python3 -m ibtessa.cells.scan_chain.schematic [N]"""
from __future__ import annotations

from pathlib import Path

from ibtessa import BUILD, schematic
from ibtessa.render import render
from ibtessa.cells.scan_chain.devices import (DOUT_BUF_CELL, FLOP_CELL, SPICE_PIN_ORDER, cell_name,
                                             instances, pin_dirs, pins)

STDCELL_SYMBOL = {FLOP_CELL: "sky130_stdcells/dfxtp_1.sym", DOUT_BUF_CELL: "sky130_stdcells/buf_2.sym"}
POWER_ATTRS = "VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__"


def _write(outdir: Path | None, name: str, text: str) -> Path:
    outdir = Path(outdir or BUILD / "netlist")
    outdir.mkdir(parents=True, exist_ok=True)
    out = outdir / name
    out.write_text(text)
    return out


def write_spice(n: int, outdir: Path | None = None) -> Path:
    insts = [(name, cell, [conn[p] for p in SPICE_PIN_ORDER[cell]]) for name, cell, conn in instances(n)]
    return _write(outdir, f"scan_chain_{n}.spice",
                  render("scan_chain.spice.j2", n=n, flop=FLOP_CELL, buf=DOUT_BUF_CELL, pins=pins(n), insts=insts))


def _qs(n: int) -> str:
    return ", ".join(f"q{i}" for i in range(n))


def write_verilog(n: int, outdir: Path | None = None) -> Path:
    """Structural Verilog with the same instances and nets as the SPICE subckt (power pins kept:
    simulate with -DUSE_POWER_PINS against the kit's Verilog models)."""
    return _write(outdir, f"scan_chain_{n}.v", render("scan_chain.v.j2", n=n, qs=_qs(n), insts=instances(n)))


def write_verilog_behavioural(n: int, outdir: Path | None = None) -> Path:
    """Behavioural model `scan_chain_<N>_beh` with the same ports: q <= {q, din} on posedge clk."""
    return _write(outdir, f"scan_chain_{n}_beh.v", render("scan_chain_beh.v.j2", n=n, qs=_qs(n)))


def items(n: int) -> list:
    return [schematic.Instance(name, cell, {p: net for p, net in conn.items() if p not in
                                            ("VGND", "VNB", "VPB", "VPWR")},
                               symbol_file=STDCELL_SYMBOL[cell], extra=POWER_ATTRS)
            for name, cell, conn in instances(n)]


def write(outdir=None, n: int = 8):
    """xschem/scan_chain_<n>.sch and .sym."""
    return schematic.write(cell_name(n), items(n), pin_dirs(n), outdir, cols=n + 1)


def xschem_netlist(n: int = 8) -> Path:
    """Netlist xschem/scan_chain_<n>.sch with ibtessa.netlist (LVS-style subckt)."""
    from ibtessa.netlist import netlist
    return netlist(cell_name(n), outdir=BUILD / "netlist" / "xschem")


if __name__ == "__main__":
    import sys
    n = int(sys.argv[1]) if len(sys.argv) > 1 else 8
    print(write_spice(n), write_verilog(n), write_verilog_behavioural(n))
    if n == 8:
        print(*write())
