# Merge the per-cell SPICE files of {{ top }} into one deck (same result as ibtessa.compiler.views.spice.merge)
CELLS := {{ cells|join(" ") }}
{{ top }}_merged.spice: $(CELLS) {{ top }}.spice
	( for f in $(CELLS); do echo "* ---- $$f"; cat $$f; done; echo "* ---- {{ top }}.spice"; grep -iv '^\.include' {{ top }}.spice ) > $@
