# Merge the per-cell SPICE files of fpaa_1x1 into one deck (same result as ibtessa.compiler.views.spice.merge)
CELLS := opamp.spice transmission_gate.spice constant_gm_bias.spice bias_branch.spice transmission_gate_n28p60.spice transmission_gate_n4p12.spice transmission_gate_n8p24.spice transmission_gate_n16p48.spice transmission_gate_n32p96.spice cap_array.spice transconductor_m4.spice cab_m4_c4.spice bias_tree_4.spice switch_matrix_1x1.spice scan_chain_28.spice
fpaa_1x1_merged.spice: $(CELLS) fpaa_1x1.spice
	( for f in $(CELLS); do echo "* ---- $$f"; cat $$f; done; echo "* ---- fpaa_1x1.spice"; grep -iv '^\.include' fpaa_1x1.spice ) > $@
