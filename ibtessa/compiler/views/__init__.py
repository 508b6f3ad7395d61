"""Views of a compiled array: SPICE netlists, Verilog configuration model, Markdown datasheet."""
