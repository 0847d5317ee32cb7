// PI loop filter for the DCO fine bank, fed with the TDC counts. The error
// times a gain is formed in one multiply-accumulate from the counts and the
// gain-weighted terms of the error. The integrator holds codes with 12
// fractional bits clamped to the fine range, and the fine code is the rounded
// integrator plus Kp times the error, so a positive error (divided clock late)
// raises the code and with it the frequency. The integral step of a result is
// registered and reaches the integrator on the next edge, so the sign step, the
// clamp and the choice between them stay off the path to the fine code. Outside
// the fine window the integrator only takes the sign of the error, one Ki step
// of a 6 tres error, once the error has stayed outside for six results.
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

  localparam int unsigned SumWidth   = 36;
  localparam int signed   FracBits   = 12;
  localparam int signed   IntegerMax = 255 << FracBits;
  localparam int signed   HalfCode   = 1 << (FracBits - 1);
  localparam int unsigned IntegralWidth = 27;

  logic signed [SumWidth-1:0] fine_step, integral_step, sign_step, integral_used;
  logic signed [SumWidth-1:0] integrator_sum, integrator_half, fine_sum, fine_rounded;
  logic signed [SumWidth-1:0]      step_d;
  logic signed [IntegralWidth-1:0] step_q;
  logic [19:0]                integrator_q, integrator_now, integrator_d;
  logic [7:0]                 fine_q, fine_d;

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

  // Fine code
  // The rounding half code is added to the integrator before the proportional
  // step, so the loop path from the counts holds one adder fewer.
  assign integrator_half = $signed({16'd0, integrator_now}) + SumWidth'(HalfCode);
  assign fine_sum        = run ? integrator_half + fine_step : integrator_half;
  assign fine_rounded    = fine_sum >>> FracBits;

  always_comb begin
    fine_d = fine_q;
    step_d = '0;
    if (preset) begin
      fine_d = preset_code;
    end else if (!run || error_valid) begin
      if (run) begin
        step_d = integral_used;
      end
      if (fine_rounded < 0) begin
        fine_d = '0;
      end else if (fine_rounded > SumWidth'(255)) begin
        fine_d = 8'd255;
      end else begin
        fine_d = 8'(fine_rounded);
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator_q <= '0;
      step_q       <= '0;
      fine_q       <= '0;
    end else begin
      integrator_q <= integrator_d;
      step_q       <= IntegralWidth'(step_d);
      fine_q       <= fine_d;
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
