// scan_chain_tb: gate-level shift test of the generated structural scan_chain_<N>.v against the
// kit's sky130_fd_sc_hd Verilog models (-DFUNCTIONAL -DUNIT_DELAY=#1 -DUSE_POWER_PINS), with the
// behavioural model scan_chain_<N>_beh alongside. Driven by ibtessa/cells/scan_chain.py icarus():
//   dut.vh      N, module names, port lists (written per N)
//   stream.mem  din bit for each rising edge k = 0..2N-1
//   expect.mem  expected {dout, q[N-1..0]} after edge k, 'x' = not yet known (not checked)
// Prints: MEAS errors <structural mismatches>, MEAS beh_errors <behavioural mismatches>, MEAS nchecks <n>.
`timescale 1ns/1ps
`include "dut.vh"
module scan_chain_tb;
  reg clk = 1'b0, din = 1'b0;
  wire dout, bdout;
  supply1 vdd;
  supply0 vss;
  `QDECL
  `BDECL
  `DUT dut (`DUT_PORTS);
  `BEH beh (`BEH_PORTS);

  reg       stream [0:2*`N-1];
  reg [`N:0] expv  [0:2*`N-1];
  wire [`N:0] got  = {dout,  `QLIST};
  wire [`N:0] bgot = {bdout, `QLIST_B};
  integer k, i, errors = 0, beh_errors = 0, nchecks = 0;

  initial begin
    $readmemb("stream.mem", stream);
    $readmemb("expect.mem", expv);
    #10;
    for (k = 0; k < 2*`N; k = k + 1) begin
      din = stream[k];
      #5 clk = 1'b1;          // rising edge k
      #3;                      // unit delays have settled
      for (i = 0; i <= `N; i = i + 1) begin
        if (expv[k][i] !== 1'bx) begin
          nchecks = nchecks + 1;
          if (got[i] !== expv[k][i]) begin
            errors = errors + 1;
            $display("mismatch edge %0d bit %0d: got %b expected %b", k, i, got[i], expv[k][i]);
          end
          if (bgot[i] !== expv[k][i]) beh_errors = beh_errors + 1;
        end
      end
      #2 clk = 1'b0;
    end
    $display("MEAS errors %0d", errors);
    $display("MEAS beh_errors %0d", beh_errors);
    $display("MEAS nchecks %0d", nchecks);
    $finish;
  end
endmodule
