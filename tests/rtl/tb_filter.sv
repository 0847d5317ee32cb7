// Loop filter: the sigma-delta's mean over 4096 cycles, and the clamps at 0 and 255 with it running.
`timescale 1ns / 1ps
module tb_filter;
  import pll_pkg::*;

  logic clk = 1'b0;
  logic rst_n = 1'b0;

  logic [5:0] coarse = '0;
  logic [3:0] fine_count = '0;
  logic       error_valid = 1'b0, run = 1'b0, preset = 1'b0;
  logic [7:0] preset_code = '0;
  logic [Terms-1:0][CoefWidth-1:0] fine_terms = '0, integral_terms = '0;
  logic [7:0]  fine;
  logic [19:0] integrator;

  int passed = 0;
  int failed = 0;

  always #4 clk = ~clk;

  loop_filter u_filter (
    .clk           (clk),
    .rst_n         (rst_n),
    .coarse        (coarse),
    .coarse_up     (1'b0),
    .coarse_down   (1'b0),
    .fine_count    (fine_count),
    .falling       (1'b0),
    .saturated     (1'b0),
    .wrap          (1'b0),
    .fine_terms    (fine_terms),
    .integral_terms(integral_terms),
    .error_valid   (error_valid),
    .run           (run),
    .acquire       (1'b0),
    .sign_only     (1'b0),
    .preset        (preset),
    .preset_code   (preset_code),
    .fine          (fine),
    .integrator    (integrator)
  );

  `include "check.svh"

  `define WAIT_EDGES(count) begin repeat (count) @(posedge clk); #0.5; end

  // Mean of the code over 4096 cycles from a preset, against preset + lsb / 4096
  // From a cleared residue the sum falls short of 4096 times the input by the
  // last residue and gains the dither's quarter code on average, so it lies
  // within one code of it: the mean is within 2^-12 code. An input outside the
  // range must give the end code on every cycle.
  localparam int MeanCycles = 4096;

  task automatic constant_mean(input logic [7:0] code, input int lsb, input string what);
    longint sum, target;
    int     low, high;
    fine_terms = '0;
    if (lsb >= 0) fine_terms[TermFine] = CoefWidth'(lsb);
    else fine_terms[TermOffset] = CoefWidth'(-lsb);
    fine_count  = 4'd1;
    run         = 1'b0;
    error_valid = 1'b0;
    preset_code = code;
    preset      = 1'b1;
    `WAIT_EDGES(1)
    preset      = 1'b0;
    run         = 1'b1;
    error_valid = 1'b1;
    sum  = 0;
    low  = 255;
    high = 0;
    repeat (MeanCycles) begin
      `WAIT_EDGES(1)
      sum += fine;
      if (fine < low) low = fine;
      if (fine > high) high = fine;
    end
    target = longint'(code) * 4096 + lsb;
    if (target < 0) begin
      check(high == 0, $sformatf("%s: clamped at 0, codes %0d to %0d", what, low, high));
    end else if (target > 255 * 4096) begin
      check(low == 255, $sformatf("%s: clamped at 255, codes %0d to %0d", what, low, high));
    end else begin
      check(sum - target <= 1 && target - sum <= 1,
            $sformatf("%s: sum %0d over %0d cycles against %0d, codes %0d to %0d", what, sum, MeanCycles,
                      target, low, high));
    end
    check(integrator == 20'(code) << 12, $sformatf("%s: integrator stays at the preset, %0d", what, integrator));
  endtask

  // One code a fine count in the proportional term, a tenth of that a cycle in
  // the integral one, and an offset of six counts, so six counts read zero
  initial begin
    fine_terms[TermFine]      = 26'd4096;
    integral_terms[TermFine]  = 26'd410;
    fine_terms[TermOffset]    = 26'd6 * 26'd4096;
    integral_terms[TermOffset] = 26'd6 * 26'd410;
    fine_count = 4'd6;

    `WAIT_EDGES(2)
    rst_n = 1'b1;

    // Preset near the middle, zero error
    preset_code = 8'd200;
    preset = 1'b1;
    `WAIT_EDGES(1)
    preset = 1'b0;
    run = 1'b1;
    error_valid = 1'b1;
    `WAIT_EDGES(4)
    check(fine == 8'd200 && integrator == 20'd200 << 12,
          $sformatf("zero error holds the preset, fine %0d integrator %0d", fine, integrator));

    // Six counts late: the code runs up to the top and stays there
    fine_count = 4'd12;
    `WAIT_EDGES(100)
    check(fine == 8'd255, $sformatf("fine clamps at 255, %0d", fine));
    check(integrator == 20'd255 << 12, $sformatf("integrator clamps at 255 codes, %0d", integrator));

    // Six counts early: down to the bottom
    fine_count = 4'd0;
    `WAIT_EDGES(600)
    check(fine == 8'd0, $sformatf("fine clamps at 0, %0d", fine));
    check(integrator == 20'd0, $sformatf("integrator clamps at 0, %0d", integrator));

    // Back to zero error from the bottom, then a preset at the top code
    fine_count = 4'd6;
    `WAIT_EDGES(3)
    check(fine == 8'd0, $sformatf("fine stays at 0 with zero error, %0d", fine));
    preset_code = 8'd255;
    preset = 1'b1;
    `WAIT_EDGES(1)
    preset = 1'b0;
    `WAIT_EDGES(3)
    check(fine == 8'd255 && integrator == 20'd255 << 12,
          $sformatf("preset at the top code holds, fine %0d integrator %0d", fine, integrator));

    // Modulator mean against a constant input
    // The integrator is preset and the integral terms are zero, so the input is
    // the preset plus the proportional term alone, set in 2^-12 code.
    integral_terms = '0;
    constant_mean(8'd100, 1, "one LSB above a code");
    constant_mean(8'd100, 2048, "half a code");
    constant_mean(8'd100, 4095, "one LSB below a code");
    constant_mean(8'd37, 1365, "a third of a code");
    constant_mean(8'd0, 1, "one LSB above the bottom");
    constant_mean(8'd0, 819, "0.2 code above the bottom");
    constant_mean(8'd1, -3072, "0.25 code above the bottom from below");
    constant_mean(8'd254, 3686, "254.9 codes");
    constant_mean(8'd255, -1, "one LSB below the top");
    constant_mean(8'd255, -1638, "254.6 codes from the top");
    constant_mean(8'd200, 0, "an integer code");

    // Clamps with the modulator running, just past either end and with the
    // proportional term saturated
    constant_mean(8'd255, 0, "the top code");
    constant_mean(8'd0, 0, "the bottom code");
    constant_mean(8'd255, 410, "0.1 code past the top");
    constant_mean(8'd0, -410, "0.1 code below the bottom");
    constant_mean(8'd255, 300 * 4096, "the top with the proportional term past 256 codes");
    constant_mean(8'd0, -300 * 4096, "the bottom with the proportional term past -256 codes");
    constant_mean(8'd0, 300 * 4096, "the bottom with the proportional term past 256 codes");
    constant_mean(8'd255, -300 * 4096, "the top with the proportional term past -256 codes");

    // A preset code stays exact with the filter stopped, as in GAIN
    run = 1'b0;
    error_valid = 1'b0;
    preset_code = 8'd96;
    preset = 1'b1;
    `WAIT_EDGES(1)
    preset = 1'b0;
    begin
      int moved;
      moved = 0;
      repeat (4096) begin
        `WAIT_EDGES(1)
        if (fine != 8'd96) moved++;
      end
      check(moved == 0, $sformatf("preset code 96 held for 4096 cycles, %0d cycles off it", moved));
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

endmodule
