"""CAB floorplan budget (issue 13): every block of the tiled CAB with its area, from a real layout
where one exists (GDS bounding box) and from its device list otherwise, against 200 x 200 um.

    python3 -m ibtessa.cells.cab.floorplan      -> reports/cab_floorplan.md, reports/img/cab_floorplan.png

Device-list estimate: sum over devices of the drawn gate/resistor/MiM area with a 0.3 um
diffusion border per side, times LAYOUT_FACTOR for guard rings, dummies, spacing and local
wiring. The factor is a stated assumption until each block has its own layout."""
from __future__ import annotations

import math
from pathlib import Path

from ibtessa import ROOT

BUDGET_UM = (200.0, 200.0)
LAYOUT_FACTOR = 4.0       # analog block: layout area / drawn device area (assumption)
ROUTING_FRACTION = 0.15   # routing channels and supply rails, of the placed area
FLOP_UM = (7.36, 2.72)    # sky130_fd_sc_hd__dfxtp_1 (kit LEF SIZE)
TAP_UM = (0.46, 2.72)     # sky130_fd_sc_hd__tapvpwrvgnd_1
ROUTING_SWITCHES = 18     # transmission gates of the CAB cell (ibtessa/templates/cab.spice.j2)


def device_area_um2(devices) -> float:
    a = 0.0
    for d in devices:
        if d.kind in ("nfet", "pfet"):
            wf = d.W / d.nf
            a += d.m * d.nf * (wf + 0.6) * (d.L + 0.6)
        elif d.kind == "res":
            a += ((d.W or 0.35) + 0.6) * (d.L + 2.0)
        elif d.kind == "cap":
            a += (d.W + 1.0) * (d.L + 1.0)
    return a


def gds_bbox_um(gds) -> tuple[float, float]:
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    b = ly.top_cell().dbbox()
    return b.width(), b.height()


def blocks(mirror_bits: int = 3, cap_bits: int = 4, with_layouts: bool = True) -> list[dict]:
    """[{name, count, area_um2 (each), source}] of one CAB."""
    from ibtessa.cells.constant_gm_bias.devices import devices as bias_devices
    from ibtessa.cells.opamp.devices import DEVICES as OPAMP
    from ibtessa.cells.transconductor.devices import devices as gm_devices
    from ibtessa.compiler import bitmap
    out = []
    est = lambda ds: device_area_um2(ds) * LAYOUT_FACTOR  # noqa: E731
    if with_layouts:    # the blocks' own layouts (each block's layout.py)
        from ibtessa.cells.transconductor.devices import cell_name as gm_cell
        from ibtessa.signoff.flow import generate
        for name, cell in (("transconductor", gm_cell(mirror_bits)), ("op-amp (with Miller MiMs)", "opamp")):
            w, h = gds_bbox_um(generate(cell)[0])
            out.append(dict(name=name, count=3 if cell != "opamp" else 1, area_um2=w * h,
                            source=f"layout {w:.1f} x {h:.1f} um"))
    else:
        out.append(dict(name="transconductor", count=3, area_um2=est(gm_devices(mirror_bits)),
                        source=f"device list x {LAYOUT_FACTOR:g}"))
        out.append(dict(name="op-amp (with Miller MiMs)", count=1, area_um2=est(OPAMP),
                        source=f"device list x {LAYOUT_FACTOR:g}"))
    branch = [d for d in bias_devices() if d.name in ("M15", "M17")]
    out.append(dict(name="bias-tree branch", count=4, area_um2=est(branch),
                    source=f"device list x {LAYOUT_FACTOR:g}"))
    if with_layouts:
        from ibtessa.cells.cap_array import layout as cal
        from ibtessa.cells.transmission_gate import layout as tgl
        from ibtessa.cells.transmission_gate.devices import ROUTING_SWITCH
        w, h = gds_bbox_um(tgl.build_sized(ROUTING_SWITCH))
        out.append(dict(name=f"routing switch {ROUTING_SWITCH} (inputs, tie-offs, outputs, reset)",
                        count=ROUTING_SWITCHES, area_um2=w * h, source=f"layout {w:.1f} x {h:.1f} um"))
        w, h = gds_bbox_um(cal.build(cap_bits))
        out.append(dict(name=f"capacitor array ({cap_bits} bits, over its bit switches)", count=2,
                        area_um2=w * h, source=f"layout {w:.1f} x {h:.1f} um"))
    nbits = len(bitmap.cab_bits(mirror_bits, cap_bits))
    fl = nbits * FLOP_UM[0] * FLOP_UM[1] + math.ceil(nbits / 4) * TAP_UM[0] * TAP_UM[1]
    out.append(dict(name=f"scan flops ({nbits} x dfxtp_1 + taps)", count=1, area_um2=fl, source="kit LEF"))
    return out


def summary(bl: list[dict]) -> dict:
    placed = sum(b["count"] * b["area_um2"] for b in bl)
    total = placed * (1 + ROUTING_FRACTION)
    return dict(placed_um2=placed, total_um2=total, budget_um2=BUDGET_UM[0] * BUDGET_UM[1],
                side_um=math.sqrt(total))


def png(bl: list[dict], path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    s = summary(bl)
    fig, ax = plt.subplots(figsize=(6, 6))
    side = max(BUDGET_UM[0], s["side_um"])
    # stack blocks as horizontal strips of full budget width, heights proportional to area
    y = 0.0
    colors = plt.get_cmap("tab10")
    for i, b in enumerate(sorted(bl, key=lambda b: -b["count"] * b["area_um2"])):
        h = b["count"] * b["area_um2"] / BUDGET_UM[0]
        ax.add_patch(plt.Rectangle((0, y), BUDGET_UM[0], h, color=colors(i % 10), alpha=0.6))
        ax.text(2, y + h / 2, f"{b['count']} x {b['name']}: {b['count'] * b['area_um2']:.0f} um2",
                fontsize=7, va="center")
        y += h
    hr = s["placed_um2"] * ROUTING_FRACTION / BUDGET_UM[0]
    ax.add_patch(plt.Rectangle((0, y), BUDGET_UM[0], hr, color="gray", alpha=0.3))
    ax.text(2, y + hr / 2, f"routing and rails {100 * ROUTING_FRACTION:.0f} %", fontsize=7, va="center")
    ax.add_patch(plt.Rectangle((0, 0), *BUDGET_UM, fill=False, lw=2, color="k"))
    ax.text(BUDGET_UM[0] / 2, BUDGET_UM[1] + 3, "200 x 200 um budget", ha="center", fontsize=8)
    ax.set_xlim(-5, side + 5)
    ax.set_ylim(-5, max(side, y + hr) + 10)
    ax.set_aspect("equal")
    ax.set_title(f"CAB area budget: {s['total_um2']:.0f} um2 vs {s['budget_um2']:.0f} um2", fontsize=9)
    ax.set_xlabel("um", fontsize=8)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=100)
    plt.close(fig)
    return path


def report(bl: list[dict], cab: tuple[float, float] | None = None) -> str:
    s = summary(bl)
    L = ["# CAB floorplan budget (issue 13)", "",
         "Generated by `python3 -m ibtessa.cells.cab.floorplan` from the device lists and the existing "
         "layouts; the brief's figure: **area at most 200 x 200 um** (row cab_area).", "",
         "![CAB floorplan budget](img/cab_floorplan.png)", "",
         "| block | count | area each (um2) | total (um2) | source |", "|---|---|---|---|---|"]
    for b in bl:
        L.append(f"| {b['name']} | {b['count']} | {b['area_um2']:.0f} | {b['count'] * b['area_um2']:.0f} | {b['source']} |")
    L += ["", f"Placed blocks: {s['placed_um2']:.0f} um2; with {100 * ROUTING_FRACTION:.0f} % for routing channels "
          f"and rails: **{s['total_um2']:.0f} um2** (a square of {s['side_um']:.0f} um) against "
          f"{s['budget_um2']:.0f} um2.", "",
          "What this says for the layout (issue 14):",
          "- each capacitor array is its MiM units packed at the kit's minimum spacings over its own "
          "binary-weighted bit switches (cells/cap_array/layout.py): the footprint is the MiM area "
          "plus a pin margin; they could further sit over the transconductors and the op-amp, but "
          "the switches under them already use that silicon;",
          "- the 18 routing switches are the compact sized gate of the switch_ron row; its device "
          "widths are set by the worst case ss/-40 C/1.62 V (reports/switch.md), so the saving "
          "against the first gate (42.0 x 21.0 um) is in the layout, not in the devices;",
          f"- the bias-tree branches are a device-list estimate (layout factor {LAYOUT_FACTOR:g}); every "
          "other block is its own layout's bounding box;"]
    if cab is not None:
        L.append(f"- the CAB as laid out (ibtessa/cells/cab/layout.py, two rows about one routing channel): "
                 f"**{cab[0]:.1f} x {cab[1]:.1f} um = {cab[0] * cab[1]:.0f} um2**, "
                 f"{cab[0] * cab[1] / s['placed_um2']:.2f} x the placed blocks.")
    L.append("")
    return "\n".join(L)


def main() -> int:
    bl = blocks()
    png(bl, ROOT / "reports" / "img" / "cab_floorplan.png")
    from ibtessa.cells.cab import layout
    cab = gds_bbox_um(layout.build()[0])
    (ROOT / "reports" / "cab_floorplan.md").write_text(report(bl, cab))
    s = summary(bl)
    print(f"CAB area budget {s['total_um2']:.0f} um2 of {s['budget_um2']:.0f} um2")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
