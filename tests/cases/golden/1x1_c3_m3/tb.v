`timescale 1ns/1ps
module tb;
  reg clk = 0, din = 0;
  wire dout;
  wire [2:0] cab0_0_km;
  wire [2:0] cab0_0_capp;
  wire [2:0] cab0_0_capn;
  wire cab0_0_sw_in;
  wire cab0_0_sw_fb;
  wire cab0_0_sw_out;
  wire sm0;
  wire sm1;
  wire sm2;
  wire sm3;
  wire sm4;
  fpaa_1x1_config dut (.clk(clk), .din(din), .dout(dout), .cab0_0_km(cab0_0_km), .cab0_0_capp(cab0_0_capp), .cab0_0_capn(cab0_0_capn), .cab0_0_sw_in(cab0_0_sw_in), .cab0_0_sw_fb(cab0_0_sw_fb), .cab0_0_sw_out(cab0_0_sw_out), .sm0(sm0), .sm1(sm1), .sm2(sm2), .sm3(sm3), .sm4(sm4));
  initial begin
    din = 1; #5 clk = 1; #5 clk = 0;
    din = 0; #5 clk = 1; #5 clk = 0;
    din = 0; #5 clk = 1; #5 clk = 0;
    din = 0; #5 clk = 1; #5 clk = 0;
    din = 1; #5 clk = 1; #5 clk = 0;
    din = 1; #5 clk = 1; #5 clk = 0;
    din = 0; #5 clk = 1; #5 clk = 0;
    din = 0; #5 clk = 1; #5 clk = 0;
    din = 0; #5 clk = 1; #5 clk = 0;
    din = 0; #5 clk = 1; #5 clk = 0;
    din = 1; #5 clk = 1; #5 clk = 0;
    din = 0; #5 clk = 1; #5 clk = 0;
    din = 0; #5 clk = 1; #5 clk = 0;
    din = 0; #5 clk = 1; #5 clk = 0;
    din = 1; #5 clk = 1; #5 clk = 0;
    din = 0; #5 clk = 1; #5 clk = 0;
    din = 1; #5 clk = 1; #5 clk = 0;
    $display("FIELD cab0_0_km %b", cab0_0_km);
    $display("FIELD cab0_0_capp %b", cab0_0_capp);
    $display("FIELD cab0_0_capn %b", cab0_0_capn);
    $display("FIELD cab0_0_sw_in %b", cab0_0_sw_in);
    $display("FIELD cab0_0_sw_fb %b", cab0_0_sw_fb);
    $display("FIELD cab0_0_sw_out %b", cab0_0_sw_out);
    $display("FIELD sm0 %b", sm0);
    $display("FIELD sm1 %b", sm1);
    $display("FIELD sm2 %b", sm2);
    $display("FIELD sm3 %b", sm3);
    $display("FIELD sm4 %b", sm4);
    $finish;
  end
endmodule
