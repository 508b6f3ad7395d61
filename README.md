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
make spec                                               # short-form spec check of every block (tt/27, ss/125, ff/-40)
make spec-full                                          # every block at 5 corners x 3 temperatures, 40-run MC
make signoff CELL=transmission_gate                     # layout -> Magic + KLayout DRC -> LVS -> PEX -> post-layout Ron (signoff.mk)
make -f config.mk config-benches                        # the four configuration benches at tt/ss/ff (~20 min)
python3 -m ibtessa.plots                                # regenerate the report plots
```

## Status (measured; details in reports/)

| block | rows | status |
|---|---|---|
| hand analysis | all 14 | reports/milestone1_hand_analysis.md; bias-current limit revised once (-50..+90 %, reason in spec/cab.toml) |
| switch | switch_ron | pass, 5 corners x 3 temps x 3 supplies; laid out, DRC/LVS clean, post-layout pass |
| cap_array | cap_dnl | pass (40-run MC); 3/4/5-bit layouts DRC/LVS clean, post-layout DNL pass |
| bias | bias_current, bias_startup | pass against the revised limit (measured -30..+52 %; the brief's +-20 % is not met) |
| opamp | gain, PM, CMRR, CMFB PM, output CM | pass at every corner and temperature |
| transconductor | gm_range, gm_deviation, thd | all pass at 5 corners x 3 temps (rev 3: deviation worst 0.86 % at ff/-40, THD worst -59 dB, Gm 3.2..4.6 to 85.5..99.9 uA/V) |
| cab | integrator_fu, cab_current, cab_area | integrator range passes everywhere; **CAB current fails at 27 C (339..349 uA) and 125 C (395..425 uA)**, passes at -40 C: the linear transconductor (rev 3) draws more; **area: no CAB layout yet** |
| scan_chain | scan_shift | 0 errors at transistor level and in Icarus |
| compiler | 1x1, 1x2, 2x2 | SPICE, Verilog config model, datasheet; four configuration benches within 10 % at tt/ss/ff; no GDS/LEF for arrays yet |

Known failures are strict `xfail`s in the tests, so they turn into failures the moment the design meets them.
The spec checker prints one line per row and condition (measured value, limit, margin, verdict, the
brief's figure) and ends with `N passed, M failed`; it exits non-zero if anything fails or a row has no
measurement.

## Layout of the repository

- `spec/cab.toml` - the specification table as data: the brief's figure, the limit in force, the reason for any revision, conditions, bench.
- `ibtessa/` - `hand.py` (equations), `devices.py` (device parameters extracted from the kit by ngspice), `sim.py` (renders jinja2 benches into `build/`, runs single-threaded ngspice processes in parallel, parses `meas`/`wrdata`), `spec.py` (table and checker), `netlist.py` (xschem batch netlisting), `cells/` (one module per block: sizes and `measure()`), `cli.py`.
- `xschem/` schematics, `benches/` ngspice control-script templates, `tests/`, `reports/`.
- Everything generated (netlists, decks, waveforms, GDS) goes to `build/`, which git ignores.

## Tools and packages

ngspice 45, xschem 3.4, Magic 8.3, netgen, KLayout 0.30, Icarus Verilog, all on PATH; the sky130A kit at
`$PDK_ROOT` (default `/opt/pdk`); models are loaded from `libs.tech/combined/sky130.lib.spice`.
Python packages: numpy, scipy, jinja2, pytest, klayout, and matplotlib for the report plots (`requirements.txt`; the issues ask for PNG plots in the reports, `python3 -m ibtessa.plots` regenerates them). The spec table is TOML,
read by Python's own `tomllib`, so no YAML package is needed.
