# Physical sign-off (issue 6). Included by the Makefile:  include signoff.mk
#   make signoff CELL=transmission_gate     generate -> DRC (Magic + KLayout) -> LVS -> PEX -> post-layout Ron
#   make signoff CELL=transmission_gate_n28p60  the CAB routing switch (Ron post-layout at 1.62 and 1.8 V)
#   make signoff CELL=cap_array             (also cap_array_3b, cap_array_5b)
#   make signoff CELL=transconductor        (+ the quad check: guard rings, shield, common centroid)
#   make signoff CELL=opamp                 (+ its benches on the extracted netlist, tt/27 ss/125 ff/-40)
#   make signoff-all                        every signed-off leaf cell
#   make signoff-test                       tests/test_signoff.py (sign-off + planted faults)
CELL ?= transmission_gate
#   make signoff CELL=constant_gm_bias      (+ bias current and start-up post-layout; also CELL=bias_branch)
SIGNOFF_CELLS ?= transmission_gate transmission_gate_n28p60 cap_array_3b cap_array cap_array_5b transconductor opamp constant_gm_bias bias_branch
PYTHON ?= python3

.PHONY: signoff signoff-all signoff-test

signoff:
	@mkdir -p build
	$(PYTHON) -m ibtessa.signoff.flow $(CELL)

signoff-all:
	@rc=0; for c in $(SIGNOFF_CELLS); do $(PYTHON) -m ibtessa.signoff.flow $$c || rc=1; done; exit $$rc

signoff-test:
	$(PYTHON) -m pytest -q tests/test_signoff.py
