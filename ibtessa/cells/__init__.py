"""One package per block, named after the cell it makes: devices.py (the device list and pins),
schematic.py (xschem .sch/.sym through ibtessa.schematic), benches.py (every bench of the block,
for any netlist, registered in ibtessa.bench), layout.py (where a layout exists)."""
from __future__ import annotations

import importlib

# blocks whose schematic.py writes committed files in xschem/
SCHEMATIC_BLOCKS = ("transmission_gate", "cap_array", "constant_gm_bias", "opamp", "transconductor",
                    "scan_chain", "bias_branch")


def write_schematics(outdir=None) -> list:
    """Write every block's .sch/.sym (xschem/ by default); returns the paths."""
    paths = []
    for b in SCHEMATIC_BLOCKS:
        out = importlib.import_module(f"ibtessa.cells.{b}.schematic").write(outdir)
        paths += list(out)
    return paths


if __name__ == "__main__":
    for p in write_schematics():
        print(p)
