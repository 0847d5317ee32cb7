// Clock gate model: gated flops sample before ungated ones of the same edge update.
`timescale 1ns / 1ps
module tb_gate;

  logic clk = 1'b0;
  logic enable = 1'b0;
  logic gated_clk;
  logic [7:0] count_q = '0;
  logic [7:0] sample_q = '0;
  logic [7:0] enable_count_q = '0;

  int passed = 0;
  int failed = 0;

  clock_gate u_gate (.clk(clk), .enable(enable), .gated_clk(gated_clk));

  always #4 clk = ~clk;

  always_ff @(posedge clk) count_q <= count_q + 8'd1;

  always_ff @(posedge gated_clk) sample_q <= count_q;

  // The enable comes from a div_clk flop, as in the logic
  always_ff @(posedge clk) enable <= count_q[1];

  always_ff @(posedge clk) if (enable) enable_count_q <= enable_count_q + 8'd1;

  `include "check.svh"

  logic [7:0] expected = '0;

  initial begin
    repeat (40) begin
      @(posedge clk);
      // the value count_q held before this edge, taken only when the gate was open
      if (enable) expected = count_q;
      #1;
      check(sample_q == expected, $sformatf("gated flop holds %0d, expected %0d", sample_q, expected));
    end
    check(enable_count_q != 0, "the gate opened");
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

endmodule
