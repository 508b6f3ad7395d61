{#- testbench: shift `stream` into the configuration model, print every field as `FIELD <name> <binary>` -#}
`timescale 1ns/1ps
module tb;
  reg clk = 0, din = 0;
  wire dout;
{% for f, bl in fields %}
  wire {{ width(bl) }}{{ f }};
{% endfor %}
  {{ a.top }}_config dut (.clk(clk), .din(din), .dout(dout), {% for f, _ in fields %}.{{ f }}({{ f }}){{ ", " if not loop.last }}{% endfor %});
  initial begin
{% for b in stream %}
    din = {{ b }}; #{{ half|num }} clk = 1; #{{ half|num }} clk = 0;
{% endfor %}
{% for f, _ in fields %}
    $display("FIELD {{ f }} %b", {{ f }});
{% endfor %}
    $finish;
  end
endmodule
