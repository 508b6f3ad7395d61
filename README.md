# Ibtessa

A Python compiler for a field-programmable Gm-C analog array (FPAA) on SKY130 (sky130A): configurable
analog blocks (bias-offset cross-coupled transconductor, two-stage fully differential Miller op-amp,
MiM capacitor arrays, transmission-gate switches, constant-gm bias, sky130_fd_sc_hd scan chain) for
reconfigurable PI/PID and filter tiles. The brief is in `../shared/BRIEF.md`.

## Two commands on a fresh machine

```
make          # set up (pip packages), run the hand analysis, measure every block that exists (short form) against the table
make test     # the CI suite (pytest): equations, harness, spec table, and the short-form spec check of every block
```

`make` will compile the 1x1 array with its datasheet once the compiler exists (issue 7); today it runs the
hand analysis (`reports/milestone1_hand_analysis.md`) and the schematic-level spec check.

## Other commands

```
python3 -m ibtessa hand [--write]                       # hand analysis: each row, brief's figure, prediction, verdict
python3 -m ibtessa spec [--block NAME] [--corners tt,ss,ff,sf,fs] [--temps -40,27,125] [--mc N] [--short]
make spec-full                                          # every block at 5 corners x 3 temperatures, 40-run MC
```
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
