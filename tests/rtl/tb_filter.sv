// Loop filter at the ends of the 8-bit fine range: the code and the integrator clamp at 0 and 255.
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

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

endmodule
