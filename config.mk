# Configuration benches of the array compiler (issue 7). Short form (tt, integrator + low-pass) runs in
# the normal test suite (tests/test_config_benches.py); the full tt/ss/ff run of all four cases:
#   make -f config.mk config-benches     (all cases at tt/ss/ff, rewrites reports/config_benches.md + PNGs,
#                                          exits non-zero on a case outside 10 %; ~20 min on 3 cores)
#   make -f config.mk config-report      (rewrites the report from the last run's JSON only)
PY ?= python3
.PHONY: config-benches config-report compile-sizes
config-benches:
	$(PY) -m ibtessa.compiler.config_benches
config-report:
	$(PY) -m ibtessa.compiler.config_benches --reuse
compile-sizes:
	for s in "1 1" "1 2" "2 2"; do set -- $$s; $(PY) -m ibtessa.compiler.compile --rows $$1 --cols $$2 -o build/$$1x$$2 || exit 1; done
