# Ibtessa: make (set up, hand analysis, compile the 1x1 array with its datasheet) ; make test (CI suite)
SHELL := /bin/bash
PYTHON ?= python3
# blocks: one package per cell under ibtessa/cells/ (default: every block of the bench registry);
# the spec check fails on any row without a measurement that spec/unmet.toml does not list
BLOCKS ?=
BLOCK_ARGS = $(foreach b,$(BLOCKS),--block $(b))
# the results the datasheet reads (reports/spec_results.json): written by a run of every block only
RESULTS_ARG = $(if $(BLOCKS),,--json reports/spec_results.json)

.PHONY: all setup hand compile spec spec-full calibration test clean release unmet status schematics decks configure-example

all: setup hand compile

compile:
	$(PYTHON) -m ibtessa compile --rows 1 --cols 1 -o build/1x1
	@echo "datasheet: build/1x1/fpaa_1x1_datasheet.md"

setup:
	$(PYTHON) -m pip install -q -r requirements.txt
	@for t in ngspice xschem magic netgen klayout iverilog; do command -v $$t >/dev/null || { echo "missing tool: $$t"; exit 1; }; done

hand:
	$(PYTHON) -m ibtessa hand --write

spec:
	@mkdir -p build
	$(PYTHON) -m ibtessa spec --short $(BLOCK_ARGS) $(RESULTS_ARG) | tee build/spec_short.txt; exit $${PIPESTATUS[0]}

spec-full:
	@mkdir -p build
	$(PYTHON) -m ibtessa spec $(BLOCK_ARGS) $(RESULTS_ARG) | tee build/spec_full.txt; exit $${PIPESTATUS[0]}

# the CAB calibration (integrator bench, tt 27 C) the datasheet reads for Gm and fu per code
calibration:
	$(PYTHON) -c "import json; from ibtessa.compiler.config import calibrate; from ibtessa.compiler.views.datasheet import calibration_path; from ibtessa.compiler.array import ArraySpec; c = calibrate('tt', 27.0); calibration_path(ArraySpec(1, 1)).write_text(json.dumps(c, indent=1))"

test:
	$(PYTHON) -m pytest -q tests

# README "Status" from the short-form spec results and the unmet list
status:
	@mkdir -p build
	-$(PYTHON) -m ibtessa spec --short $(BLOCK_ARGS) --json build/spec_short.json > build/spec_short.txt
	$(PYTHON) -m ibtessa.status build/spec_short.json

# regenerate xschem/*.sch/.sym from each block's devices.py (tests hold the committed files to them)
schematics:
	$(PYTHON) -c "from ibtessa.cells import write_schematics; print(*write_schematics(), sep='\n')"

# rendered decks of every block's benches (short form) into tests/cases/decks/: run only when a
# change of the decks is intended (tests/test_decks.py holds the tree to them)
decks:
	$(PYTHON) -m ibtessa.bench --write-decks tests/cases/decks

# the README's configure example end to end, with the transistor-level response and its Bode plot
configure-example:
	$(PYTHON) -m ibtessa configure tests/cases/lowpass.toml -o build/configure_example --corner tt --simulate

unmet:
	@$(PYTHON) -m ibtessa unmet

# refused (exit 2, naming the rows) while spec/unmet.toml holds one; checked before anything is built
release:
	$(PYTHON) -m ibtessa release
	$(MAKE) -f config.mk compile-sizes PY=$(PYTHON)
	$(PYTHON) -m ibtessa release build/1x1 build/1x2 build/2x2

clean:
	rm -rf build

include signoff.mk
include config.mk
