# Merge the per-cell SPICE files of fpaa_1x2 into one deck (same result as ibtessa.compiler.views.spice.merge)
CELLS := opamp.spice transmission_gate.spice constant_gm_bias.spice bias_branch.spice transmission_gate_n28p60.spice transmission_gate_n4p12.spice transmission_gate_n8p24.spice transmission_gate_n16p48.spice transmission_gate_n32p96.spice cap_array.spice transconductor.spice cab_m3_c4.spice bias_tree_8.spice switch_matrix_1x2.spice scan_chain_54.spice
fpaa_1x2_merged.spice: $(CELLS) fpaa_1x2.spice
	( for f in $(CELLS); do echo "* ---- $$f"; cat $$f; done; echo "* ---- fpaa_1x2.spice"; grep -iv '^\.include' fpaa_1x2.spice ) > $@
