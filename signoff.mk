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
#   make signoff CELL=cab_m3_c4             the CAB top (cab_m<M>_c<C>): DRC, LVS against the compiled CAB, size
#   make signoff CELL=scan_chain_25         the scan chain (scan_chain_<N>, kit standard cells): DRC, LVS, size
SIGNOFF_CELLS ?= transmission_gate transmission_gate_n28p60 cap_array_3b cap_array cap_array_5b transconductor opamp constant_gm_bias bias_branch cab_m3_c4 scan_chain_25
PYTHON ?= python3

.PHONY: signoff signoff-all signoff-test signoff-arrays

# the arrays as layout (issue 15): generate, DRC (both decks), LVS against the compiled netlist
ARRAY_SIZES ?= 1x1 1x2 2x2
signoff-arrays:
	@rc=0; for s in $(ARRAY_SIZES); do $(PYTHON) -m ibtessa.compiler.views.layout $$s || rc=1; done; exit $$rc

signoff:
	@mkdir -p build
	$(PYTHON) -m ibtessa.signoff.flow $(CELL)

signoff-all:
	@rc=0; for c in $(SIGNOFF_CELLS); do $(PYTHON) -m ibtessa.signoff.flow $$c || rc=1; done; exit $$rc

signoff-test:
	$(PYTHON) -m pytest -q tests/test_signoff.py
