# Physical sign-off of the leaf cells (issue 6)

The flow is generate, then DRC (Magic and KLayout), then LVS (Magic extraction and netgen), then PEX (Magic C and flat RC), then post-layout re-measurement.
It is built on two leaf cells: `transmission_gate` and the MiM `cap_array` in its 3-, 4- and 5-bit variants.
Every number below was measured on this machine (16 Dec 2026) with Magic 8.3.629, netgen 1.5.321, KLayout 0.30 (deck `sky130A_mr.drc`) and ngspice 45.

## Commands

```
make signoff CELL=transmission_gate      # signoff.mk; the lead adds `include signoff.mk` to the Makefile
make signoff CELL=cap_array              # also cap_array_3b, cap_array_5b; `make signoff-all` runs all four
python3 -m ibtessa.signoff.flow <cell> [--no-sim] [--short] [--mc 40]
python3 -m pytest -q tests/test_signoff.py   # 13 tests, 58 s on this machine
```
Outputs go to `build/layout/<cell>.gds` and `build/signoff/<cell>/` (extraction, netgen `.out`/`.json`, and the `<cell>_signoff.txt` table).
Planted faults are written to `build/faults/`.

| file | what |
|---|---|
| `magic/gencells.tcl` | batch `magic::gencell` for each device, one GDS each (Magic mosfet `w` is **per finger**) |
| `magic/drc.tcl` | `gds read`; `drc style drc(full)`; `drc check`; `drc catchup`; count from `drc list count total` (never `drc count`) |
| `magic/extract.tcl` | LVS netlist (`extract all; ext2spice lvs`), C-only PEX, full RC (flatten first, then `extresist`, as in recipes s5) |
| `ibtessa/signoff/drc.py` | `magic_drc(gds, top) -> (count, [messages])`, `klayout_drc(gds, top) -> (count, {rule: n})` with `-rd feol=1 -rd beol=1` |
| `ibtessa/signoff/lvs.py` | `lvs(gds, cell) -> LvsResult` with verdict CLEAN / PROPERTY_ERROR / NETLIST_MISMATCH / BLACKBOX / PIN_MISMATCH |
| `ibtessa/signoff/pex.py` | `pex(gds, cell)`: bench-ready netlists with the schematic's subckt name and pin order |
| `ibtessa/signoff/flow.py`, `signoff.mk` | the whole flow and its table |
| `benches/signoff_cap_mc.sp.j2` | MC DNL bench for the large extracted netlists (memory-flat copy of cap_array_mc) |
| `ibtessa/signoff/faults.py` | planted faults, applied to copies |
| `ibtessa/layout/common.py` | gencell runner, klayout.db paint/via helpers, and the wiring of a generated mosfet |
| `ibtessa/layout/transmission_gate.py`, `ibtessa/layout/cap_array.py` | the two layouts |

## Results (all cells PASS)

| cell | size (um) | Magic drc(full) | KLayout sky130A_mr FEOL+BEOL | LVS | PEX RC (flat) |
|---|---|---|---|---|---|
| transmission_gate | 42.0 x 21.0 | 0 | 0 | CLEAN (8 devices, 8 nets, pins a b en vdd vss) | 2136 R, 1202 C, 23 devices |
| cap_array_3b | 139.1 x 87.6 | 0 | 0 | CLEAN (17 shorted dummies dropped) | 6532 R, 3640 C, 93 devices |
| cap_array (4 b) | 186.1 x 118.7 | 0 | 0 | CLEAN (21 shorted dummies dropped) | 8727 R, 4878 C, 128 devices |
| cap_array_5b | 233.1 x 121.2 | 0 | 0 | CLEAN (29 shorted dummies dropped) | 10965 R, 6143 C, 175 devices |

Flow run times: transmission_gate 104 s, including 14 ngspice runs.
The cap arrays take 20 s, 24 s and 34 s.

### Post-layout switch Ron (transmission_gate)

Conditions: `benches/switch_ron.sp.j2` at 1.8 V, Vin 0.6..1.2 V, worst value over the sweep.
The schematic column uses the xschem netlist with junction geometry added (`switch.add_junctions`).
The post-layout column uses the flat RC extraction `build/signoff/transmission_gate/transmission_gate_ext_rc.spice`, the same bench with only the netlist path changed.
The limit is 2.0 kOhm (the brief's figure is 2 kOhm).

| corner | temp | Ron sch (kOhm) | Ron post-layout (kOhm) | change | verdict |
|---|---|---|---|---|---|
| tt | 27 | 0.150 | 0.169 | +12.6 % | PASS |
| ss | -40 | 0.365 | 0.388 | +6.4 % | PASS |
| ss | 125 | 0.131 | 0.152 | +15.7 % | PASS |
| ff | -40 | 0.175 | 0.190 | +8.5 % | PASS |
| ff | 125 | 0.099 | 0.120 | +20.3 % | PASS |
| sf | -40 | 0.308 | 0.325 | +5.6 % | PASS |
| fs | -40 | 0.209 | 0.226 | +7.8 % | PASS |

The same bench also measures charge injection into 1 pF (fC, schematic / post-layout):

| corner, temp | charge injection (fC) |
|---|---|
| tt 27 | -2.92 / -5.62 |
| ss -40 | -8.72 / -11.25 |
| ss 125 | 2.42 / -0.46 |
| ff -40 | -6.58 / -9.08 |
| ff 125 | 8.73 / 5.82 |
| sf -40 | -6.13 / -8.65 |
| fs -40 | -8.65 / -11.07 |

The layout adds about 20 Ohm of metal, via and contact resistance to Ron.
It adds about 2.5 fC of gate-to-signal coupling to the injected charge.

### Post-layout capacitor array (tt, 27 C, nominal, no mismatch)

Conditions: `benches/cap_array_ac.sp.j2`, with C(a,b) for every code at 100 kHz.
The schematic netlist is compared with the flat RC extraction.

| cell | C(code 1) sch / post (fF) | C(full) sch / post (fF) | max abs DNL post (LSB) | max abs INL post (LSB) |
|---|---|---|---|---|
| cap_array_3b | 310.0 / 351.6 | 2170.0 / 2273.3 | 0.045 | 0.029 |
| cap_array | 310.0 / 365.5 | 4650.1 / 4871.2 | 0.078 | 0.064 |
| cap_array_5b | 310.0 / 380.9 | 9610.2 / 10067.8 | 0.113 | 0.128 |

These are the deterministic (layout-only) errors.

**Post-layout Monte Carlo DNL.** Command: `python3 -m ibtessa.signoff.flow <cell> --mc 40`.
- Conditions: tt_mm, 27 C, 1.8 V, 40 runs, seed 1000 (the same seeds as `cells/cap_array.run_mc`).
- Bench: `benches/signoff_cap_mc.sp.j2`.
- Limit: DNL < 0.25 LSB (the brief's figure is 0.25 LSB).

| cell | max abs DNL, schematic | max abs DNL, extracted RC | max abs INL, extracted RC | verdict |
|---|---|---|---|---|
| cap_array_3b | 0.0035 | 0.0468 | 0.0294 | PASS |
| cap_array (4 b) | 0.0036 | 0.0797 | 0.0650 | PASS |
| cap_array_5b | 0.0053 | 0.1167 | 0.1299 | PASS |

The extracted DNL is dominated by the systematic layout part, not by MiM mismatch.

Per-unit step of the 4-bit array after extraction is 316.7, 321.2, 324.1 and 324.1 fF for bits 0..3 (schematic 310).
I measured two parts of this:
1. **A uniform part.** Each unit has about 14 fF of fringe between the m3 bottom plate and the capm/m4 top plate beyond the device model. This is a gain error only.
2. **An offset.** C(code 0) is 48.9 fF, about 12 fF per off switch. It is coupling x_n to b through the interdigitated source/drain stripes of the off transmission gate. Each bit's step is reduced by this roughly constant amount, which hurts bit 0 most. That accounts for most of the DNL.

Two layout iterations reduced the systematic DNL of the 5-bit array from 0.146 to 0.113 LSB:
- dummies moved from net a to vss (the a top-plate lines now run in the row gaps);
- vss shield lanes added between bit lanes, and the x_n bus pitch widened to 2.5 um.

The a-lane coupling had been 0.4 um beside the bit lanes.

## Constant-gm bias and bias-tree branch (issue 14)

Commands: `make signoff CELL=constant_gm_bias` (564 s on 4 cores, 18 ngspice runs, most of it the
100 us start-up ramps on the RC netlist) and `make signoff CELL=bias_branch` (51 s);
`python3 -m pytest -q tests/test_bias_layout.py` (11 tests, 65 s on 2 cores). Layout:
`ibtessa/cells/constant_gm_bias/layout.py` (both cells, generated from each block's devices()).
The branch became its own cell `bias_branch` (pins vdd vss vbp1 vbp2 iout; vss is the substrate
under it, no device terminal) and `bias_tree_<N>` instantiates it.

| cell | size (um) | Magic drc(full) | KLayout sky130A_mr FEOL+BEOL | LVS | PEX RC (flat) |
|---|---|---|---|---|---|
| constant_gm_bias | 137.8 x 121.7 | 0 | 0 | CLEAN (23 devices, 18 nets, 8 pins; 10 tied dummies dropped) | 28879 R, 7152 C, 63 devices |
| bias_branch | 41.4 x 15.7 | 0 | 0 | CLEAN (2 devices, 5 nets, 5 pins; 2 tied dummies dropped) | 2395 R, 803 C, 6 devices |

Layout of the bias core (rows bottom to top): nmir (M2's 16 fingers, M1 and M14 2 each, as nf=1
units: `D M2 M2 M2 M2 M1 M14 M2 M2 M2 M2 | mirror image D`), ncas (M3 M4 M13), misc (M11, MS2..MS4,
R_B with a dummy resistor each side, M12, MS1), pcas (M7 M8 M10 M17 M18), pmir (M5 M6 M9 M15 M16).
Every matched row is common-centroid (each device's unit origins average to the row centre within
5 nm, tested) with a dummy at each end; every device has its own gencell guard ring, and a p+ tap
ring (vss) surrounds the cell. R_B (res_high_po W 1.41, L 40) is one device: drawn as 4 series
segments of 10 um it measured -11.8 % bias current at tt/27 (each kit res_high_po instance carries
its own end resistance), so it is not segmented. LVS: `ibtessa/signoff/lvs.py` now equates the
layout's fixed-width class (`res_high_po_1p41` here; it was 0p35 only) with xschem's generic
res_high_po and still compares l; the schematic W must be that class's width.

Post-layout, the block's own benches (bias_dc: iout0 into 0.6 V / iout1 into a W 4 L 1 diode;
bias_startup: 0 -> 1.8 V ramps of 1 us and 100 us) on the flat RC extraction, against the
schematic netlist with junction geometry:

| corner, temp | iout0 at 1.62 / 1.8 / 1.98 V, sch (uA) | post-layout (uA) | change |
|---|---|---|---|
| tt 27 | 10.10 / 10.16 / 10.17 | 10.05 / 10.12 / 10.12 | -0.4 % |
| ss 125 | 12.54 / 12.70 / 12.71 | 12.44 / 12.60 / 12.61 | -0.8 % |
| ff -40 | 8.22 / 8.25 / 8.25 | 8.23 / 8.27 / 8.27 | +0.2 % |

| figure (spec row limit) | schematic | post-layout |
|---|---|---|
| ibias_dev_pct worst over the 3 points and 3 supplies (-50..90; brief +-20 %) | -19.13 % (ff -40 C 1.62 V) | -18.62 % (ff -40 C 1.62 V) |
| start-up, fast ramp 1 us, tt / ss 125 / ff -40 (<= 10 us) | 0 / 0.001 / 0 us | 0.048 / 0.072 / 0.037 us |
| start-up, slow ramp 100 us | 0 / 0 / 0 us | 0 / 0 / 0 us |

(iout1 moves as iout0, within 0.01 uA.) Bias-tree branch (bench `bias_branch_dc`: the branch on the
schematic bias core into a W 4 L 1 diode), sch / post-layout at 1.8 V: tt 27 5.808 / 5.776 uA
(-0.55 %), ss 125 6.994 / 6.938 (-0.80 %), ff -40 4.951 / 4.944 (-0.14 %); 1.62 and 1.98 V within
0.85 % too.
(Measured on the rev 4 branch, W 4 nf 2. Rev 5 (issue 13) halved it to W 2 nf 1, ~2.9 uA; the
sign-off figures above were not re-run for it; the layout is regenerated from the device list and
the CI layout tests (DRC, LVS, post-layout bias at tt) run on it.)

Planted faults (tests/test_bias_layout.py, on copies): start-up kick device MS3's gate riser cut
(ns opened) -> NETLIST_MISMATCH (1 bad net, nets 19 vs 18); sense device MS2's drain riser cut ->
NETLIST_MISMATCH (same); R_B drawn 30 um instead of 40 -> PROPERTY_ERROR (`l circuit1: 30
circuit2: 40`).

## Planted faults (tests/test_signoff.py; all caught)

| fault (on a copy in build/faults/) | Magic | KLayout | LVS |
|---|---|---|---|
| MiM unit nearest the centre moved up until the capm-capm gap is 0.5 um (< 0.84), cap_array_3b | 6 errors, incl. capm.2a "MiM cap spacing < 0.84um" (also capm.11, met3.2, met3.3d, met4.2, met4.5a) | 4: capm.2a 1, capm.2b 1, m3.3cd 1, m4.2 1 | - |
| same on cap_array (4 b) | 4 errors, incl. capm.2a | 4: capm.2a 1, capm.2b 1, m3.3cd 1, m4.2 1 | - |
| transmission gate with MN regenerated at w = 4 um per finger (W 28 instead of 35) | - | - | **PROPERTY_ERROR**: `w 28.0` vs `W 35.0`. netgen's last line still says "Circuits match uniquely". |
| m2 riser bringing en_b to MP's gate deleted | - | - | **NETLIST_MISMATCH** (1 bad net, nets 9 vs 8) |
| `en` pin text deleted | - | - | **PIN_MISMATCH** ("Top level cell failed pin matching") |
| transmission_gate body emptied in the extracted cap_array_3b netlist | - | - | **BLACKBOX**: netgen alone says "Circuits match uniquely" |
| transmission_gate cell emptied in a cap_array_3b GDS copy | - | - | NETLIST_MISMATCH |
| extra check: met1 box 0.10 um from a stripe inside the nfet cell, two levels down in cap_array_3b | 36 (met1.2, met1.6) | 4 (m1.2 3, m1.6 1) | - |

## Layouts

**transmission_gate** implements `xschem/transmission_gate.sch`. Its sizes are read from `ibtessa/cells/switch.py` at generation time, so a resize regenerates a matching layout.
- Devices:
  - MN: nfet 7 x 5 um
  - MP: pfet 10 x 5 um
  - two nfet and two pfet body switches, 0.84 um
  - inverter: 0.84 / 1.68 um
- Every device comes from `magic::gencell` with a guard ring (taps, so LU.2 is clean).
- **Switched bodies:**
  - MN sits in a **deep n-well** with an n-well ring tied to vdd by an n-tap. MN's guard ring is the p-tap of the isolated p-well (net pb).
  - MP's guard ring is the n-tap of its own n-well (net nb).
- One device row, with m3 tracks above (nb pb en_b en a) and below (vdd vss b).
  - a and b are the outermost tracks, and the pin tracks span the whole cell so that a parent can abut or drop onto them.
  - Every S/D stripe gets via1s on its half and an m2 riser to its track (comb wiring, low R).
  - Gates: m1 bars over the top and bottom gate contacts, joined over the ring.
  - Body: mcons on the ring.
- Pins are met3 pin shapes with texts on `70/16`. The sky130A tech reads texts on the `MET*PIN` layers as ports (`labels MET3PIN port`); texts on `70/5` are plain labels.
- The extracted subckt has exactly the pins `a b en vss vdd` (a test checks this).
- Size: 42 x 21 um. The 4.6 um gap after the deep n-well is needed for nwell.7 (deep n-well to n-well 4.5 um).

**cap_array / _3b / _5b** implements `xschem/cap_array*.sch`.
- Units: cap_mim_m3_1, 12.3 x 12.3 um.
  - Top plate = c0 = a. netgen does not permute MiM terminals, so the orientation matters.
  - Bottom plate = x_n.
- Inner common-centroid grid, with every bit on point-symmetric pairs (measured centroid offset 0 for bits 1..N-1):
  - 3 b: 2 x 4
  - 4 b: 4 x 4 (`2 3 2 3 / 3 D 1 3 / 3 1 0 3 / 3 2 3 2`)
  - 5 b: 4 x 8, with bit 4 on the checkerboard and the 4-bit pattern on the other cells
- Bit 0 and one inner dummy share the central pair.
- A full ring of shorted dummies (tied to vss) surrounds the grid.
- capm-capm spacing 2.0 um.
- One transmission_gate per bit, in a row below the array.
- The wiring is described in the module docstring.

## Things found on the way (for the other blocks)

- **Pin order.** Magic orders ports by its own port index: for example `a b en vss vdd` for the gate, or `a en b vss vdd` in the flat RC netlist.
  - `pex.py` rewrites the top `.subckt` line into the schematic's order. It refuses to do so if the port sets differ.
  - It also renames `<cell>_flat` to `<cell>`, so the extracted netlist drops into the same bench.
- **Isolated p-well = extra port.** Inside a parent, Magic exports the deep-n-well p-well of a subcell as an implicit substrate port (`w_286_n819#`). netgen reports "match with port errors", which the classifier counts as PIN_MISMATCH.
  - `lvs.py` removes such a `w_…` port only if, in every parent instance, its net appears nowhere else (floating and private).
  - A port the parent really connects is kept and fails.
- **Dummies.** netgen does not drop shorted devices: with the dummies in, the cap array does not match.
  - `lvs.py` drops layout MiM instances whose two plates are on one net, and reports how many.
  - A cap shorted by mistake still fails, because its schematic twin is missing.
- **Black boxes.** netgen accepts an empty subckt on one side as a black box and says "Circuits match uniquely".
  - The classifier flags any own cell that netgen compared only by pins (a "Subcircuit pins" section with no "Subcircuit summary"). Kit primitives `sky130_fd_pr__*` are placeholders by design and are not flagged.
- **netgen paths.** netgen is run with absolute paths; relative paths broke when it was run from the output folder.
- **KLayout.** The deck reports 0 without `-rd feol=1 -rd beol=1`. The flow always passes both.

- **MC bench memory.** `benches/cap_array_mc.sp.j2` keeps every AC plot. With the extracted RC netlist (about 13 k elements), each ngspice process reached **7.4 GB** after a few hundred AC points and was killed (exit -9); I stopped my run.
  - `benches/signoff_cap_mc.sp.j2` is the same bench with `save i(vb) i(va)` and `destroy all` after each code. Memory then stays flat: 0.13 to 0.18 GB RSS per process, measured on the 5-bit array. The whole 4-bit flow with 40 runs took 85 s.
  - The cap-array owner may want the same two lines in their bench.

## Not done / open

- Compaction to save area:
  - The gate (42 x 21 um) could shrink if MP and the small devices shared wells and rings.
  - The 4-bit array is 186 x 119 um, set by the row of four gates below a 126 um wide array. The brief's CAB is 200 x 200 um in total, so the CAB floorplan will need the gates beside the array, or a smaller gate.
- No cell-level density or fill checks. The brief asks for those on the finished tile only.
- `signoff.mk` is not included in the Makefile yet. The lead adds `include signoff.mk`.

## Op-amp (issue 14, op-amp bullet)

`make signoff CELL=opamp` (`python3 -m ibtessa.signoff.flow opamp [--short]`) runs generate, Magic `drc(full)`, KLayout `sky130A_mr.drc` (FEOL + BEOL), netgen LVS against the xschem netlist, Magic C and flat RC extraction, and then the op-amp's own benches (`ibtessa/cells/opamp/benches.py` through `ibtessa/cells/opamp/postlayout.py`) on both the schematic netlist and the extracted RC netlist.
The benches run at tt/27, ss/125 and ff/-40. `--short` runs them at tt only.
`tests/test_opamp_layout.py` (8 tests) is the short form: DRC, LVS, the loop-gain bench on the extracted netlist at tt, and the planted fault. It took 91 s on 2 cores (`taskset -c 0,1`) with the machine shared.

**Layout** (`ibtessa/cells/opamp/layout.py`, image `reports/img/opamp_layout.png` from `python3 -m ibtessa.cells.opamp.layout --png`).
It is generated from `devices.DEVICES`:
- Every fet is a set of Magic gencell units (guard ring off) that keep the device's own W per finger and L. netgen adds the fingers in parallel.
- Devices are grouped by their nets, not by their names.
- Differential partners are found by mirroring the nets (inp/inn, o1n/o1p, outp/outn, zp/zn, ta/tb).
- A resize in `devices.py` gives a new layout. The test builds one with M1/M2 at W = 24 um.

Rows, from bottom to top (units left to right, D = tied dummy):

| row | content |
|---|---|
| 0 | bias mirror: D MTA MT MT MTB D (L = 2) |
| 1 | D MT MB0/2 D, then the CMFB pairs **M9 M11 M18 M10 M12** (interdigitated, diode in the middle), then D MB0/2 MT D |
| 2 | D M7 M8 D MS1 D, then a p-tap guard ring around **D M1 M2 M2 M1 D** (ABBA, centroid offset 0), then D MS2 D M7 M8 D |
| 3 | one n-well: D M5 M5 M5, then the loads **M3c M4d M3c M4d M3c** and pfet mirror M16 M15 M17, then **M4c M3d M4c M3d M4c**, then M6 M6 M6 D |
| top | RZ1, CC1 (cap_mim_m3_1 19 x 19), then CC2 (the mirror image of CC1), then RZ2. The top plates take the outp/outn trunks; the bottom plates go to the resistors. |

- **Symmetry.** Every matched group is a mirror image about the cell axis. The input pair is common-centroid.
- **Dummies.** Each group has end dummies (one-finger copies, tied to the ring). LVS drops the 20 tied dummies by the stated rule in `lvs.py`.
- **Guard rings.** Each row sits in its own guard ring: a p-tap ring on vss, or an n-tap ring on vdd inside the n-well.
  - Each ring has an m1 rail on three sides. Sources on the body net land on the rail, so there is no body track.
  - Each ring is tied to the vss or vdd trunk at both ends.
- **Routing.** Each row has met3 tracks below (sources) and above (drains, gates).
  - Nets shared between rows get met4 trunks on mirror positions.
  - A differential net and its mirror are never adjacent tracks.
- **Pins.** Every port of the subckt is a met4 pin at the bottom edge.
- **Bounding box: 56.9 x 66.5 um** (3784 um2), against the aim of about 60 x 60. The two 0.73 pF MiMs and their resistors take 20.6 um of the height, and the L = 2 bias devices set the row width.

| check | result |
|---|---|
| Magic drc(full) | 0 |
| KLayout sky130A_mr FEOL+BEOL | 0 |
| LVS (netgen) | CLEAN: match uniquely, no property errors, pins vdd vss inp inn vcm ibn outp outn; 20 tied dummies dropped |
| PEX RC (flat, extresist) | 9256 R, 3128 C, 120 devices |
| flow wall time | 420 s (4 cores, shared machine) |

**Post-layout figures** (2 pF per output, 1.8 V, 5.8 uA into ibn; CMRR is the worst of 10 MC seeds from 4242). The limits come from `spec/cab.toml`.
These are the rev 4 op-amp (Cc 19 x 19 um, Rz L 14.5 um, 5.8 uA into ibn); rev 5 (Cc 13 x 19, Rz L 22, MB0 halved
with 2.9 uA into ibn, reports/opamp.md) was not re-signed-off here; the CI's post-layout loop-gain test at tt runs on it.

| figure | tt 27 C sch / post | ss 125 C sch / post | ff -40 C sch / post | limit |
|---|---|---|---|---|
| DC gain (dB) | 56.15 / 56.14 | 55.63 / 55.65 | 55.90 / 55.86 | >= 50 |
| PM by loop-gain probe (deg) | 75.25 / 68.68 | 72.61 / 66.89 | 76.92 / 69.27 | >= 60 |
| loop fu (MHz) | 28.65 / 26.12 | 21.83 / 19.75 | 36.36 / 33.49 | - |
| CMRR (dB) | 70.55 / 71.33 | 69.25 / 69.71 | 70.56 / 71.42 | >= 60 |
| CMFB PM (deg) | 97.63 / 94.23 | 97.09 / 93.90 | 98.28 / 94.61 | >= 60 |
| output CM - vcm (mV) | 23.40 / 23.36 | 20.86 / 26.24 | 24.96 / 19.37 | -50..50 |
| supply current (uA) | 67.99 / 68.04 | 70.11 / 69.54 | 65.77 / 66.66 | - |

All rows pass after extraction. The layout costs **6.6 to 7.7 deg of phase margin**.
I located the loss at tt with the loop-gain bench on variants of the netlist:

| netlist | PM at tt (deg) |
|---|---|
| devices only (LVS netlist) | 74.7 |
| hierarchical C extraction | 71.5 |
| flat RC extraction | 68.7 |
| flat RC, parasitic C on o1n/o1p removed | 75.2 |
| flat RC, parasitic C on outp/outn removed | 68.7 |

So the loss is the wiring capacitance of the first-stage outputs: 59 fF on o1n, of which 32 fF is to the substrate and 11 fF to vdd.
Two layout iterations brought it down from 69 fF, which raised the PM from 66.2 to 68.7 deg:
- the start-up sinks MS1/MS2 moved next to the input pair;
- M5 and M6 were placed one per side instead of interdigitated;
- o1n and o1p are no longer neighbouring tracks.

Whoever trims the second stage for the integrator's excess phase should budget about 7 deg for the layout.

The MiM fringe adds 32.7 fF from outp to zp beyond the model. The bottom plate is on zp (the schematic's c1), with 43 fF to the substrate.
Removing the zp parasitics lowers the PM (67.4 deg at tt), so they do no harm here.

**CMFB bench on an extracted netlist.** `benches.cmprobe_netlist` now also cuts an extracted netlist.
- Every nfet finger with its drain or source on outp/outn and its gate on vcmfb gets its gate moved to vcmfbx. Magic writes either terminal first: the first version missed 3 of the 12 fingers and reported a CMFB PM of 124 deg.
- The R/C of the vcmfb wiring stay on the vcmfb side.

**Planted fault** (`faults.opamp_open_device`): the m2 risers from the drain of CMFB sense device M9 to its cx track are deleted in a copy.
- LVS: NETLIST_MISMATCH (nets 19 vs 18).
- Extracted and run through the loop-gain bench at tt: output CM 1.667 V (+767 mV), and the loop gain never crosses 0 dB. The opamp_vocm and opamp_pm rows fail.
