// pll_logic with an ideal TDC and a linear DCO phase model, warm started.
`timescale 1ns / 1ps
module pll_harness #(
  parameter real         SlowPeriodPs = 240.0,
  parameter real         StepPs       = 7.5,
  parameter real         DcoGainPs    = 0.9,
  parameter logic [9:0]  FineGainCode = 10'd230,
  parameter logic [7:0]  FineStart    = 8'd128,
  parameter int unsigned AlignSkip    = 3,
  parameter bit          OffsetOnBin  = 1'b0
) (
  input  logic div_clk,
  input  logic rst_n
);

  `include "tdc_model.svh"

  logic        done, slow_level, rising, saturated;
  logic [9:0]  coarse, fine_count;
  logic [5:0]  band;
  logic [7:0]  fine;
  logic        swallow, tdc_mode, tdc_rearm, bias_pd, lock, cal_fail, sdo;
  logic [14:0] en_slow, en_fast;

  // Serial port, driven by the testbench through the hierarchy
  logic        sclk = 1'b0, cs_n = 1'b1, sdi = 1'b0;

  pll_logic #(
    .WarmStartReset (1'b1),
    .FineReset      (FineStart),
    .SlowPeriodReset(14'($rtoi(SlowPeriodPs * 16.0))),
    .StepReset      (10'($rtoi(StepPs * 16.0))),
    .FineGainReset  (FineGainCode),
    .OffsetManualReset(OffsetOnBin),
    .OffsetReset    (16'($rtoi((SlowPeriodPs + 7.0 * StepPs) * 16.0))),
    .OffsetTrimReset(16'sd0),
    .BiasCycles     (4),
    .AlignSkip      (AlignSkip)
  ) dut (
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

  // Phase model
  // dt is the time from the reference edge to the div_clk edge that stops the
  // TDC. A fine code above the matching code shortens the period, and a swallow
  // lengthens the period in which it is high by 500 ps.
  real dt = 1000.0;
  real matching_code = 128.0;
  bit  closed_loop = 1'b0;
  bit  reference_on = 1'b1;

  function automatic void set_dt(input real value);
    dt = value;
  endfunction

  function automatic void set_loop(input bit closed, input real code);
    closed_loop   = closed;
    matching_code = code;
  endfunction

  // One 24-bit write frame at 20 MHz
  task automatic write_register(input logic [6:0] address, input logic [15:0] data);
    logic [23:0] word;
    word = {1'b1, address, data};
    cs_n = 1'b0;
    #25;
    for (int index = 23; index >= 0; index--) begin
      sdi = word[index];
      #25 sclk = 1'b1;
      #25 sclk = 1'b0;
    end
    #25 cs_n = 1'b1;
  endtask

  function automatic real lock_point();
    return OffsetOnBin ? SlowPeriodPs + 7.0 * StepPs : SlowPeriodPs + 0.5 * pll_pkg::LockHalfSteps * StepPs;
  endfunction

  initial begin
    done       = 1'b0;
    coarse     = '0;
    fine_count = '0;
    rising     = 1'b0;
    saturated  = 1'b0;
    slow_level = 1'b0;
  end

  always @(posedge div_clk) begin
    tdc_result_t result;
    if (closed_loop && rst_n) begin
      dt = dt + DcoGainPs * (matching_code - real'(fine)) + (swallow ? 500.0 : 0.0);
      while (dt >= 8000.0) dt = dt - 8000.0;
      while (dt < 0.0) dt = dt + 8000.0;
    end
    if (reference_on) begin
      result = tdc_convert(dt, SlowPeriodPs, StepPs, 0.0);
      #2.9;
      {coarse, fine_count, rising, saturated, slow_level} = result;
      #0.1;
      done = ~done;
    end
  end

endmodule
