r"""Netlist-level FPAA array: CAB subcircuit, switch matrix, bias tree, scan chain and top level.

CAB (`cab_m<M>_c<C>`, M mirror bits, C capacitor bits), fully differential Gm-C-op-amp:

    ina --[sw_in]--> GmA --+      (KM bits kma*, kmb*, kmc*: one array per transconductor)
    inb --[sw_b ]--> GmB --+--> virtual ground (xp, xn) --> op-amp --> out (= op-amp output)
        \-[sw_bx]--/       |       feedback arrays: capp (out_p -> xn), capn (out_n -> xp)
    out --[sw_fb, crossed]--> GmC --+
    out --[sw_out]--> oext (array output pins)
    rst: out_p -- xn, out_n -- xp (integrator reset: op-amp in unity feedback, caps discharged)

  * Three transconductors (GmA, GmB, GmC), each with its own KM bits (kma*, kmb*, kmc*), share
    the CAB's trim pin (vctrl<r>_<c>); gain ratios are mirror ratios (matched), the absolute
    frequency is the shared trim and the capacitor code. They all drive the same op-amp virtual
    ground, so their currents add.
  * Enables are the routing bits: sw_in routes the A input pair to GmA and powers it; sw_b / sw_bx
    route the B pair straight / crossed to GmB and power it; sw_fb feeds the CAB's own output
    back to GmC crossed (negative feedback: a lossy integrator / resistor 1/Gm_C) and powers it.
    The routing bit drives the transconductor's `en` pin: off, the cell opens its bias input (ibn
    from the bias tree) and pulls its gate lines to the rails, so its tail, followers, trim,
    mirrors and CMFB carry no current; its inputs are tied to vcm (no gate floats) and its outputs
    are high-impedance. The transconductors' CMFB and trim reference is the array's vcm.
  * All of a CAB's configuration bits (bitmap.cab_bits) are contiguous in the scan chain.
  * Sign: v_out = (+Ga v_a +- Gb v_b - Gc v_out) / (s C) (the Gm-C-op-amp integrator of
    benches/integrator_ac.sp.j2 is non-inverting in differential mode).

Switch matrix (`switch_matrix_<R>x<C>`): for every CAB and each of its two input pairs (A, B), one
pair of transmission gates (one scan bit `sm<i>`) from each source: the array input pair
(in_p/in_n) and the raw output of every OTHER CAB. `matrix_switches()` lists them in bit order.

Bias tree (`bias_tree_<N>`): one `bias_branch` cell (ibtessa/cells/bias_branch: a PMOS cascode
current source) per ibn pin (4 per CAB: GmA, GmB, GmC, op-amp), gates on vbp1/vbp2 of the ONE
constant_gm_bias, the same sizes as the bias cell's own iout mirrors at a quarter width (W=2 L=2 nf=2): ~2.9 uA each. The bias cell's iout0/iout1 are parked at vdd.

Scan chain (`scan_chain_<N>`, ibtessa/cells/scan_chain): flop i (pin q<i>) drives the net named
by ibtessa.compiler.bitmap.array_bits(...)[i] (dots replaced by underscores, prefixed `cfg_`).

This module is the model only (sizes, names, pins, bit order); the netlist text comes from
ibtessa/templates/*.spice.j2, rendered by ibtessa.compiler.views.spice.
"""
from __future__ import annotations

from dataclasses import dataclass

from ibtessa.compiler import bitmap
from ibtessa.cells.bias_branch import devices as bias_branch
from ibtessa.cells.cap_array import devices as cap_array
from ibtessa.cells.transconductor import devices as transconductor

ROWS_RANGE = (1, 4)
CAP_BITS_RANGE = (3, 5)
MIRROR_BITS_RANGE = (2, 4)

# bias-tree branch: its own cell (ibtessa/cells/bias_branch), the bias cell's iout mirror devices
# (M15/M17) at a quarter width; ~2.9 uA per ibn pin (rev 5; rev 4: half width, ~5.8 uA)
w_tree_um, l_tree_um, nf_tree = bias_branch.w_um, bias_branch.l_um, bias_branch.nf
# routing-logic inverters / NOR inside the CAB
w_inv_n_um, w_inv_p_um, l_inv_um = 0.84, 1.68, 0.15


class ArrayError(ValueError):
    """Invalid array size or bit count (clear message for the user)."""


@dataclass(frozen=True)
class ArraySpec:
    rows: int
    cols: int
    cap_bits: int = 4
    mirror_bits: int = 3

    def __post_init__(self):
        for name, v, (lo, hi) in (("rows", self.rows, ROWS_RANGE), ("cols", self.cols, ROWS_RANGE),
                                  ("cap bits", self.cap_bits, CAP_BITS_RANGE),
                                  ("mirror bits", self.mirror_bits, MIRROR_BITS_RANGE)):
            if not isinstance(v, int) or isinstance(v, bool) or not lo <= v <= hi:
                raise ArrayError(f"{name} = {v!r} is out of range: must be an integer {lo}..{hi}")

    # names
    @property
    def tag(self) -> str:
        return f"{self.rows}x{self.cols}"

    @property
    def top(self) -> str:
        return f"fpaa_{self.tag}"

    @property
    def cab(self) -> str:
        return f"cab_m{self.mirror_bits}_c{self.cap_bits}"

    @property
    def gm_cell(self) -> str:
        return "transconductor" if self.mirror_bits == transconductor.MIRROR_BITS \
            else f"transconductor_m{self.mirror_bits}"

    @property
    def cap_cell(self) -> str:
        return cap_array.cell_name(self.cap_bits)

    @property
    def matrix(self) -> str:
        return f"switch_matrix_{self.tag}"

    @property
    def cabs(self) -> list[tuple[int, int]]:
        return [(r, c) for r in range(self.rows) for c in range(self.cols)]

    @property
    def n_ibn(self) -> int:
        return 4 * len(self.cabs)

    @property
    def bias_tree(self) -> str:
        return f"bias_tree_{self.n_ibn}"

    def matrix_switches(self) -> list[tuple[str, str, str]]:
        """(bit name, destination, source) in bit order: destination 'cab<r>_<c>.a|b', source
        'in' | 'cab<r>_<c>' (the array input pair or the raw output of every OTHER CAB)."""
        out = []
        for r, c in self.cabs:
            for port in ("a", "b"):
                srcs = ["in"] + [f"cab{r2}_{c2}" for r2, c2 in self.cabs if (r2, c2) != (r, c)]
                for s in srcs:
                    out.append((f"sm{len(out)}", f"cab{r}_{c}.{port}", s))
        return out

    def bits(self) -> list[str]:
        """Flop order of the whole array (from ibtessa.compiler.bitmap)."""
        return bitmap.array_bits(self.rows, self.cols, self.mirror_bits, self.cap_bits,
                                 len(self.matrix_switches()))

    @property
    def chain(self) -> str:
        return f"scan_chain_{len(self.bits())}"

    def switch_bit(self, dest: str, src: str) -> str:
        for name, d, s in self.matrix_switches():
            if d == dest and s == src:
                return name
        raise ArrayError(f"no matrix switch from {src} to {dest} in a {self.tag} array")


def cfg_net(bit: str) -> str:
    return "cfg_" + bit.replace(".", "_")


def top_pins(a: ArraySpec) -> list[str]:
    p = ["vdd", "vss", "vcm", "clk", "din", "dout", "in_p", "in_n"]
    for r, c in a.cabs:
        p += [f"vctrl{r}_{c}", f"out{r}_{c}_p", f"out{r}_{c}_n"]
    return p


def cab_pins(a: ArraySpec) -> list[str]:
    return (["vdd", "vss", "vcm", "vctrl", "ibn_a", "ibn_b", "ibn_c", "ibn_o",
             "ina_p", "ina_n", "inb_p", "inb_n", "out_p", "out_n", "oext_p", "oext_n"]
            + bitmap.cab_bits(a.mirror_bits, a.cap_bits))


def matrix_pins(a: ArraySpec) -> list[str]:
    p = ["vdd", "vss", "in_p", "in_n"]
    for r, c in a.cabs:
        p += [f"o{r}_{c}_p", f"o{r}_{c}_n", f"a{r}_{c}_p", f"a{r}_{c}_n", f"b{r}_{c}_p", f"b{r}_{c}_n"]
    return p + [s[0] for s in a.matrix_switches()]


def matrix_routes(a: ArraySpec) -> list[tuple[str, str, str, str, str]]:
    """Matrix switches in bit order: (bit, destination, source, destination net stem `a<r>_<c>`,
    source net stem `in` | `o<r>_<c>`); the switch pair connects <source stem>_p/_n to
    <destination stem>_p/_n."""
    out = []
    for name, dest, src in a.matrix_switches():
        cab, port = dest.split(".")
        out.append((name, dest, src, f"{port}{cab[3:]}", "in" if src == "in" else f"o{src[3:]}"))
    return out


def cab_nets(a: ArraySpec, r: int, c: int) -> list[str]:
    """Top-level nets on the pins (cab_pins order) of CAB (r, c)."""
    pre, k = f"cab{r}_{c}", a.cabs.index((r, c))
    nets = ["vdd", "vss", "vcm", f"vctrl{r}_{c}"] + [f"ibn{4 * k + j}" for j in range(4)]
    nets += [f"a{r}_{c}_p", f"a{r}_{c}_n", f"b{r}_{c}_p", f"b{r}_{c}_n", f"o{r}_{c}_p", f"o{r}_{c}_n",
             f"out{r}_{c}_p", f"out{r}_{c}_n"]
    nets += [cfg_net(f"{pre}.{b}") for b in bitmap.cab_bits(a.mirror_bits, a.cap_bits)]
    return nets
