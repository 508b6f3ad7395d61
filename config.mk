# Configuration benches of the array compiler (issue 7). Short form (tt, integrator + low-pass) runs in
# the normal test suite (tests/test_config_benches.py); the full tt/ss/ff run of all four cases:
#   make -f config.mk config-benches     (pytest -m slow, ~20 min on 3 cores)
#   make -f config.mk config-report      (runs all cases, rewrites reports/config_benches.md + PNGs)
PY ?= python3
.PHONY: config-benches config-report compile-sizes
config-benches:
	$(PY) -m pytest -m slow tests/test_config_benches.py
config-report:
	$(PY) -m ibtessa.config_benches
compile-sizes:
	for s in "1 1" "1 2" "2 2"; do set -- $$s; $(PY) -m ibtessa.compile --rows $$1 --cols $$2 -o build/$$1x$$2 || exit 1; done
