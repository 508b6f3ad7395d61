{% macro header(module, n, comment) -%}
// {{ module }}: {{ comment }}
`timescale 1ns/1ps
module {{ module }} (clk, din, dout, {{ qs }}, vdd, vss);
  input clk, din;
  output dout;
  output {{ qs }};
  inout vdd, vss;
{%- endmacro %}
