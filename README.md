# Ibtessa

A Python compiler for a field-programmable Gm-C analog array (FPAA) on SKY130 (sky130A): configurable
analog blocks (bias-offset cross-coupled transconductor, two-stage fully differential Miller op-amp,
MiM capacitor arrays, transmission-gate switches, constant-gm bias, sky130_fd_sc_hd scan chain) for
reconfigurable PI/PID and filter tiles. The brief is in `../shared/BRIEF.md`.

## Two commands on a fresh machine

```
make          # set up (pip packages), hand analysis, compile the 1x1 array into build/1x1 with its datasheet
make test     # the CI suite (pytest): equations, harness, spec table, short-form spec of every block, sign-off, compiler, configuration benches
```

## Other commands

```
python3 -m ibtessa hand [--write]                       # hand analysis: each row, brief's figure, prediction, verdict
python3 -m ibtessa spec [--block NAME] [--corners tt,ss,ff,sf,fs] [--temps -40,27,125] [--mc N] [--short]
python3 -m ibtessa compile --rows R --cols C [--cap-bits 3..5] [--mirror-bits 2..4] -o build/RxC [--layout]
                                                        # --layout: also the array's GDS and LEF (every block laid out: minutes)
python3 -m ibtessa configure CASE.toml -o DIR [--corner tt] [--temp 27] [--vdd 1.8] [--simulate]
make spec                                               # short-form spec check of every block (tt/27, ss/125, ff/-40)
make spec-full                                          # every block at 5 corners x 3 temperatures, 40-run MC
make calibration                                        # CAB calibration at tt 27 C into reports/ (Gm and fu per code of the datasheet)
make signoff CELL=transmission_gate                     # layout -> Magic + KLayout DRC -> LVS -> PEX -> post-layout Ron (signoff.mk)
make signoff CELL=transmission_gate_n28p60              # ... the CAB routing switch (sized variant), Ron post-layout at 1.62 and 1.8 V
make signoff CELL=cap_array                             # ... the 4-bit array over its bit switches (also _3b, _5b; --mc 40 via python3 -m ibtessa.signoff.flow)
make signoff CELL=transconductor                        # ... and the guard-ring / shield / common-centroid check of the input quad
make signoff CELL=constant_gm_bias                      # ... post-layout bias current and start-up at tt/27, ss/125, ff/-40 (also CELL=bias_branch)
make signoff CELL=opamp                                 # ... and the op-amp's benches on the extracted netlist (tt/27, ss/125, ff/-40)
make signoff CELL=cab_m3_c4                             # the CAB top from the compiled CAB netlist: DRC (both decks), LVS, quad check, size, post-layout CAB benches
make signoff-arrays                                     # arrays 1x1, 1x2, 2x2 as layout: DRC (both decks) and LVS each (reports/array_layout.md)
make signoff CELL=scan_chain_25                         # the scan chain (any scan_chain_<N>): kit cells in rows, DRC (both decks), LVS at transistor level, size, post-layout shift (N <= 32)
make -f config.mk config-benches                        # the four configuration benches at tt/ss/ff (not in CI)
make configure-example                                  # the configure example below with --simulate and its Bode plot (not in CI)
make unmet                                              # the one list of figures not yet met (CI prints it last)
make status                                             # rewrite the Status section below from a short-form spec run
make release                                            # versioned tarball of the compiled views; refused while the unmet list holds a row
make schematics                                         # regenerate xschem/ from each block's devices.py
make decks                                              # rewrite tests/cases/decks/ (only for an intended change of a bench)
python3 -m ibtessa.cells.cab.floorplan                  # CAB area budget -> reports/cab_floorplan.md
python3 -m ibtessa.plots                                # regenerate the report plots
```

CI (`.ci/run`) installs the Python packages, runs `make test` and prints the unmet list last.
Measured wall time of `taskset -c 0,1 bash .ci/run` (2 cores), from a clean clone: **30 min 1 s at
commit a04c803** (318 passed; the CAB, array, scan-chain and compact-leaf layout tests included)
and **35 min 16 s at commit d7f1e6e** (318 passed, after the transconductor/op-amp rev 5 merge,
while a second CI run used two other cores of the machine). Earlier: 26 min 5 s at ab74715 (273
passed), 40 min 19 s at f52e5ca. The target is under 40 minutes (the brief allows 60).

## Datasheet

`compile` fills the datasheet (`build/1x1/fpaa_1x1_datasheet.md` from `make`) from
`reports/spec_results.json`, the results of the last `make spec` or `make spec-full` of every
block (committed as a small view), and from `reports/calibration_m3_c4_tt_27.json` (`make
calibration`): conditions, measured values per condition with the worst case, CAB current, pins
with direction and voltage range, scan timing and power-on state, Gm and fu per code, and the
unmet figures. `--results FILE` takes another results file.

## Output directories

`compile` and `configure` write only into a new or empty directory, or into one that an earlier
run marked as its own (`.ibtessa-output` lists the files it wrote). They replace or remove only
those files; anything else in the directory is left alone, and a directory holding other files, a
regular file given as `-o`, or a user file with the name of an output is refused (exit 2, one line
naming the path, nothing written). A directory written before the marker existed is refused too:
remove it yourself.

## Configuring the array from a case file

```
python3 -m ibtessa configure tests/cases/lowpass.toml -o build/lowpass --corner tt --simulate
```

The case file (TOML) names the array (`[array]`: rows, cols, cap_bits, mirror_bits), each CAB
(`[[cab]]`: `at`, its target as `fu_hz` (Hz, Gm/(2 pi C)) or `gm_uA_per_V` (uA/V), optional
`cap_code`, routing `a`, `b`, `b_polarity`, `feedback`, `output`), optionally a `[design]` section
(integrator / lowpass / pi / bandpass at `f_hz`, `q`) that sets the targets, and a `[bench]` table
for `--simulate`. The file is checked against the schema (`ibtessa.compiler.config.SCHEMA`): an
unknown key, a wrong type or a value out of range is one line naming the file, line, key and what
is allowed; a target out of reach states the reachable range at the corner. The command calibrates
the CAB at the corner (transistor-level integrator bench, cached in `build/config_cal/`; 3.5 min
measured the first time with 4 workers), resolves KM, capacitor code and trim voltage per CAB, and writes the
compiled array with:

- `fpaa_1x1_bitstream.txt` - the bits in shift order (first shifted first), each with the flop it lands in and its name; `fpaa_1x1_bitstream.bin` - the same, 8 bits a byte, first shifted bit = MSB of byte 0;
- `fpaa_1x1_trim.txt` - the vctrl trim voltage of each CAB; `fpaa_1x1_configuration.json` - targets, codes, trims, named bits;
- `fpaa_1x1_stimulus.v` - Verilog stimulus that shifts the bitstream into the behavioural model `fpaa_1x1_config.v` and prints each field (`iverilog -g2012 fpaa_1x1_stimulus.v fpaa_1x1_config.v && vvp a.out`);
- with `--simulate`: `fpaa_1x1_response.json` and `fpaa_1x1_bode.png`, the transistor-level response (bits shifted in through the transistor-level scan chain, multi-tone transient) against the ideal Gm/C transfer function.

Measured on this example (tt, 27 C, calibration cached): 2 min 5 s; cab(0,0) fu 457.6 kHz (pre-distorted
for the excess phase), cap code 15, KM 2, vctrl 0.888 V; simulated pole 485.9 kHz against the ideal
500 kHz (-2.81 %).

## Status (generated by `make status` from the short-form spec run and `spec/unmet.toml`; details in reports/)

<!-- status:begin (make status) -->

Spec check of blocks transconductor, opamp, cap_array, transmission_gate, constant_gm_bias, scan_chain, cab (short grid: tt/27 C, ss/125 C, ff/-40 C); worst line per row.

| row | block | brief | limit | worst measured (condition) | verdict |
|---|---|---|---|---|---|
| gm_range | transconductor | Gm from 5 to 80 uA/V over Vb and KM 1 to 8 | <= 5 | 4.877 (ff -40C 1.8V KM=1 vctrl=0) | PASS (6 lines) |
| gm_deviation | transconductor | Gm deviation under 1 % over +-0.3 V differential input | <= 1 | 0.6017 (ff -40C 1.8V worst KM=4 vctrl=0) | PASS (3 lines) |
| thd | transconductor | THD under -40 dB at 0.4 Vpp differential and 100 kHz, by coherent FFT | <= -40 | -56.38 (ff -40C 1.8V worst KM=8 vctrl=0) | PASS (3 lines) |
| integrator_fu | cab | Integrator unity frequency tunable from 0.2 to 5 MHz | <= 0.2 | 0.162 (ff -40C KM=1 vctrl=min C=max ph=-89) | PASS (6 lines) |
| opamp_gain | opamp | Op-amp DC gain at least 50 dB | >= 50 | 55.63 (ss 125C 1.8V 2pF/out) | PASS (3 lines) |
| opamp_pm | opamp | phase margin at least 60 deg with 2 pF load, measured by loop-gain probe | >= 60 | 65.41 (ss 125C 1.8V 2pF/out fu=25.9MHz) | PASS (3 lines) |
| opamp_cmrr | opamp | CMRR at least 60 dB | >= 60 | 69.26 (ss 125C 1.8V 2pF/out MC 10 seeds 4242+ worst) | PASS (3 lines) |
| cmfb_pm | opamp | CMFB phase margin at least 60 deg | >= 60 | 91.57 (ss 125C 1.8V 2pF/out fu=6.5MHz) | PASS (3 lines) |
| switch_ron | transmission_gate | Switch on-resistance at most 2 kOhm | <= 2 | 0.5165 (transmission_gate_n28p60 (routing) ff -40C 1.62V Vin 0.6..1.2) | PASS (18 lines) |
| bias_current | constant_gm_bias | Bias current within +-20 % over corners, temperature and +-10 % supply | -50..90 | -30.21 (hh -40C 1.62V I=7.09uA) | PASS (15 lines) |
| bias_startup | constant_gm_bias | start-up within 10 us | <= 10 | 0.144 (ss 125C step 1ns) | PASS (20 lines) |
| cap_dnl | cap_array | Capacitor-array DNL under 0.25 LSB over 40 Monte Carlo runs | <= 0.25 | 0.002393 (tt_mm 27C 1.8V 10 MC runs 4b seed 1000) | PASS (1 lines) |
| cab_current | cab | CAB current at most 300 uA | <= 300 | 357.7 (ss 125C 1.98V tiled CAB, all Gm on, top KM, max trim) | PASS / UNMET (listed) (6 lines) |
| cab_area | cab | area at most 200 x 200 um | <= 200 | 338.5 (GDS cab_m3_c4.gds) | UNMET (listed) (2 lines) |
| scan_shift | scan_chain | Scan flip-flop chain for the configuration bits, from sky130_fd_sc_hd | <= 0 | 0 (tt 27C 1.8V N=8 5ns clk) | PASS (5 lines) |
| opamp_vocm | opamp | double-pair CMFB (planted fault: CMFB sense device opened -> CMFB phase margin or output common-mode) | -50..50 | 24.92 (ff -40C 1.8V 2pF/out) | PASS (3 lines) |
| cab_headroom | cab | CAB current at most 300 uA; ... at 1.8 V and -40 to 125 C (issue 13: every saturated device keeps Vds - Vdsat >= 50 mV) | >= 50 | 102.7 (ff -40C 1.8V max trim worst o_mt) | PASS (6 lines) |
| cab_supply_rise | cab | CAB current at most 300 uA (issue 13: at 1.98 V within +15 % of the 1.8 V value) | <= 15 | 3.705 (ss 125C 1.98V vs 1.8V, worst configuration) | PASS (3 lines) |
| integrator_excess_phase | cab | Integrator unity frequency tunable from 0.2 to 5 MHz (an integrator: excess phase at most 10 deg at the 5 MHz end, issue 13) | -10..10 | 9.097 (ff -40C KM=max vctrl=max C=10u fu=5.80MHz) | PASS (3 lines) |
| bias_current_brief | (unmet list) | Bias current within +-20 % over corners, temperature and +-10 % supply | -20..20 | 52.51 (ll 125C 1.98V I=15.49uA) | PASS / UNMET (listed) (15 lines) |
| gm_dev_incremental | (unmet list) | Gm deviation under 1 % over +-0.3 V differential input (incremental: max |dIout/dVid / Gm0 - 1|) | <= 1 | 6.713 (ff -40C 1.8V worst KM=1 vctrl=1.8) | PASS / UNMET (listed) (3 lines) |
| bias_tree_headroom | (unmet list) | Wide-swing cascode constant-gm bias ... feeds VB1/VB2 to every CAB (issue 13: every saturated device keeps Vds - Vdsat >= 50 mV) | >= 50 | -22.58 (ss 125C 1.8V max trim bias-tree branch) | UNMET (listed) (6 lines) |

Unmet figures (13, `spec/unmet.toml`; `make release` refuses while it holds a row):

- **bias_current_brief**: Bias current within +-20 % over corners, temperature and +-10 % supply - measured -30.2 % (hh/-40 C/1.62 V) .. +52.5 % (ll/125 C/1.98 V) [short grid tt/27, ss/125, ff/-40 plus hh/-40 and ll/125, 1.62/1.8/1.98 V, deviation from tt/27 C/1.8 V]
- **cab_current**: CAB current at most 300 uA - measured tiled CAB with transconductor and op-amp rev 5 (bias-tree branches halved), worst legal configuration, full grid: every 125 C point fails (344.9..374.8 uA at 1.8 V, 357.7..388.8 at 1.98 V, worst ff/125), ff/27 300.7 / 309.7 and sf/27 311.3 (1.98 V) fail; tt/27 289.6 / 298.5, every -40 C point and ss/fs at 27 C pass (232.3..294.8); rev 4 was 307.0 / 316.5 (tt/27), 376.4 / 390.3 (ss/125) [cab_tiled_dc bench (three transconductors with enables, op-amp, arrays, switches, four bias-tree branches; the constant-gm core apart), 5 corners x 3 temperatures, 1.8 and 1.98 V]
- **cab_area**: area at most 200 x 200 um - measured 338.5 x 248.8 um (transconductor rev 5, 68.2 x 135.2 um; with rev 4 338.5 x 240.3): the CAB layout with the compact leaves (ibtessa/cells/cab/layout.py, DRC 0/0, LVS clean): three transconductors, two capacitor arrays 53.4 x 71.8 um, 18 routing switches 31.7 x 16.9 um, op-amp 56.9 x 66.5 um, a 43-track channel; the placed blocks alone sum to 47,600 um2 against 40,000 (the first CAB, with the old leaves, was 2469.6 x 402.5 um) [bounding box of the CAB GDS]
- **gm_dev_incremental**: Gm deviation under 1 % over +-0.3 V differential input (incremental: max |dIout/dVid / Gm0 - 1|) - measured transconductor rev 5: 6.71 % (ff/-40, KM 1, max trim), 1.04 % (ss/125), 0.89 % (tt/27, met); rev 4: 7.19 / 2.62 / 2.00 % [transconductor gm bench, every KM code, both trim ends, short grid]
- **integrator_excess_phase_ff_hot**: Integrator unity frequency tunable from 0.2 to 5 MHz (an integrator: excess phase at most 10 deg at the 5 MHz end, issue 13) - measured rev 5: 10.21 deg at ff/125 (fu 5.74 MHz); the other 14 grid points 4.98 (ss/-40) .. 9.68 deg (ff/27); rev 4: 41.3..44.2 deg on the short grid [cab bench, KM 8, max trim, capacitor code 10, full grid (5 corners x 3 temperatures), 1.8 V]
- **postlayout_table**: One CAB laid out whole ... It must pass DRC and LVS and meet the table after RC extraction. The 1x1 size passes the full table after extraction at tt, ss and ff. - measured the CAB (338.5 x 248.8 um, transconductor and op-amp rev 5) extracted (Magic, C), schematic / post-layout at tt/27, ss/125, ff/-40: excess phase of the integrator nearest 5 MHz 7.7 / 30.5, 6.8 / 28.8, 9.7 / 33.5 deg (limit +-10: fails after extraction), fu_max 40.1 / 16.1, 35.7 / 14.7, 43.8 / 17.2 MHz (pass), fu_min 0.142 / 0.136, 0.126 / 0.120, 0.162 / 0.154 MHz (pass), CAB current 298.5 / 298.5, 357.7 / 358.5, 259.8 / 259.2 uA; the op-amp, transconductor, switch, capacitor-array and bias rows are re-measured post-layout on their own cells only; no RC extraction of the whole CAB [Magic C extraction of the CAB, in-place integrator and tiled-current benches (make signoff CELL=cab_m3_c4), short grid]
- **array_density**: each layout has zero errors on the kit's full DRC deck (density and fill only on a finished tile) - measured no measurement: sizes 1x1 (375.9 x 509.6 um), 1x2 (506.6 x 662.6), 2x2 (1014.2 x 1176.9) and 1x1 with 3/5 capacitor bits and 2/4 mirror bits are generated, DRC 0 in Magic drc(full) (flattened) and KLayout sky130A_mr FEOL+BEOL, LVS CLEAN against the compiled netlist (make signoff-arrays); no fill is drawn and the density deck is not run [the array GDS of every size]
- **pid_case**: Configuration benches ... integrator, first-order low-pass, PI controller, and a two-CAB biquad band-pass (issue 13: and a PID controller as in the thesis, tests/cases/pid.toml) - measured no measurement: no PID case yet (the CAB architecture for it is in reports/cab.md) [configuration bench through the transistor-level scan chain]
- **rows_in_place**: Specification per CAB (issue 13: the transconductor rows and integrator_fu measured with the transconductors inside the CAB subcircuit, outputs at the op-amp's actual virtual ground, biased by the bias tree) - measured no measurement in place: the transconductor rows use the transconductor's own benches (outputs held at 0.9 V, ibn from the constant-gm bias cell) and integrator_fu the one-transconductor integrator bench; only cab_current is measured on the tiled CAB [the compiler's CAB cell with its bias-tree branches]
- **bandpass_q**: its AC response is compared against the ideal Gm/C transfer function (issue 18: every parameter within 10 %; band-pass Q 2) - measured Q 1.72 (-14.2 %) at tt/27 with transconductor and op-amp rev 5 (integrator excess phase 6.5-9.4 deg at 5 MHz); rev 4: 2.94 (+47.0 %), rev 3: 1.51 (-24.5 %); the centre frequency is held within the brief's 10 % [tests/cases/bandpass.toml through the transistor-level scan chain, tt/27, no excess-phase pre-distortion]
- **bandpass_peak_gain**: its AC response is compared against the ideal Gm/C transfer function (issue 18: every parameter within 10 %; band-pass peak gain 1) - measured 0.897 (-10.3 %) at tt/27 with rev 5 (-10.32 %) (rev 4: 1.52, +51.9 %; rev 3: 0.81, -18.6 %) [tests/cases/bandpass.toml, tt/27]
- **bias_tree_headroom**: Wide-swing cascode constant-gm bias ... feeds VB1/VB2 to every CAB (issue 13: every saturated device keeps Vds - Vdsat >= 50 mV) - measured -22.6 mV (ss/125), 16.1 mV (tt/27), 28.1 mV (ff/-40); full grid worst -25.2 mV (sf/125) (rev 5: branch W 2 nf 1 at ~2.9 uA, same current density as rev 4) [cab_op bench, short grid, 1.8 V]
- **gm_deviation**: Gm deviation under 1 % over +-0.3 V differential input - measured transconductor rev 5 (followers 3 units W 6; exploratory bench run with the mirror at 0.42/0.35): 1.34 % (fs/-40); fs/27 0.56 %, sf/125 0.71 %, ss/125 0.26 % pass; rev 4: 1.98 % (fs/-40, min trim), 1.47 % (fs/-40, max trim), 1.05 % (fs/27, min trim) [full grid (5 corners x 3 temperatures), 1.8 V; the CI short grid (tt/27, ss/125, ff/-40) passes]

<!-- status:end -->

Nothing in the tests is skipped: a figure not yet met lives only in `spec/unmet.toml`, which CI prints
last on every run (`make unmet`). The spec checker prints one line per row and condition (measured
value, limit, margin, verdict, the brief's figure) and ends with `N passed, M unmet (listed), K failed`;
it exits non-zero on an unlisted failure, and also when a listed figure is met (its entry must go).
`make release` refuses, naming the rows, while the list holds one.

## Layout of the repository

The tree follows the flow: spec -> hand analysis -> cells/<block>/ (devices, schematic, benches,
layout) -> sign-off -> views.

- `spec/cab.toml` - the specification table as data: the brief's figure, the limit in force, the reason for any revision, the conditions in words and as data (`at`: corners, temps, vdd, mc), and the registered bench that measures each row. `spec/unmet.toml` - the one list of figures not yet met.
- The cell flow, in `ibtessa/`:
  - `conditions.py` (corners, temperatures, supplies, the short grid), `tools.py` (PDK_ROOT and kit files, tool checks, the Magic runner);
  - `hand.py` (equations), `devices.py` (kit device parameters by ngspice, and the hand analysis inputs);
  - `schematic.py` (the one xschem writer: `Device`, `Instance`, .sch/.sym), `netlist.py` (xschem batch netlisting, junction geometry), `layout.py` (Magic device generators and klayout.db placement and wiring);
  - `sim.py` (renders jinja2 benches from `benches/` into `build/`, runs ngspice in parallel, parses results), `bench.py` (the registry of every block's benches), `spec.py` (table, unmet list, checker), `status.py`, `release.py`, `cli.py`;
  - `cells/<block>/` for `transconductor`, `opamp`, `cap_array`, `transmission_gate`, `constant_gm_bias`, `scan_chain`, `cab`: `devices.py` (device list and pins), `schematic.py` (writes `xschem/<cell>.sch/.sym`), `benches.py` (every bench of the block as jobs for any netlist, schematic or extracted, and `measure`), `layout.py` where a layout exists (transmission gate, capacitor arrays).
- `ibtessa/signoff/` - DRC (Magic, KLayout), LVS (netgen), PEX, planted faults, the sign-off flow (`make signoff CELL=...`).
- The array compiler, `ibtessa/compiler/`: `array.py` (the array model: sizes, names, pins, bit order), `bitmap.py` (scan-chain bit order), `compile.py`, `config.py` (configuration language, calibration keyed by mirror bits, capacitor bits, corner and temperature), `config_benches.py`, `views/` (SPICE, Verilog, datasheet). Text views come from jinja2 templates in `ibtessa/templates/` (`render.py`); SPICE is read and rewritten through `klayout.db.Netlist` (`spiceio.py`).
- `xschem/` holds only generated schematics and symbols (`make schematics`), `benches/` the ngspice control-script templates, `magic/` Magic Tcl, `tests/` (with `tests/cases/`: configuration cases and the committed rendered decks, `make decks`), `reports/`.
- Everything generated (netlists, decks, waveforms, GDS) goes to `build/`, which git ignores.

## Tools and packages

ngspice 45, xschem 3.4, Magic 8.3, netgen, KLayout 0.30, Icarus Verilog, all on PATH; the sky130A kit at
`$PDK_ROOT` (default `/opt/pdk`); models are loaded from `libs.tech/combined/sky130.lib.spice`.
Python packages: numpy, scipy, jinja2, pytest, klayout, and matplotlib for the report plots (`requirements.txt`; the issues ask for PNG plots in the reports, `python3 -m ibtessa.plots` regenerates them). The spec table is TOML,
read by Python's own `tomllib`, so no YAML package is needed.
