// Every output of pll_logic is known during and after reset.
`timescale 1ns / 1ps
module tb_reset;

  logic        div_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        done = 1'b0;
  logic [9:0]  coarse = '0, fine_count = '0;
  logic        slow_level = 1'b0, rising = 1'b0, saturated = 1'b0;
  logic        sclk = 1'b0, cs_n = 1'b1, sdi = 1'b0;
  logic [5:0]  band;
  logic [7:0]  fine;
  logic        swallow, tdc_mode, tdc_rearm, bias_pd, lock, cal_fail, sdo;
  logic [14:0] en_slow, en_fast;

  int passed = 0;
  int failed = 0;
  int unknowns = 0;

  always #4 div_clk = ~div_clk;

  pll_logic dut (
    .div_clk   (div_clk),
    .rst_n     (rst_n),
    .done      (done),
    .coarse    (coarse),
    .slow_level(slow_level),
    .fine_count(fine_count),
    .\edge     (rising),
    .sat       (saturated),
    .sclk      (sclk),
    .cs_n      (cs_n),
    .sdi       (sdi),
    .band      (band),
    .fine      (fine),
    .swallow   (swallow),
    .en_slow   (en_slow),
    .en_fast   (en_fast),
    .tdc_mode  (tdc_mode),
    .tdc_rearm (tdc_rearm),
    .bias_pd   (bias_pd),
    .lock      (lock),
    .cal_fail  (cal_fail),
    .sdo       (sdo)
  );

  logic [63:0] outputs;

  assign outputs = {band, fine, swallow, en_slow, en_fast, tdc_mode, tdc_rearm, bias_pd, lock, cal_fail, sdo};

  function automatic void sample(input string when);
    if ($isunknown(outputs)) begin
      unknowns++;
      failed++;
      $display("FAIL unknown output %s: %b", when, outputs);
    end else begin
      passed++;
    end
  endfunction

  initial begin
    #1 rst_n = 1'b0;
    #2 sample("in reset, before any clock edge");
    repeat (3) @(posedge div_clk);
    #1 sample("in reset");
    check_defaults();
    rst_n = 1'b1;
    for (int cycle = 0; cycle < 100; cycle++) begin
      @(posedge div_clk);
      #1 sample($sformatf("cycle %0d after reset", cycle));
    end
    $display("reset_unknowns = %0d", unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

  function automatic void check_defaults();
    if (bias_pd == 1'b0 && band == 6'd32 && fine == 8'd128 && !swallow && !lock && !cal_fail && tdc_rearm) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL reset values: bias_pd %b band %0d fine %0d swallow %b lock %b cal_fail %b rearm %b",
               bias_pd, band, fine, swallow, lock, cal_fail, tdc_rearm);
    end
  endfunction

endmodule
