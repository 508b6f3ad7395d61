# Physical sign-off of the leaf cells (issue 6)

The flow is generate, then DRC (Magic and KLayout), then LVS (Magic extraction and netgen), then PEX (Magic C and flat RC), then post-layout re-measurement.
It is built on two leaf cells: `transmission_gate` (and, since issue 14, its sized variants `transmission_gate_n<Wn>p<Wp>`: the CAB routing switch n28p60 and the capacitor arrays' binary-weighted bit switches) and the MiM `cap_array` in its 3-, 4- and 5-bit variants.
Every number below was measured on this machine (16 Dec 2026) with Magic 8.3.629, netgen 1.5.321, KLayout 0.30 (deck `sky130A_mr.drc`) and ngspice 45.

## Commands

```
make signoff CELL=transmission_gate      # signoff.mk; the lead adds `include signoff.mk` to the Makefile
make signoff CELL=transmission_gate_n28p60   # the CAB routing switch: Ron post-layout at 1.62 and 1.8 V
make signoff CELL=cap_array              # also cap_array_3b, cap_array_5b; `make signoff-all` runs them all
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
| transconductor (issue 14) | 68.2 x 126.8 | 0 | 0 | CLEAN (91 devices, 41 nets, 13 pins; 22 tied dummies dropped) | 35071 R, 18818 C, 249 devices |
| transmission_gate_n28p60 (routing switch, issue 14) | 31.7 x 16.9 | 0 | 0 | CLEAN (8 devices, pins a b en vdd vss) | 2126 R, 1193 C, 23 devices |
| cap_array_3b (issue 14: over its switches, no dummies) | 35.7 x 57.6 (was 139.1 x 87.6) | 0 | 0 | CLEAN (no dummies) | 4466 R, 2363 C, 46 devices |
| cap_array (4 b) | **53.4 x 71.8** (was 186.1 x 118.7) | 0 | 0 | CLEAN (no dummies) | 7184 R, 3934 C, 84 devices |
| cap_array_5b | 129.2 x 57.6 (was 233.1 x 121.2) | 0 | 0 | CLEAN (no dummies) | 11574 R, 6600 C, 154 devices |

Flow run times: transmission_gate 104 s, including 14 ngspice runs.
Issue 14, on one core (`taskset -c 4`), with the phase-lead rows and `--mc 40`:
transmission_gate_n28p60 463 s (28 ngspice runs), cap_array_3b 99 s, cap_array 245 s,
cap_array_5b 636 s (the 40-run MC on the 11.6 k-element RC netlist is most of it).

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
| cap_array_3b | 310.0 / 360.8 | 2170.0 / 2274.2 | 0.034 | 0.034 |
| cap_array | 310.0 / 390.6 | 4650.1 / 4874.8 | 0.056 | 0.088 |
| cap_array_5b | 310.0 / 454.5 | 9610.2 / 10067.7 | 0.038 | 0.048 |

(Issue 14 layouts; before them, with the switches in a row beside a dummy-ringed array:
0.045 / 0.078 / 0.113 LSB DNL.)

These are the deterministic (layout-only) errors.

**Post-layout Monte Carlo DNL.** Command: `python3 -m ibtessa.signoff.flow <cell> --mc 40`.
- Conditions: tt_mm, 27 C, 1.8 V, 40 runs, seed 1000 (the same seeds as `cells/cap_array.run_mc`).
- Bench: `benches/signoff_cap_mc.sp.j2`.
- Limit: DNL < 0.25 LSB (the brief's figure is 0.25 LSB).

| cell | max abs DNL, schematic | max abs DNL, extracted RC | max abs INL, extracted RC | verdict |
|---|---|---|---|---|
| cap_array_3b | 0.0024 | 0.0347 | 0.0350 | PASS |
| cap_array (4 b) | 0.0046 | 0.0579 | 0.0895 | PASS |
| cap_array_5b | 0.0050 | 0.0384 | 0.0509 | PASS |

(Issue 14 layouts with binary-weighted switches; the first layouts measured 0.0468 / 0.0797 /
0.1167 LSB extracted. The schematic column changed with the switches: 0.0035 / 0.0036 / 0.0053 before.)

The extracted DNL is dominated by the systematic layout part, not by MiM mismatch.

Issue 14 layout (4 b, 5 rows x 3 columns, tt 27 C): C(code 0) 61.2 fF; per-unit step 329.4, 331.0,
323.0, 323.3 fF for bits 0..3 (schematic 310). With binary-weighted switches the off coupling x_n-b
of each switch scales with its bit, so it acts mostly as a gain error; the remaining spread (2.5 %)
is wiring: bits 0 and 1 (one and two units) carry ~6-8 fF per unit more than bits 2 and 3. Other
arrangements of the pair (bit 1 at the corners, rows 1/3, lanes swapped) measured 0.052-0.059 LSB
nominal DNL, the same; the first compact arrangement (4 x 4, 66.5 x 57.6 um) measured 0.029 LSB over
40 MC runs. The bit switches' zero, post-layout, 4 b: phase lead at 5 MHz 0.48 deg (tt 27 C 1.8 V),
0.78 (ss -40 C 1.8 V), 1.06 (tt 27 C 1.62 V), 6.42 deg (ss -40 C 1.62 V; code 1 5.68), within 1 deg
for every code (reports/cap_array.md).

First layout (before issue 14): per-unit step of the 4-bit array after extraction 316.7, 321.2, 324.1 and 324.1 fF for bits 0..3 (schematic 310).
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
| MiM unit nearest the centre moved up until the capm-capm gap is 0.5 um (< 0.84), cap_array_3b (issue 14 layout) | 4 errors (27 tiles in 5 rules), incl. 1 x capm.2a "MiM cap spacing < 0.84um" (also capm.11, met3.2, met3.3d, met4.2) | 4: capm.2a 1, capm.2b 1, m3.3cd 1, m4.2 1 | - |
| same on cap_array (4 b, 5 x 3 units) | 4 errors (27 tiles), incl. capm.2a | 4: capm.2a 1, capm.2b 1, m3.3cd 1, m4.2 1 | - |
| transmission gate with MN regenerated at w = 4 um per finger (W 28 instead of 35) | - | - | **PROPERTY_ERROR**: `w 28.0` vs `W 35.0`. netgen's last line still says "Circuits match uniquely". |
| m2 riser bringing en_b to MP's gate deleted | - | - | **NETLIST_MISMATCH** (1 bad net, nets 9 vs 8) |
| `en` pin text deleted | - | - | **PIN_MISMATCH** ("Top level cell failed pin matching") |
| bit-switch body (transmission_gate_n*) emptied in the extracted cap_array_3b netlist | - | - | **BLACKBOX**: netgen alone says "Circuits match uniquely" |
| bit-0 switch cell (transmission_gate_n4p12) emptied in a cap_array_3b GDS copy | - | - | NETLIST_MISMATCH |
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

**cap_array / _3b / _5b** implements `xschem/cap_array*.sch` (issue 14 layout; the first one had a
ring of dummy units and a row of full-size gates beside the array).
- Units: cap_mim_m3_1, 12.3 x 12.3 um (capm), 14.16 x 12.7 um with the bottom-plate strip.
  - Top plate = c0 = a. netgen does not permute MiM terminals, so the orientation matters.
  - Bottom plate = x_n.
- Columns in mirrored pairs (both bottom-plate strips of a pair face one m3 lane gap) or single
  columns with their lanes on the right; m3 plates 1.2 um apart between groups and rows (1.6 um
  where an m4 `a` line runs).
- 3 b: one pair of 4 rows, `2 1 0 2 / 2 - 1 2` (point-symmetric: bits 2 and 1 centred on the
  pair); 4 b: 5 rows x 3 columns, a pair `3 3 1 3 3 / 3 3 1 3 3` and a single column
  `2 2 0 2 2` (15 units, no empty cell); 5 b: 4 rows, pairs of bit 4, bit 4, bit 3 and the 3-bit
  pair. No dummy units.
- One binary-weighted bit switch per bit (transmission_gate_n4p12 x 2^k), UNDER the MiM, in three
  switch rows (3 and 5 b) or four (4 b, one gate each); the gates use metal 1/2 only; lanes drop by
  via2 in the lane gaps (never under capm) onto an m2 bar along the gate's outermost a track.
- Image: `reports/img/cap_array_layout.png`; details in reports/cap_array.md and the module docstring.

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

- Compaction to save area (issue 14, done): the 4-bit array is 53.4 x 71.8 um over its own
  switches (was 186 x 119 um), inside the issue's target of about 60 x 80 um; the CAB routing switch
  n28p60 is 31.7 x 16.9 um (the full-size gate 42 x 21 um stays for the switch matrix).
- `reports/spec_results.json` and the README status regenerated from one short-form run of every
  block (`python3 -m ibtessa spec --short --json ...`, 18 min 24 s on one core: 109 passed,
  27 unmet (listed), 0 failed): the switch_ron row now also measures the routing switch (short
  grid worst 0.5165 kOhm, ff/-40/1.62 V); with the binary-weighted bit switches the integrator's
  fu_max at C = min went 13.32 -> 13.65 MHz (tt) and its excess phase at the 5 MHz end
  42.7 -> 42.5 deg (still unmet, spec/unmet.toml).

## Issue 14 tests and run times (one core, `taskset -c 4`)

| command | result | time |
|---|---|---|
| `pytest -q tests/test_signoff.py tests/test_switch.py tests/test_cap_array.py tests/test_structure.py tests/test_cap_array_layout.py` | 54 passed | 4 min 27 s (at the last commit; 5 min 10 s earlier) |
| `pytest -q tests/test_cab.py tests/test_compile.py tests/test_views_unchanged.py tests/test_decks.py` | 55 passed | 4 min 0 s |
| `pytest -q tests/test_config_benches.py` (integrator, low-pass, PI, band-pass at tt through the transistor-level scan chain, with the routing switch in the CAB) | 4 passed | 20 min 54 s |
| `make signoff CELL=transmission_gate_n28p60` | PASS | 463 s |
| `python3 -m ibtessa.signoff.flow cap_array --mc 40` (3b / 4b / 5b) | PASS | 99 / 160 / 636 s |

`tests/test_cap_array_layout.py` (10 tests) holds the size bounds as real bounds on the GDS
(3 b <= 36 x 58, 4 b <= 54 x 72.5, 5 b <= 130 x 58 um), the switches under the MiM (no metal 3 in
them, the cell at most 5.5 um wider and 2.5 um taller than the MiM), the pins on the edge, DRC and
LVS of the 4-bit array and of the routing switch, and the binary weighting of the bit switches.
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

## The CAB top (issue 14: the CAB laid out whole)

Command: `make signoff CELL=cab_m3_c4` (generate, Magic DRC on the flattened cell, KLayout DRC,
LVS against the compiled CAB subcircuit, the transconductor's quad check, bounding box, Magic C
extraction, the CAB's benches on schematic and extracted netlists at tt/27, ss/125, ff/-40).
Tests: `tests/test_cab_layout.py` (DRC both decks, LVS with pins, planted short and open in the
CAB's channel, post-layout short form at tt/27).

How it is built (`ibtessa/compose.py`, `ibtessa/cells/cab/layout.py`): the compiler's CAB netlist
(`cab.spice.j2`, written by `ibtessa.compiler.views.spice`) is read with `klayout.db.Netlist`;
each subcircuit instance becomes an instance of its block's signed-off layout, and the CAB's own
ten routing-logic devices become one generated cell. Connectivity comes from the netlist only,
so LVS matches by construction. Floorplan: row A (the three transconductors, turned so that
their pins face the channel), one routing channel (met3 tracks, constrained left-edge
assignment; met4 columns from every pin, via stacks onto met1/2/3 pin tracks, met3 stubs from
pins on a leaf's side, met5 for a pin on a leaf's far edge), row B (op-amp, capacitor arrays,
logic); the 18 routing switches in stacks of three dealt to the narrower row. Every CAB pin is a
met3 track end on its left edge, where the array reaches it.

Measured (16 Dec 2026):

| item | first CAB (old leaves) | CAB with the compact leaves |
|---|---|---|
| size | 2469.6 x 402.5 um | **338.5 x 248.8 um** with rev 5 (338.5 x 240.3 with rev 4; brief: at most 200 x 200 um; listed) |
| leaves | transconductor 818.5 x 257.6, arrays 186.1 x 118.7, gates 42.0 x 21.0 | transconductor 68.2 x 126.8, arrays 53.4 x 71.8, routing switch 31.7 x 16.9 |
| DRC | Magic 0 (flattened), KLayout 0 | Magic 0 (flattened), KLayout 0 |
| LVS | CLEAN (57 tied dummies dropped) | CLEAN (42 tied dummies dropped) |
| PEX C | 3418 C, 420 devices/instances | 3776 C, 433 devices/instances |
| flow, no simulation / with the short-grid post-layout benches | 98 s / - | - / 196 s on 2 cores |

The planted faults in the CAB (an m3 bridge between two channel tracks; a 1 um cut in the `xp`
track) both give NETLIST_MISMATCH.

Magic's hierarchical drc(full) reports "Can't overlap those layers" along the implant bands of
the old transconductor's quad guard rings whenever it is a subcell (also inside a bare wrapper
cell), not when it is the top cell and not on the same shapes flattened; KLayout's flat deck
reports nothing there. The CAB is therefore checked flattened in Magic (every rule of drc(full)
on the geometry that is made).

Post-layout (C extraction), schematic / extracted, the compact CAB with transconductor and
op-amp rev 5 (338.5 x 248.8 um; 3777 C, 482 devices/instances; 162 s on 3 cores):

| quantity | tt 27 C | ss 125 C | ff -40 C | limit (brief) |
|---|---|---|---|---|
| fu, KM 1, min trim, C max (MHz) | 0.142 / 0.136 | 0.126 / 0.120 | 0.162 / 0.154 | <= 0.2 (0.2 to 5 MHz) |
| fu, top KM, max trim, C min (MHz) | 40.10 / 16.07 | 35.72 / 14.73 | 43.79 / 17.15 | >= 5 (0.2 to 5 MHz) |
| fu at C code 10 (MHz) | 5.14 / 4.45 | 4.56 / 3.98 | 5.81 / 4.97 | |
| excess phase there (deg) | 7.7 / 30.5 | 6.8 / 28.8 | 9.7 / 33.5 | +-10 (issue 13; post-layout in the unmet list) |
| CAB current, worst configuration (uA) | 298.5 / 298.5 | 357.7 / 358.5 | 259.8 / 259.2 | <= 300 (300 uA) |

The same CAB with rev 4 (338.5 x 240.3 um): fu_max 13.19 / 9.58, 12.41 / 8.97, 13.91 / 10.17 MHz;
excess phase at code 10 43.0 / 50.9, 41.6 / 48.9, 44.5 / 53.4 deg; current 316.5 / 316.5,
390.3 / 385.6, 265.6 / 270.3 uA. Rev 5 moves the transconductor's mirror pole out (schematic
excess phase within 10 deg), but the CAB's wiring adds 21-24 deg after extraction: the next
layout work is the capacitance of the virtual ground and of the transconductors' output nodes.

With the first (2.5 mm wide) CAB the extracted fu_max was 4.24 / 3.96 / 4.46 MHz and the excess
phase 85.0 / 84.1 / 82.7 deg: the channel wires of the virtual ground and the outputs were the
load. The compact CAB keeps the integrator range after extraction; the excess phase (a circuit
matter: op-amp bandwidth and the 1:4 output mirrors) and the current stay in the unmet list.

## Transconductor (issue 14, first bullet)

`make signoff CELL=transconductor` (`python3 -m ibtessa.signoff.flow transconductor`) runs generate, Magic `drc(full)`, KLayout `sky130A_mr.drc` (FEOL + BEOL), netgen LVS against the xschem netlist, the quad check (`ibtessa/signoff/quad_check.py`) and Magic C and flat RC extraction.
The layout is `ibtessa/cells/transconductor/layout.py`, generated from `devices.devices(bits)`; the image is `reports/img/transconductor_layout.png` (`python3 -m ibtessa.cells.transconductor.layout --png`).

**Size.** Before: **818.5 x 257.6 um = 210,850 um2** (rev-4 device list, one ringed gencell per device, the 60-finger tail as one row, the other rows wrapped to it, met4 trunk column on the right).
After: **68.2 x 126.8 um = 8,647 um2** (aspect 1 : 1.9, pins at the bottom edge), 24 times smaller.
The aim was about 8,000 um2; this is 8 % above it (see "Open" below).
`tests/test_transconductor_layout.py::test_bounding_box_within_area` holds it at 8,650 um2 and 190 um a side.

| check (16 Dec 2026, `taskset -c 2,3`) | result |
|---|---|
| Magic drc(full) | 0 |
| KLayout sky130A_mr FEOL+BEOL | 0 |
| LVS (netgen) | CLEAN: circuits match uniquely, no property errors, pin lists equivalent (vdd vss inp inn outp outn vctrl ibn vcm en b0 b1 b2); 91 devices / 41 nets on both sides; 22 tied dummies dropped (20 fets, 2 resistors) |
| quad check | PASS: A/B centroid offset 0.000 um, p-tap ring on vss, n-tap ring on vdd, unshielded gate wiring 0 um2, 8 vss side tracks |
| PEX RC (flat, extresist) | 35071 R, 18818 C, 249 devices |
| `make signoff CELL=transconductor` | PASS in 28 s (2 cores; device cells cached) |
| `pytest -q tests/test_transconductor_layout.py tests/test_structure.py tests/test_signoff.py` | 45 passed in 103.4 s (2 cores); the layout file alone: 14 passed in 51-67 s; `tests/test_bias_layout.py` (whose layout imports the moved row helpers) 11 passed in 65 s |

**Folding and LVS by construction.** Every device is a Magic gencell with the guard ring off, drawn as units that keep the device's own finger width and length (MTAIL 10/4 um: 12 units of 5 fingers in four rows; MO*: units of 4 fingers of 1/2 um; a device with m > 1 gives m such sets).
Magic extracts one device per finger.
The kit's netgen setup (`sky130A_setup.tcl`) declares, for `sky130_fd_pr__nfet_01v8`/`pfet_01v8` on both sides, `parallel enable`, `parallel {l critical}`, `parallel {w add}`, tolerance 1 % on w and l, and deletes `nf mult as ad ps pd ...`.
So parallel fingers of equal L merge into one device whose w is the sum, on the layout side (115 -> 40 pfets, 108 -> 49 nfets; "Merged 134 parallel devices") as on the schematic side (48 -> 40, 57 -> 49), and the totals are compared: W = wf x nf x m of the device list.
**`devices.py` is unchanged** and no netlist was edited.
The offset resistors merge in series the same way (4 -> 2 on each side: each side's two halves, l added).

**Floor** (bottom to top; every row in its own tap ring, stacked rows of one well share a ring side):

| row | content | ring (um) |
|---|---|---|
| 0 | switch nfets and enables bit by bit, around the offset-resistor stack (rotated res_high_po: DUM 1D 2D 2U 1U DUM, side 2 the mirror image of side 1) | 60.4 x 13.0 |
| 1 | nmisc: FA SA CT CP CR MB MNP ST STA STB, pairs mirror-symmetric | 60.4 x 9.0 |
| 2 | output NMOS mirror array with MS1/MS2 and NSR, rotated, interdigitated, binary units spread | 60.4 x 10.1 |
| 3 | switch pfets and enables around MPB (rotated) | 66.8 x 10.3 |
| 4 | PM1, PM2 (rotated) | 66.8 x 3.3 |
| 5 | PT1 PT, the output PMOS load array (interdigitated), PC PT2 | 66.8 x 9.2 |
| 6-9 | MTAIL, 3 units of 5 fingers per row | 66.8 x 11.2 each |
| 10 | PSR (rotated: its two 60 um fingers horizontal) | 66.8 x 9.6 |
| 11 | the quad ABBA M1 M4 M3 M2 with end dummies, in its vx n-well and n-tap ring, inside a p+ tap ring (vss), inside an n-well ring with an n+ tap (vdd; its bottom side is the top side of PSR's ring), under a grounded met4 shield; its gate tracks inside the vx ring | 48.4 x 5.3 |

- **Matching.** Matched groups (quad, mirror array, load array) and the nmisc/trim pairs are interdigitated or mirror-symmetric about the cell axis, with a one-finger dummy at each end; differential nets (inp/inn, outp/outn, s1/s2, gb1/gb2, d1/d2, m1/m2, c1/c2) get their met4 trunks on mirror positions.
- **No end dummies on the tail rows** (a deliberate trade): MTAIL is one device with no partner in its rows, so they are not matched rows; their 8 edge fingers of 60 see a different neighbourhood, which shifts the tail current systematically by a fraction of a percent (trimmed by vctrl). With dummies the tail takes five rows of 3 x 4 fingers and the cell about 9,050 um2 (measured 65.3 x 140.6 um = 9,186 um2 a few steps earlier; `NO_DUMMY` in the layout module). The rotated wide pfets (one device each) have no end dummies either; the switch and enable rows keep theirs.
- **Rotated devices.** Fingers wider than 10 um (PSR 60, PM 19.5, MPB 15) and the 1 um fingers of the mirror array are drawn rotated by 90 deg, so that no row is taller than the 10 um tail fingers.
- **Routing.** The met3 tracks run inside each ring over the devices (source tracks low, drain and gate tracks above; a net with a source and a drain contact in the row gets one low track), packed by left-edge; the short-gate switches are raised between the two so that their gate straps only go up. The quad's gate tracks run inside its vx ring, each between two vss tracks, under the shield (s1 and s2 share one track, their spans being apart). Supply trunks sit over the side rails of the widest rings (outside the shield); every ring ties to them at its bottom corners.
- **Other lists.** The generator follows the list it gets: a resized rev-4 list (tail 480/4 in 48 fingers, PSR in 4 fingers, loads W 6) and the 2-bit variant sign off with DRC 0/0, LVS CLEAN against the netlist rendered from the same list and the quad check passing (`test_other_device_lists_sign_off`); the 4-bit variant measured 70.9 x 143.0 um, DRC 0/0, LVS CLEAN (groups too wide to share a floor row get a row each).
- **Post-layout Gm (one check, by hand, not in the flow).** The transconductor's own DC bench (`benches.gm_job`, tt/27 C, 1.8 V, ibn from the constant-gm bias, outputs held at 0.9 V, Vid -0.3..0.3 V) on the schematic netlist with junction geometry and on the flat RC extraction of this layout: vctrl 0.9 V, KM 1: Gm 7.207 -> 7.175 uA/V (-0.44 %); KM 8: 57.66 -> 57.38 uA/V (-0.48 %); large-signal deviation over +-0.3 V 0.334 -> 0.37 %. Each sweep of the RC netlist takes about 6 min on one core; the bench's Iss probe (MTAIL by instance name) does not exist in the extracted netlist, so Gm was read from the sweep files.
- **Faults.** A 1 um gap in the p-tap ring or in the n-well ring fails the quad check ("not closed"); M1 moved by 0.1 um fails it ("not common-centroid"); offset resistors drawn 20 um long fail LVS with a property error.

**Open.**
- The area is 8,647 um2 against the aim of about 8,000. What sets it: the tail rows take 46.7 of the 126.8 um of height (2,577 um2 of tail diffusion alone), the quad block with its three rings 11.0 um, and the switch row around the resistor stack is as tall as its packed tracks (13.0 um for 1 um devices; 14 tracks where nine or ten nets overlap); the PM1/PM2 row (3.3 um) exists because no other p row has 42 um free.
  The next step would be one shared track channel for the n and p switches of each bit (they share b, b_b, gn1, gn2, gp).
- `reports/cab_floorplan.md` still budgets 7,426 um2 per transconductor (device list x 4); the measured cell is 8,647 um2.
- `make signoff` does not re-run the transconductor's benches on the extracted netlist (the one Gm check above was by hand); with the RC netlist a single DC sweep takes about 6 min, so the full post-layout table (every KM code, both trim ends, three corners, THD) would take hours on 2 cores.

## Scan chain (issue 15 groundwork)

Command: `make signoff CELL=scan_chain_<N>`. It runs generate, Magic drc(full), KLayout
`sky130A_mr.drc` FEOL + BEOL, LVS against the chain as `compile` writes it, and the size check.
For N <= 32 it then runs the shift bench on Magic's C extraction at tt/27/1.8, ff/-40/1.8 and
ss/125/1.62 (`--short`: tt only, `--no-sim`: none).
Tests: `tests/test_scan_chain_layout.py`, 17 tests, 73 to 91 s on 2 cores (`taskset -c 0,1`). They
cover N = 8, 25 and 100: DRC in both decks, LVS at transistor level, the planted open, size,
pins on the top edge, rows and taps. They also run the post-layout shift of N = 8 at tt.

**How it is built** (`ibtessa/cells/scan_chain/layout.py`, klayout.db only):
- The kit's `sky130_fd_sc_hd__dfxtp_1`, `__buf_2` and `__tapvpwrvgnd_1` are copied at build
  time from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds` into the
  generated GDS (build/layout/). Nothing of the kit is in the repository.
- R rows of 2.72 um on the 0.46 um site grid. Odd rows are turned by 180 deg, so rails are
  shared (even boundaries vss, odd boundaries vdd) and the chain runs as a serpentine. The last
  flop of a row sits under the first flop of the next row.
- A row holds C flop positions (7.36 um each, C even). A tap sits at both ends and after every
  two positions, so no diffusion is more than about 7.4 um from a tap (the kit's rule is 15 um).
  The row's widths form a palindrome, so turned rows put their cells on the same x positions.
  `buf_2` takes the position after the last flop. No fill or decap cells: both decks are clean
  without them.
- R is about square by default (2 rows for N = 8, 3 for 25, 6 for 100, 9 for 200). It is at
  most 9 (the met4 stub slots in one position), and `build(n, rows=R)` chooses another.
- Wiring is one mcon + via1 stack per cell pin (li1), with met1 pads clear of the flop's
  internal met1 straps. q_i -> D of the next flop in the row uses met2. clk runs on met2 down
  to one met3 track per row, and the tracks join on a met4 trunk at the left end. Each q_i goes
  up (via2, a met3 jog, via3) to a met4 stub in its column's slot r (r = row), straight to the
  top edge. The first flop of a row takes D from the previous bit's stub with a met3 jog and
  via3 (flop 0 takes it from the din stub). The vdd/vss met4 trunks at the left end have a
  via stack on every rail.
- **klayout.db rather than OpenROAD.** The chain is a fixed, regular structure. Its placement
  is arithmetic and its wiring is the same in every position, so a plain generator gives a
  deterministic GDS, pins where a parent needs them, and LVS that matches by construction.
  It needs no flow setup and takes under 0.1 s. OpenROAD would bring its own power grid and
  pin placer, and its `make lvs` fails as installed.

**Pins, for the parent (array) cell.** Every pin is a met4 stub ending at the TOP edge of the
cell (y = bbox top), with a 0.6 um pin shape and text on 71/16 at its end.
- q0..q<N-1>, din, dout: 0.30 um wide. In each 7.36 um position the stubs sit at
  x = position + 0.40 + r * 0.70 um, where r is the row of the flop. din uses slot R of the
  first position. dout uses slot R-1 of the buffer's position.
- clk: 0.30 um, at x = -1.0 um. vdd at x = -2.2 um and vss at x = -3.4 um, both 0.80 um wide.
- The exact x of every pin is in `build/layout/scan_chain_<N>.json` (`pins`). Nothing else of
  the cell reaches the top edge (a test checks this). met4 carries only the stubs and trunks,
  so a parent's met4 column (0.3 um wide, at least 0.3 um apart) lands on each stub from above
  without meeting other metal.

**LVS: transistor level.** Magic extracts the kit cells from their GDS geometry, not from an
abstract. Each flop comes out as a `sky130_fd_sc_hd__dfxtp_1` subckt with 24 transistors
(8 nfet_01v8, 4 special_nfet_01v8, 12 pfet_01v8_hvt), and the buffer as `__buf_2`. Port names
come from the cells' li1/met1 label texts (67/5, 68/5) and well labels (VPB 64/5, VNB 64/59).
The tap cell has no devices; netgen's kit setup ignores it. The schematic side
(`lvs_schematic(n)`, build/signoff/scan_chain_<N>/scan_chain_<N>_lvs_sch.spice) puts the kit's
own `.subckt`s of the two cells, read from
`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice` at build time, before
the compiled `scan_chain_<N>.spice`. netgen therefore compares each standard cell transistor by
transistor, including w and l, and then the chain's connectivity. We chose this over comparing
named black boxes because it also checks the kit geometry that was read, and the well ties: VPB
and VNB reach vdd/vss only through the tap cells, so a missing tap would fail LVS.

**Results** (16 Dec 2026; Magic 8.3.629, netgen 1.5.321, KLayout 0.30.8; 2 cores):

| N | rows x positions | size (um) | area (um2) | Magic drc(full) | KLayout FEOL+BEOL | LVS | `make signoff`, `--no-sim` / full |
|---|---|---|---|---|---|---|---|
| 8 | 2 x 6 | 50.19 x 6.69 | 336 | 0 (1.0 s) | 0 (3.2 s) | CLEAN (0.9 s) | 5.9 s / 99 s |
| 25 | 3 x 10 | 80.55 x 9.41 | 758 | 0 (1.2 s) | 0 (3.3 s) | CLEAN (2.0 s) | 7.9 s / 798 s |
| 100 | 6 x 18 | 141.27 x 17.57 | 2482 | 0 (3.1 s) | 0 (4.0 s) | CLEAN (8.8 s) | 17.3 s / 17.1 s (no shift run) |
| 200 | 9 x 24 | 186.81 x 25.73 | 4807 | 0 (6.5 s) | 0 (4.0 s) | CLEAN (21.9 s) | - |

Generation takes under 0.1 s. The size includes the 4 um trunk strip on the left and the 1 um
stub run-out above the last row. At N = 100 the cell uses 24.8 um2 per flop, against
20.0 um2 for the flop alone.

Sweep (not in CI, build/sweep.py): every N from 8 to 200 at the default rows gave DRC 0/0 in
both decks. LVS was CLEAN for N = 8..16, 25, 31, 50, 63, 64, 99, 100, 127, 128, 150, 199 and 200,
and for N = 50 at rows 1..9 and N = 9 at rows 1, 3, 4, 5.

**Planted fault** (`faults.scan_open_q(gds, 3)`): a 0.3 um cut in the met2 wire from q3 to D of
flop 4 in a copy gives LVS NETLIST_MISMATCH.

**Clock.** From Magic's C extraction, the clk wiring in the top cell is 30.6 fF at N = 25 and
120.0 fF at N = 100 (about 1.2 fF per flop). Each flop's CLK pin adds its gate load on top of
that, so the parent's clock driver sees about 3 fF per flop. The clock runs in one direction
per row, not against the data, but the skew cannot matter. At N = 200 the longest path is a
187 um met3 track (0.3 um, about 29 Ohm) behind about 4 Ohm of met4 trunk. Its Elmore delay is
a few ps, against the 160 ps lowest clock-to-q (reports/scan_chain.md), so neighbouring flops
differ by well under 1 ps.

**Post-layout shift** (`ibtessa/cells/scan_chain/postlayout.py`). The chain's own bench
(`benches/scan_chain_shift.sp.j2`) runs on the compiled chain and on Magic's hierarchical C
extraction of the layout. The extracted flop and buffer subckts are renamed `<cell>_ext` so they
do not collide with the kit's subckts, which the bench also includes. The bench uses an ideal
clock at the clk pin, 5 ns period, and 5 fF on every q and on dout. The limit is the
scan_shift row (0 errors).

| N | condition | scan_errors sch / post-layout | checks | clk->q rise/fall, sch (ps) | clk->q rise/fall, post-layout (ps) |
|---|---|---|---|---|---|
| 8 | tt 27 C 1.8 V | 0 / 0 | 109 | 231 / 194 | 375 / 356 |
| 8 | ff -40 C 1.8 V | 0 / 0 | 109 | 194 / 160 | 317 / 286 |
| 8 | ss 125 C 1.62 V | 0 / 0 | 109 | 348 / 298 | 569 / 565 |
| 25 | tt 27 C 1.8 V | 0 / 0 | 976 | 231 / 195 | 382 / 358 |
| 25 | ff -40 C 1.8 V | 0 / 0 | 976 | 194 / 160 | 325 / 287 |
| 25 | ss 125 C 1.62 V | 0 / 0 | 976 | 348 / 298 | 577 / 568 |

Clock-to-q rises by about 60 % after extraction. The chain's wiring is a small part of that:

| netlist (N = 8, tt) | clk->q rise/fall (ps) |
|---|---|
| kit SPICE (no junction areas) | 231 / 194 |
| Magic devices only (junction areas, no wiring C) | 253 / 214 |
| Magic C extraction | 375 / 356 |

The extracted C is mostly the kit cells' own internal wiring, which the kit's SPICE does not
hold. The chain's wiring adds only 2 to 5 fF on each q, beside the bench's 5 fF. A slower
clock-to-q widens the hold margin. The worst post-layout value, 577 ps at ss/125/1.62, leaves
more than 8x margin to the 5 ns clock.

The bench takes 290 s per condition at N = 25 on one core, so the flow runs it only for
N <= 32. Every position is wired the same way, so the 8- and 25-bit results carry over to
longer chains.

Flat RC extraction of the chain is not usable as it stands. In `extresist`'s flat netlist the
nfet bulks sit on a node named after the first flop's VNB label, and that node is cut off from
vss (the `.ext` lists it as `equiv` to vss). The shift bench then fails on every bit. The C
extraction is used instead; the clock RC estimate above covers R.

**Not done:** no flat RC post-layout (the extresist substrate naming above); no density or fill
check, which is for the finished tile.
