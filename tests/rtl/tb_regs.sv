// Serial register access, and bias power-down and power-up with div_clk stopped.
`timescale 1ns / 1ps
module tb_regs;
  import pll_pkg::*;

  logic        div_clk = 1'b0;
  logic        clock_on = 1'b1;
  logic        rst_n = 1'b1;
  logic        sclk = 1'b0, cs_n = 1'b1, sdi = 1'b0;
  logic [5:0]  band;
  logic [7:0]  fine;
  logic        swallow, tdc_mode, tdc_rearm, bias_pd, lock, cal_fail, sdo;
  logic [14:0] en_slow, en_fast;

  int passed = 0;
  int failed = 0;

  always #4 if (clock_on) div_clk = ~div_clk;

  pll_logic #(
    .BandReset  (6'd17),
    .EnSlowReset(15'h0421)
  ) dut (
    .div_clk   (div_clk),
    .rst_n     (rst_n),
    .done      (1'b0),
    .coarse    (10'd0),
    .slow_level(1'b0),
    .fine_count(10'd0),
    .\edge     (1'b0),
    .sat       (1'b0),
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

  `include "check.svh"

  // Serial master, 24-bit frames at 20 MHz, sdo sampled on rising sclk
  logic        frame_go = 1'b0;
  logic        frame_done = 1'b0;
  logic [23:0] frame_word;
  logic [15:0] frame_read;

  always @(posedge frame_go) begin
    frame_read = '0;
    cs_n = 1'b0;
    #25;
    for (int index = 23; index >= 0; index--) begin
      sdi = frame_word[index];
      #25 sclk = 1'b1;
      if (index < 16) frame_read[index] = sdo;
      #25 sclk = 1'b0;
    end
    #25 cs_n = 1'b1;
    #50 frame_done = 1'b1;
  end

  `define FRAME(write, address, data) begin \
    frame_word = {1'(write), 7'(address), 16'(data)}; \
    frame_done = 1'b0; \
    frame_go = 1'b1; \
    wait (frame_done); \
    frame_go = 1'b0; \
    value = frame_read; \
    #1; \
  end

  logic [15:0] value, offset_at_reset;
  pll_state_e  state_seen;

  initial begin
    #1 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    #100;

    `FRAME(1'b0, 7'h01, '0)
    check(value == 16'd17, $sformatf("band reset value reads %0d", value));
    `FRAME(1'b0, 7'h03, '0)
    check(value == 16'h0421, $sformatf("slow enable reset value reads %h", value));
    `FRAME(1'b1, 7'h08, 16'hBEEF)
    `FRAME(1'b0, 7'h08, '0)
    check(value == 16'hBEEF, $sformatf("offset written and read back %h", value));

    // Offset trim, signed
    `FRAME(1'b0, 7'h09, '0)
    check(value == 16'hFF78, $sformatf("offset trim reset value reads %h", value));
    `FRAME(1'b0, 7'h16, '0)
    offset_at_reset = value;
    `FRAME(1'b1, 7'h09, 16'hFF60)
    `FRAME(1'b0, 7'h09, '0)
    check(value == 16'hFF60, $sformatf("offset trim written and read back %h", value));
    `FRAME(1'b0, 7'h16, '0)
    check(value == offset_at_reset - 16'd24,
          $sformatf("offset in use moves from %0d to %0d as the trim goes from -8.5 to -10 ps",
                    offset_at_reset, value));
    check(dut.u_terms.offset_q == value, "loop terms take the trimmed offset");
    state_seen = dut.state;
    `FRAME(1'b0, 7'h10, '0)
    check(value[6:4] == 3'(state_seen) || value[6:4] == 3'(dut.state),
          $sformatf("status shows the sequencer state, %h against %0d", value, state_seen));

    // Power down, stop the divided clock, power up through the port alone
    `FRAME(1'b1, 7'h00, 16'h0001)
    check(bias_pd, "bias powered down");
    clock_on = 1'b0;
    #200;
    `FRAME(1'b0, 7'h00, '0)
    check(value == 16'h0001, "control reads back with div_clk stopped");
    `FRAME(1'b1, 7'h00, 16'h0000)
    check(!bias_pd, "bias powered up with div_clk stopped");
    clock_on = 1'b1;

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

endmodule
