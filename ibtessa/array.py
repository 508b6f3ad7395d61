r"""Netlist-level FPAA array: CAB subcircuit, switch matrix, bias tree, scan chain and top level.

CAB (`cab_m<M>_c<C>`, M mirror bits, C capacitor bits), fully differential Gm-C-op-amp:

    ina --[sw_in]--> GmA --+
    inb --[sw_b ]--> GmB --+--> virtual ground (xp, xn) --> op-amp --> out (= op-amp output)
        \-[sw_bx]--/       |       feedback arrays: capp (out_p -> xn), capn (out_n -> xp)
    out --[sw_fb, crossed]--> GmC --+
    out --[sw_out]--> oext (array output pins)
    rst: out_p -- xn, out_n -- xp (integrator reset: op-amp in unity feedback, caps discharged)

  * Three transconductors (GmA, GmB, GmC) share the CAB's KM code (km bits) and trim pin
    (vctrl<r>_<c>); they all drive the same op-amp virtual ground, so their currents add.
  * sw_in connects the A input pair to GmA; sw_b connects the B input pair straight to GmB,
    sw_bx crossed (inverted polarity); sw_fb feeds the CAB's own output back to GmC crossed
    (negative feedback: a lossy integrator / resistor Gm_C). A transconductor whose input is not
    connected has its inputs tied to vcm by transmission gates driven by the complement of its
    enable (inverters / a NOR made of kit fets inside the CAB), so no gate floats.
  * Sign: v_out = (+Ga v_a +- Gb v_b - Gc v_out) / (s C) (the Gm-C-op-amp integrator of
    benches/integrator_ac.sp.j2 is non-inverting in differential mode).

Switch matrix (`switch_matrix_<R>x<C>`): for every CAB and each of its two input pairs (A, B), one
pair of transmission gates (one scan bit `sm<i>`) from each source: the array input pair
(in_p/in_n) and the raw output of every OTHER CAB. `matrix_switches()` lists them in bit order.

Bias tree (`bias_tree_<N>`): one PMOS cascode current source per ibn pin (4 per CAB: GmA, GmB,
GmC, op-amp), gates on vbp1/vbp2 of the ONE constant_gm_bias, the same sizes as the bias cell's
own iout mirrors (W=8 L=2 nf=2): ~10 uA each. The bias cell's iout0/iout1 are parked at vdd.

Scan chain (`scan_chain_<N>`, ibtessa/cells/scan_chain.py): flop i (pin q<i>) drives the net named
by ibtessa.bitmap.array_bits(...)[i] (dots replaced by underscores, prefixed `cfg_`).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ibtessa import bitmap
from ibtessa.cells import cap_array, transconductor

ROWS_RANGE = (1, 4)
CAP_BITS_RANGE = (3, 5)
MIRROR_BITS_RANGE = (2, 4)

# bias-tree source: same device as the bias cell's iout mirrors (M15/M17)
w_tree_um, l_tree_um, nf_tree = 8.0, 2.0, 2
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
        """(bit name, destination, source) in bit order. First, per CAB, the B-input polarity
        enables of its GmB (destination 'cab<r>_<c>.gmb', source 'straight' | 'crossed'; these
        drive the CAB's sw_b / sw_bx pins: bitmap.cab_bits is fixed at 14 bits per CAB) and its
        integrator reset (destination 'cab<r>_<c>.ctl', source 'reset': the CAB's rst pin), then the
        matrix proper: destination 'cab<r>_<c>.a|b', source 'in' | 'cab<r>_<c>'."""
        out = []
        for r, c in self.cabs:
            for pol in ("straight", "crossed"):
                out.append((f"sm{len(out)}", f"cab{r}_{c}.gmb", pol))
            out.append((f"sm{len(out)}", f"cab{r}_{c}.ctl", "reset"))
        for r, c in self.cabs:
            for port in ("a", "b"):
                srcs = ["in"] + [f"cab{r2}_{c2}" for r2, c2 in self.cabs if (r2, c2) != (r, c)]
                for s in srcs:
                    out.append((f"sm{len(out)}", f"cab{r}_{c}.{port}", s))
        return out

    def bits(self) -> list[str]:
        """Flop order of the whole array (from ibtessa.bitmap)."""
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
            + bitmap.cab_bits(a.mirror_bits, a.cap_bits) + ["sw_b", "sw_bx", "rst"])


# ------------------------------------------------------------------ netlist text
def _fet(name, kind, d, g, s, b, w, l, nf=1, m=1) -> str:
    return f"X{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_01v8 L={l:g} W={w:g} nf={nf} m={m}"


def transconductor_variant(bits: int) -> str:
    """SPICE text of the transconductor with `bits` mirror bits, from transconductor.devices(bits)."""
    name = "transconductor" if bits == transconductor.MIRROR_BITS else f"transconductor_m{bits}"
    L = [f"* {name}: generated by ibtessa/array.py from ibtessa/cells/transconductor.py devices({bits})",
         f".subckt {name} " + " ".join(transconductor.pins(bits))]
    for (n, kind, d, g, s, b, w, l, nf, m) in transconductor.devices(bits):
        if kind == "res":
            L.append(f"X{n} {d} {s} {b} sky130_fd_pr__res_high_po W={w:g} L={l:g} mult={m} m={m}")
        else:
            L.append(_fet(n, kind, d, g, s, b, w, l, nf, m))
    L.append(".ends")
    return "\n".join(L) + "\n"


def _tg(name, x, y, en) -> str:
    return f"X{name} {x} {y} {en} vdd vss transmission_gate"


def cab_spice(a: ArraySpec) -> str:
    mb, cb = a.mirror_bits, a.cap_bits
    km = " ".join(f"km{i}" for i in range(mb))
    L = [f"* {a.cab}: configurable analog block (see ibtessa/array.py docstring), generated",
         f".subckt {a.cab} " + " ".join(cab_pins(a))]
    for g, (ip, inn) in (("A", ("ga_p", "ga_n")), ("B", ("gb_p", "gb_n")), ("C", ("gc_p", "gc_n"))):
        L.append(f"XG{g} vdd vss {ip} {inn} xp xn vctrl ibn_{g.lower()} {km} {a.gm_cell}")
    # op-amp: outp is in phase with inp (cells/opamp.py), so the caps out_p -> xn and out_n -> xp
    # close NEGATIVE feedback only with inn = xn and inp = xp
    L.append("XOA vdd vss xp xn vcm ibn_o out_p out_n opamp")
    L.append(f"XCP out_p xn " + " ".join(f"capp{i}" for i in range(cb)) + f" vdd vss {a.cap_cell}")
    L.append(f"XCN out_n xp " + " ".join(f"capn{i}" for i in range(cb)) + f" vdd vss {a.cap_cell}")
    # routing
    L += [_tg("SINP", "ina_p", "ga_p", "sw_in"), _tg("SINN", "ina_n", "ga_n", "sw_in"),
          _tg("TAP", "ga_p", "vcm", "sw_in_b"), _tg("TAN", "ga_n", "vcm", "sw_in_b"),
          _tg("SBP", "inb_p", "gb_p", "sw_b"), _tg("SBN", "inb_n", "gb_n", "sw_b"),
          _tg("SBXP", "inb_p", "gb_n", "sw_bx"), _tg("SBXN", "inb_n", "gb_p", "sw_bx"),
          _tg("TBP", "gb_p", "vcm", "b_off"), _tg("TBN", "gb_n", "vcm", "b_off"),
          _tg("SFBP", "out_n", "gc_p", "sw_fb"), _tg("SFBN", "out_p", "gc_n", "sw_fb"),
          _tg("TCP", "gc_p", "vcm", "sw_fb_b"), _tg("TCN", "gc_n", "vcm", "sw_fb_b"),
          _tg("SOP", "out_p", "oext_p", "sw_out"), _tg("SON", "out_n", "oext_n", "sw_out"),
          # integrator reset: op-amp in unity feedback (each output to its virtual-ground input)
          _tg("RSTP", "out_p", "xn", "rst"), _tg("RSTN", "out_n", "xp", "rst")]
    for s in ("sw_in", "sw_fb"):
        L.append(_fet(f"I{s}N", "nfet", f"{s}_b", s, "vss", "vss", w_inv_n_um, l_inv_um))
        L.append(_fet(f"I{s}P", "pfet", f"{s}_b", s, "vdd", "vdd", w_inv_p_um, l_inv_um))
    # b_off = NOR(sw_b, sw_bx)
    L += [_fet("NORN1", "nfet", "b_off", "sw_b", "vss", "vss", w_inv_n_um, l_inv_um),
          _fet("NORN2", "nfet", "b_off", "sw_bx", "vss", "vss", w_inv_n_um, l_inv_um),
          _fet("NORP1", "pfet", "nor_x", "sw_b", "vdd", "vdd", 2 * w_inv_p_um, l_inv_um),
          _fet("NORP2", "pfet", "b_off", "sw_bx", "nor_x", "vdd", 2 * w_inv_p_um, l_inv_um)]
    L.append(f".ends {a.cab}")
    return "\n".join(L) + "\n"


def bias_tree_spice(a: ArraySpec) -> str:
    n = a.n_ibn
    L = [f"* {a.bias_tree}: {n} PMOS cascode current sources (W={w_tree_um:g} L={l_tree_um:g} "
         f"nf={nf_tree}) on vbp1/vbp2 of the constant_gm_bias, one per ibn pin",
         f".subckt {a.bias_tree} vdd vbp1 vbp2 " + " ".join(f"i{k}" for k in range(n))]
    for k in range(n):
        L.append(_fet(f"MS{k}", "pfet", f"x{k}", "vbp1", "vdd", "vdd", w_tree_um, l_tree_um, nf_tree))
        L.append(_fet(f"MC{k}", "pfet", f"i{k}", "vbp2", f"x{k}", "vdd", w_tree_um, l_tree_um, nf_tree))
    L.append(f".ends {a.bias_tree}")
    return "\n".join(L) + "\n"


def matrix_pins(a: ArraySpec) -> list[str]:
    p = ["vdd", "vss", "in_p", "in_n"]
    for r, c in a.cabs:
        p += [f"o{r}_{c}_p", f"o{r}_{c}_n", f"a{r}_{c}_p", f"a{r}_{c}_n", f"b{r}_{c}_p", f"b{r}_{c}_n"]
    return p + [s[0] for s in a.matrix_switches() if not s[1].endswith((".gmb", ".ctl"))]


def matrix_spice(a: ArraySpec) -> str:
    L = [f"* {a.matrix}: switch matrix, one transmission-gate pair per scan bit (generated)",
         f"* bit: destination <- source",
         f".subckt {a.matrix} " + " ".join(matrix_pins(a))]
    for name, dest, src in a.matrix_switches():
        if dest.endswith((".gmb", ".ctl")):
            continue
        cab, port = dest.split(".")
        dn = f"{port}{cab[3:]}"
        sn = "in" if src == "in" else f"o{src[3:]}"
        L.append(f"* {name}: {dest} <- {src}")
        for pol in ("p", "n"):
            L.append(_tg(f"{name}{pol}", f"{sn}_{pol}", f"{dn}_{pol}", name))
    L.append(f".ends {a.matrix}")
    return "\n".join(L) + "\n"


def top_spice(a: ArraySpec, includes: list[str]) -> str:
    bits = a.bits()
    L = [f"* {a.top}: {a.rows} x {a.cols} Gm-C FPAA, {a.mirror_bits} mirror bits, {a.cap_bits} cap bits,",
         f"* {len(bits)} scan bits (order: ibtessa.bitmap.array_bits). Generated by ibtessa/compile.py.",
         "* Standard cells (sky130_fd_sc_hd) and device models come from the kit: include them first."]
    L += [f".include {p}" for p in includes]
    L.append(f".subckt {a.top} " + " ".join(top_pins(a)))
    L.append("XBIAS vdd vss vbp1 vbp2 vbn1 vbn2 vdd vdd constant_gm_bias")
    L.append(f"XTREE vdd vbp1 vbp2 " + " ".join(f"ibn{k}" for k in range(a.n_ibn)) + f" {a.bias_tree}")
    L.append(f"XSC clk din dout " + " ".join(cfg_net(b) for b in bits) + f" vdd vss {a.chain}")
    for k, (r, c) in enumerate(a.cabs):
        pre = f"cab{r}_{c}"
        nets = ["vdd", "vss", "vcm", f"vctrl{r}_{c}"] + [f"ibn{4 * k + j}" for j in range(4)]
        nets += [f"a{r}_{c}_p", f"a{r}_{c}_n", f"b{r}_{c}_p", f"b{r}_{c}_n", f"o{r}_{c}_p", f"o{r}_{c}_n",
                 f"out{r}_{c}_p", f"out{r}_{c}_n"]
        nets += [cfg_net(f"{pre}.{b}") for b in bitmap.cab_bits(a.mirror_bits, a.cap_bits)]
        nets += [cfg_net(a.switch_bit(f"{pre}.gmb", pol)) for pol in ("straight", "crossed")]
        nets.append(cfg_net(a.switch_bit(f"{pre}.ctl", "reset")))
        L.append(f"X{pre} " + " ".join(nets) + f" {a.cab}")
    mp = [p if not p.startswith("sm") else cfg_net(p) for p in matrix_pins(a)]
    L.append("XSM " + " ".join(mp) + f" {a.matrix}")
    L.append(f".ends {a.top}")
    return "\n".join(L) + "\n"


def spice_bitmap(top_text: str) -> dict[int, str]:
    """Parse a top netlist: scan flop index -> configuration net (from the XSC instance line)."""
    for line in top_text.splitlines():
        if line.startswith("XSC "):
            toks = line.split()
            qs = toks[4:-3]
            return {i: n for i, n in enumerate(qs)}
    raise ValueError("no scan chain instance XSC in the top netlist")
