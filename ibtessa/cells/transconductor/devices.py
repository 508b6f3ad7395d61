"""Devices and pins of `transconductor` (3 mirror bits) and its variants `transconductor_m<bits>`,
and the mirror code: KM = 1 + sum b_n 2^n."""
from __future__ import annotations

from ibtessa.schematic import Device

CELL = "transconductor"


def cell_name(bits: int) -> str:
    return CELL if bits == MIRROR_BITS else f"{CELL}_m{bits}"


# ---- sizes (um); L in um, W is total width --------------------------------------------------
l_bias_um = 2.0
w_bias_unit_um = 2.0         # nfet W=2/L=2 carries ~1 uA when mirrored from the 10 uA ibn diode (W=20)
w_ibn_diode_um = 5.8        # ibn diode: ~2.9 uA (tt/27) from the bias-tree branch, one 5.8 um finger (rev 5; rev 4: 11.6 nf 2 at 5.8 uA)
i_pb_units = 2               # ~2 uA into the PMOS bias diode
w_pb_um, l_pb_um = 60.0, 2.0
w_tail_um, l_tail_um = 600.0, 4.0  # tail = 5x PMOS diode -> Iss ~ 9 uA (wide: low Vdsat; L=4: high ro)
w_quad_um, l_quad_um, nf_quad = 2.52, 4.0, 2   # 1.26 um fingers: |Vt| ~0.1 V lower than wide fingers (kit bins)
w_fol_um, l_fol_um = 6.0, 2.0   # followers FA (rev 5: W 4 -> 6 with the sinks at 3 units: s level kept, faster s node)
i_fol_sink_units = 3.0       # SA sinks ~3 uA (rev 5; rev 4: 2.5): follower current 3 uA - I_R (I_R <= ~1.6 uA)
w_roff_um, l_roff_um = 0.35, 25.0   # each half of the offset resistor (res_high_po), ~29 kOhm
w_imin_p_um = 19.5           # fixed part of I_R, ~0.65 uA: PMOS mirror of the pb diode (into gb)
i_trim_tail_units = 1        # steering pair tail ~1 uA
w_trim_pair_um, l_trim_pair_um = 3.0, 4.0
w_pt_um, l_pt_um = 2.0, 2.0
w_trim_out_um = 2.8          # steered ~1 uA -> ~1.3 uA into each gb node
w_ref_um, l_ref_um = 2.0, 1.0
w_cmfb_pair_um, l_cmfb_pair_um = 8.0, 1.0
cmfb_tail_units = 1
w_cmfb_diode_um, l_load_um = 2.0, 1.0
w_load_unit_um = 8.0
# output mirror (rev 5): diode MD and every output device are the same single-finger device,
# W/L = 0.5/0.35 (W = 0.42 breaks met1 spacing in the gencell); a unit is mir_ratio of them (m),
# so the ratio holds at every corner (a 4-finger unit against a 1-finger diode mirrored 3.2..6.3 x
# at L = 0.5 and 3.8..4.5 x at L = 2: the kit's models differ with nf). Gate area on d1/d2 with
# every KM unit on: 66 -> 5.8 um2; the mirror pole (~5.5 MHz at KM 8 in rev 4, 41 deg of Gm phase
# at 5 MHz) moves to ~90 MHz.
w_mir_um, l_mir_um, nf_mir = 0.5, 0.35, 1
mir_ratio = 4                # output unit (4 devices) / diode (1 device): each unit carries 4x the diode residual
w_sw_um, l_sw_um = 1.0, 0.15
w_en_sw_um = 2.0             # ENS: series enable switch in the ibn input
MIRROR_BITS = 3
i_sub_ref_units = 2          # PSR: 2 uA (pb copy) into the L=4 reference diode NSR of the I0 sinks
w_subref_um, l_sub_um = 4.0, 4.0
i0_frac = 0.43               # I0 / Iss: residual r = Iss/2 - I0 ~ 0.16 Iss/2 per side; only r is mirrored
# I0 sinks: I0 = sub_ratio x PSR current, PSR a copy of the tail (same L) -> I0 tracks Iss
sub_ratio = i0_frac * (w_tail_um / l_tail_um) / (w_pb_um * i_sub_ref_units / i_pb_units / l_pb_um)



def pins(bits: int = MIRROR_BITS) -> list[str]:
    return ["vdd", "vss", "inp", "inn", "outp", "outn", "vctrl", "ibn", "vcm", "en"] + [f"b{i}" for i in range(bits)]


def _device(name, kind, d, g, s, b, w, l, nf, m) -> Device:
    """(name, kind, D, G, S, B, W, L, nf, m): a fet, or a res_high_po with D = P, S = M."""
    if kind == "res":
        return Device(name, kind, dict(P=d, M=s, B=b), w, l, nf, m)
    return Device(name, kind, dict(D=d, G=g, S=s, B=b), w, l, nf, m)


def devices(bits: int = MIRROR_BITS) -> list[Device]:
    u = w_bias_unit_um
    d = [
        # enable: en = 0 opens the ibn input (the bias-tree branch then carries no current), pulls
        # the internal ibn gate line low and the PMOS gate lines pb, pt, vcmfb high: tail, followers,
        # trim, I0 sinks, output mirrors, loads and CMFB all off, outputs high-impedance.
        ("ENIP", "pfet", "en_b", "en", "vdd", "vdd", 1.0, 0.15, 1, 1),
        ("ENIN", "nfet", "en_b", "en", "vss", "vss", 0.5, 0.15, 1, 1),
        ("ENS", "nfet", "ibn", "en", "ibi", "vss", w_en_sw_um, l_sw_um, 1, 1),
        ("ENPD", "nfet", "ibi", "en_b", "vss", "vss", 0.5, l_sw_um, 1, 1),
        ("ENPB", "pfet", "pb", "en", "vdd", "vdd", 0.5, l_sw_um, 1, 1),
        ("ENPT", "pfet", "pt", "en", "vdd", "vdd", 0.5, l_sw_um, 1, 1),
        ("ENPC", "pfet", "vcmfb", "en", "vdd", "vdd", 0.5, l_sw_um, 1, 1),
        ("MB", "nfet", "ibi", "ibi", "vss", "vss", w_ibn_diode_um, l_bias_um, 1, 1),
        ("MNP", "nfet", "pb", "ibi", "vss", "vss", u * i_pb_units, l_bias_um, 1, 1),
        ("MPB", "pfet", "pb", "pb", "vdd", "vdd", w_pb_um, l_pb_um, 4, 1),
        ("MTAIL", "pfet", "vx", "pb", "vdd", "vdd", w_tail_um, l_tail_um, 60, 1),
        # input quad (bulk = vx)
        ("M1", "pfet", "d1", "s1", "vx", "vx", w_quad_um, l_quad_um, nf_quad, 1),
        ("M2", "pfet", "d2", "s2", "vx", "vx", w_quad_um, l_quad_um, nf_quad, 1),
        ("M3", "pfet", "d2", "gb1", "vx", "vx", w_quad_um, l_quad_um, nf_quad, 1),
        ("M4", "pfet", "d1", "gb2", "vx", "vx", w_quad_um, l_quad_um, nf_quad, 1),
        # source-follower control stage: one NMOS follower per input (source s1/s2, which is also the
        # gate of M1/M2). The offset resistor (two res_high_po halves in series, s -> m -> gb) carries
        # I_R from PMOS sources at gb into s, so gb = s + I_R * R: Vb = I_R * R above the follower
        # output. The follower sink SA carries the follower current plus I_R (I_R < SA at every trim).
        ("FA1", "nfet", "vdd", "inp", "s1", "vss", w_fol_um, l_fol_um, 1, 1),
        ("FA2", "nfet", "vdd", "inn", "s2", "vss", w_fol_um, l_fol_um, 1, 1),
        ("SA1", "nfet", "s1", "ibi", "vss", "vss", u * i_fol_sink_units, l_bias_um, 1, 1),
        ("SA2", "nfet", "s2", "ibi", "vss", "vss", u * i_fol_sink_units, l_bias_um, 1, 1),
        ("ROF1U", "res", "gb1", "", "m1", "vss", w_roff_um, l_roff_um, 1, 1),
        ("ROF1D", "res", "m1", "", "s1", "vss", w_roff_um, l_roff_um, 1, 1),
        ("ROF2U", "res", "gb2", "", "m2", "vss", w_roff_um, l_roff_um, 1, 1),
        ("ROF2D", "res", "m2", "", "s2", "vss", w_roff_um, l_roff_um, 1, 1),
        ("PM1", "pfet", "gb1", "pb", "vdd", "vdd", w_imin_p_um, l_pb_um, 1, 1),
        ("PM2", "pfet", "gb2", "pb", "vdd", "vdd", w_imin_p_um, l_pb_um, 1, 1),
        # analog trim: steering pair vctrl vs vref; the steered current is mirrored (PMOS) into gb1/gb2
        ("ST", "nfet", "ts", "ibi", "vss", "vss", u * i_trim_tail_units, l_bias_um, 1, 1),
        ("STA", "nfet", "pt", "vctrl", "ts", "vss", w_trim_pair_um, l_trim_pair_um, 1, 1),
        ("STB", "nfet", "vdd", "vcm", "ts", "vss", w_trim_pair_um, l_trim_pair_um, 1, 1),
        ("PT", "pfet", "pt", "pt", "vdd", "vdd", w_pt_um, l_pt_um, 1, 1),
        ("PT1", "pfet", "gb1", "pt", "vdd", "vdd", w_trim_out_um, l_pt_um, 1, 1),
        ("PT2", "pfet", "gb2", "pt", "vdd", "vdd", w_trim_out_um, l_pt_um, 1, 1),
        # CMFB: double pair against vref
        ("CT1", "nfet", "c1", "ibi", "vss", "vss", u * cmfb_tail_units, l_bias_um, 1, 1),
        ("CT2", "nfet", "c2", "ibi", "vss", "vss", u * cmfb_tail_units, l_bias_um, 1, 1),
        ("CP1", "nfet", "vdd", "outp", "c1", "vss", w_cmfb_pair_um, l_cmfb_pair_um, 1, 1),
        ("CR1", "nfet", "vcmfb", "vcm", "c1", "vss", w_cmfb_pair_um, l_cmfb_pair_um, 1, 1),
        ("CP2", "nfet", "vdd", "outn", "c2", "vss", w_cmfb_pair_um, l_cmfb_pair_um, 1, 1),
        ("CR2", "nfet", "vcmfb", "vcm", "c2", "vss", w_cmfb_pair_um, l_cmfb_pair_um, 1, 1),
        ("PC", "pfet", "vcmfb", "vcmfb", "vdd", "vdd", w_cmfb_diode_um, l_load_um, 1, 1),
        # output stage: diodes and the always-on unit (KM = 1)
        ("PSR", "pfet", "nsr", "pb", "vdd", "vdd", w_pb_um * i_sub_ref_units / i_pb_units * l_tail_um / l_pb_um, l_tail_um, 2, 1),
        ("NSR", "nfet", "nsr", "nsr", "vss", "vss", w_subref_um, l_sub_um, 1, 1),
        ("MS1", "nfet", "d1", "nsr", "vss", "vss", w_subref_um * sub_ratio, l_sub_um, 2, 1),
        ("MS2", "nfet", "d2", "nsr", "vss", "vss", w_subref_um * sub_ratio, l_sub_um, 2, 1),
        ("MD1", "nfet", "d1", "d1", "vss", "vss", w_mir_um, l_mir_um, nf_mir, 1),
        ("MD2", "nfet", "d2", "d2", "vss", "vss", w_mir_um, l_mir_um, nf_mir, 1),
        ("MO1", "nfet", "outp", "d1", "vss", "vss", w_mir_um, l_mir_um, nf_mir, mir_ratio),
        ("MO2", "nfet", "outn", "d2", "vss", "vss", w_mir_um, l_mir_um, nf_mir, mir_ratio),
        ("ML1", "pfet", "outp", "vcmfb", "vdd", "vdd", w_load_unit_um, l_load_um, 1, 1),
        ("ML2", "pfet", "outn", "vcmfb", "vdd", "vdd", w_load_unit_um, l_load_um, 1, 1),
    ]
    for n in range(bits):
        m = 2 ** n
        b, bb = f"b{n}", f"b{n}_b"
        g1, g2, gp = f"gn1_{n}", f"gn2_{n}", f"gp_{n}"
        d += [
            (f"IVP{n}", "pfet", bb, b, "vdd", "vdd", 1.0, 0.15, 1, 1),
            (f"IVN{n}", "nfet", bb, b, "vss", "vss", 0.5, 0.15, 1, 1),
            # N mirror gates: TG from d1/d2, pull-down when off
            (f"TN1N{n}", "nfet", "d1", b, g1, "vss", w_sw_um, l_sw_um, 1, 1),
            (f"TN1P{n}", "pfet", "d1", bb, g1, "vdd", w_sw_um, l_sw_um, 1, 1),
            (f"PD1{n}", "nfet", g1, bb, "vss", "vss", 0.5, l_sw_um, 1, 1),
            (f"TN2N{n}", "nfet", "d2", b, g2, "vss", w_sw_um, l_sw_um, 1, 1),
            (f"TN2P{n}", "pfet", "d2", bb, g2, "vdd", w_sw_um, l_sw_um, 1, 1),
            (f"PD2{n}", "nfet", g2, bb, "vss", "vss", 0.5, l_sw_um, 1, 1),
            (f"MO1_{n}", "nfet", "outp", g1, "vss", "vss", w_mir_um, l_mir_um, nf_mir, mir_ratio * m),
            (f"MO2_{n}", "nfet", "outn", g2, "vss", "vss", w_mir_um, l_mir_um, nf_mir, mir_ratio * m),
            # P load gates: TG from vcmfb, pull-up when off
            (f"TPN{n}", "nfet", "vcmfb", b, gp, "vss", w_sw_um, l_sw_um, 1, 1),
            (f"TPP{n}", "pfet", "vcmfb", bb, gp, "vdd", w_sw_um, l_sw_um, 1, 1),
            (f"PU{n}", "pfet", gp, b, "vdd", "vdd", 0.5, l_sw_um, 1, 1),
            (f"ML1_{n}", "pfet", "outp", gp, "vdd", "vdd", w_load_unit_um, l_load_um, 1, m),
            (f"ML2_{n}", "pfet", "outn", gp, "vdd", "vdd", w_load_unit_um, l_load_um, 1, m),
        ]
    return [_device(*t) for t in d]


def code_bits(code: int, bits: int = MIRROR_BITS) -> list[int]:
    """Mirror-array bits b0.. of a code (KM = 1 + code)."""
    return [(code >> n) & 1 for n in range(bits)]


def km(code: int) -> int:
    return 1 + code


def km_of_bits(bits_list) -> int:
    """KM = 1 + sum b_n 2^n."""
    return 1 + sum(b << n for n, b in enumerate(bits_list))


def km_bits(km_value: int, bits: int = MIRROR_BITS) -> list[int]:
    """Bits b0.. for a KM value (1..2^bits)."""
    if not 1 <= km_value <= 2 ** bits:
        raise ValueError(f"KM = {km_value} is outside 1..{2 ** bits} for {bits} mirror bits")
    return code_bits(km_value - 1, bits)
