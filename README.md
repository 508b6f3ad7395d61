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
python3 -m ibtessa compile --rows R --cols C [--cap-bits 3..5] [--mirror-bits 2..4] -o build/RxC
python3 -m ibtessa configure CASE.toml -o DIR [--corner tt] [--temp 27] [--vdd 1.8] [--simulate]
make spec                                               # short-form spec check of every block (tt/27, ss/125, ff/-40)
make spec-full                                          # every block at 5 corners x 3 temperatures, 40-run MC
make calibration                                        # CAB calibration at tt 27 C into reports/ (Gm and fu per code of the datasheet)
make signoff CELL=transmission_gate                     # layout -> Magic + KLayout DRC -> LVS -> PEX -> post-layout Ron (signoff.mk)
make signoff CELL=transconductor                        # ... and the guard-ring / shield / common-centroid check of the input quad
make -f config.mk config-benches                        # the four configuration benches at tt/ss/ff (not in CI)
make unmet                                              # the one list of figures not yet met (CI prints it last)
make status                                             # rewrite the Status section below from a short-form spec run
make release                                            # versioned tarball of the compiled views; refused while the unmet list holds a row
make schematics                                         # regenerate xschem/ from each block's devices.py
make decks                                              # rewrite tests/cases/decks/ (only for an intended change of a bench)
python3 -m ibtessa.cells.cab.floorplan                  # CAB area budget -> reports/cab_floorplan.md
python3 -m ibtessa.plots                                # regenerate the report plots
```

CI (`.ci/run`) installs the Python packages, runs `make test` and prints the unmet list last.
Measured wall time of `taskset -c 0,1 bash .ci/run` (2 cores): 17 min 16 s at commit d4fd419
(before the four configuration cases ran in CI); see the closing notes for the current figure.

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
