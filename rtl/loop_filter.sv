// PI loop filter for the DCO fine bank, fed with the TDC counts. The integrator
// holds codes with 12 fractional bits, clamped to the fine range, and a positive
// error (divided clock late) raises the code. A first-order sigma-delta turns the
// integrator plus Kp times the error into the 8-bit code every cycle, so the DCO
// follows the fractional code on average instead of wandering between two codes.
// The integral step of a result reaches the integrator one edge later, which
// keeps the sign step and its clamp off the path to the fine code.
module loop_filter
  import pll_pkg::*;
(
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic [5:0]                    coarse,
  input  logic                          coarse_up,
  input  logic                          coarse_down,
  input  logic [3:0]                    fine_count,
  input  logic                          falling,
  input  logic                          saturated,
  input  logic                          wrap,
  input  logic [Terms-1:0][CoefWidth-1:0] fine_terms,
  input  logic [Terms-1:0][CoefWidth-1:0] integral_terms,
  input  logic                          error_valid,
  input  logic                          run,
  input  logic                          acquire,
  input  logic                          sign_only,
  input  logic                          preset,
  input  logic [7:0]                    preset_code,
  output logic [7:0]                    fine,
  output logic [19:0]                   integrator
);

  localparam int unsigned SumWidth      = 36;
  localparam int signed   FracBits      = 12;
  localparam int signed   IntegerMax    = 255 << FracBits;
  localparam int unsigned IntegralWidth = 27;
  localparam logic [15:0] DitherSeed    = 16'hACE1;

  logic signed [SumWidth-1:0] fine_step, integral_step, sign_step, integral_used;
  logic signed [SumWidth-1:0]      integrator_sum;
  logic signed [SumWidth-1:0]      step_d;
  logic signed [IntegralWidth-1:0] step_q;
  logic [19:0]                integrator_q, integrator_now, integrator_d;
  logic [7:0]                 fine_q, fine_d, fine_modulated;

  logic signed [SumWidth-1:0] proportional, modulator_sum;
  logic [FracBits:0]          residue_q, residue_d;
  logic [15:0]                dither_q;
  logic                       dither_carry;

  // Gain times error, from the counts
  function automatic logic signed [SumWidth-1:0] weighted(
      input logic [Terms-1:0][CoefWidth-1:0] terms,
      input logic [5:0] coarse_count,
      input logic       up,
      input logic       down,
      input logic [3:0] fine_steps,
      input logic       half,
      input logic       zone,
      input logic       wrapped,
      input logic       doubled);
    logic signed [SumWidth-1:0] sum;
    sum = $signed(SumWidth'(coarse_count) * SumWidth'(terms[TermCoarse]))
        + $signed(up ? SumWidth'(terms[TermCoarse]) : '0)
        - $signed(down ? SumWidth'(terms[TermCoarse]) : '0)
        + $signed(SumWidth'(fine_steps) * SumWidth'(terms[TermFine]))
        + $signed(half ? SumWidth'(terms[TermHalf]) : '0)
        + $signed(zone ? SumWidth'(terms[TermZone]) : '0)
        - $signed(SumWidth'(terms[TermOffset]))
        - $signed(wrapped ? SumWidth'(terms[TermWrap]) : '0);
    return doubled ? sum <<< 1 : sum;
  endfunction

  assign fine_step     = weighted(fine_terms, coarse, coarse_up, coarse_down, fine_count, falling, saturated, wrap,
                                  acquire);
  assign integral_step = weighted(integral_terms, coarse, coarse_up, coarse_down, fine_count, falling, saturated,
                                  wrap, acquire);

  // Sign step outside the fine window
  // A saturated or far reading says little about the size of the error, so
  // the integrator moves by a fixed step of the error's sign, the Ki term of
  // six fine counts (45 ps at tt), doubled with the gains in ACQ. A phase error
  // with the frequency right is pulled inside the window by the proportional
  // term within a few cycles, and integrating it meanwhile only winds the
  // integrator up, which took tens of cycles to unwind. So the steps begin once
  // the error has stayed outside the window for OutsideWait results, which only
  // a frequency error does.
  localparam int unsigned OutsideWait = 6;

  logic [2:0] outside_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      outside_q <= '0;
    end else if (preset || !sign_only) begin
      outside_q <= '0;
    end else if (run && error_valid && outside_q != 3'(OutsideWait)) begin
      outside_q <= outside_q + 3'd1;
    end
  end

  assign sign_step     = (($signed(SumWidth'(integral_terms[TermFine])) <<< 2)
                         + ($signed(SumWidth'(integral_terms[TermFine])) <<< 1)) <<< acquire;
  assign integral_used = !sign_only                   ? integral_step
                       : outside_q != 3'(OutsideWait) ? '0
                       : integral_step < 0            ? -sign_step
                                                      : sign_step;

  // Integrator, clamped to the fine range
  // It takes the step registered from the previous result, whether or not the
  // filter still runs, so a step is never lost when the loop enters HOLD. Every
  // integral step stays below 2^26 for any gain and period the registers hold
  // (63 counts of the largest Ki Ts term, geared up in ACQ), so the register keeps
  // 27 bits of the 36-bit sum.
  assign integrator_sum = $signed({16'd0, integrator_q}) + SumWidth'(step_q);

  always_comb begin
    if (integrator_sum < 0) begin
      integrator_now = '0;
    end else if (integrator_sum > SumWidth'(IntegerMax)) begin
      integrator_now = 20'(IntegerMax);
    end else begin
      integrator_now = 20'(integrator_sum);
    end
  end

  assign integrator_d = preset ? {preset_code, 12'd0} : integrator_now;

  // Sigma-delta modulator
  // The proportional term is not saturated ahead of the sum, because that puts
  // a second carry chain on the loop path, and past 256 codes either way the
  // clamp gives the same end code. The residue keeps one bit below its 12
  // fractional bits, where the dither bit is added, so that half adder only
  // sets a carry in. A cycle without a result still sees the last result's
  // counts and so keeps the last proportional term.
  assign proportional  = run ? fine_step : '0;
  assign dither_carry  = residue_q[0] & dither_q[0];
  assign modulator_sum = $signed({16'd0, integrator_now}) + proportional
                       + $signed({24'd0, residue_q[FracBits:1]}) + $signed({35'd0, dither_carry});

  always_comb begin
    if (modulator_sum < 0) begin
      fine_modulated = 8'd0;
    end else if (modulator_sum >= SumWidth'(256 << FracBits)) begin
      fine_modulated = 8'd255;
    end else begin
      fine_modulated = modulator_sum[FracBits+7:FracBits];
    end
  end

  // A preset clears the residue, so an integer code set by the band search or
  // GAIN stays exact. The dither alone needs 8192 cycles to carry one code.
  assign fine_d    = preset ? preset_code : fine_modulated;
  assign residue_d = preset ? '0 : {modulator_sum[FracBits-1:0], residue_q[0] ^ dither_q[0]};
  assign step_d    = !preset && run && error_valid ? integral_used : '0;

  // Dither, x^16 + x^14 + x^13 + x^11 + 1 from a fixed seed
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dither_q <= DitherSeed;
    end else begin
      dither_q <= {dither_q[0] ^ dither_q[2] ^ dither_q[3] ^ dither_q[5], dither_q[15:1]};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator_q <= '0;
      step_q       <= '0;
      fine_q       <= '0;
      residue_q    <= '0;
    end else begin
      integrator_q <= integrator_d;
      step_q       <= IntegralWidth'(step_d);
      fine_q       <= fine_d;
      residue_q    <= residue_d;
    end
  end

  assign fine       = fine_q;
  assign integrator = integrator_q;

`ifndef SYNTHESIS
  always @(posedge clk) begin
    // the integrator is unknown until the first reset
    if (!$isunknown(integrator_q)) begin
      assert (integrator_q <= 20'(IntegerMax)) else $error("integrator beyond the fine range");
    end
  end
`endif

endmodule
