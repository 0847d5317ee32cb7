// Loop coefficients computed in the background. The phase error is a sum of
// count-weighted terms (Nc Ts, Nf tres, Ts/2, the saturated residue, the offset
// and the 8 ns wrap), so the filter takes every term already multiplied by its
// gain and only multiplies by the small counts in the loop cycle. Three terms are
// multiplied a cycle into shadow registers, and a round is committed together
// with the near and wrap counts as soon as it is complete, three cycles after the
// inputs settle, so a warm start finds the set ready when the bias has settled.
// The terms hold the tracking gains and ACQ doubles the filter's sum instead, so
// the gear shift changes no entry and the filter never adds two builds. Rounds
// stop once a set is committed and start again when an input changes, so the
// block's clock can stop in between.
module loop_terms
  import pll_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic [TimeWidth-1:0] slow_period,
  input  logic [StepWidth-1:0] step,
  input  logic [15:0]          offset,
  input  logic [15:0]          kp,
  input  logic [11:0]          ki,
  output logic                 ready,
  output logic                 built,
  output logic [3:0]           near_count,
  output logic [6:0]           wrap_count,
  output logic [Terms-1:0][CoefWidth-1:0] fine_terms,
  output logic [Terms-1:0][CoefWidth-1:0] integral_terms,
  output logic                 active
);

  localparam int unsigned TermsPerCycle = 3;
  localparam int unsigned NearPerCycle  = 7;
  localparam int unsigned WrapPerCycle  = 16;
  localparam int unsigned ProductCycles = Terms / TermsPerCycle;
  localparam int unsigned MaxNear       = 13;
  localparam int unsigned NearCycles    = MaxNear / NearPerCycle + 1;
  localparam int unsigned MaxWrap       = 64;
  localparam int unsigned WrapCycles    = MaxWrap / WrapPerCycle;

  logic [3:0]                 cycle_q;
  logic [TimeWidth-1:0]       slow_period_q;
  logic [StepWidth-1:0]       step_q;
  logic [15:0]                offset_q;
  logic [15:0]                kp_q;
  logic [11:0]                ki_q;
  logic                       changed, ready_q, built_q, complete, running_q;

  logic [Terms-1:0][CoefWidth-1:0] fine_shadow_q, integral_shadow_q;
  logic [Terms-1:0][CoefWidth-1:0] fine_terms_q, integral_terms_q;

  logic [3:0]                 near_q, near_shadow_q;
  logic [6:0]                 wrap_q, wrap_shadow_q;
  logic [TimeWidth+3:0]       near_sum_q;
  logic [IntervalWidth-1:0]   wrap_sum_q;
  logic [TimeWidth-1:0]       quarter, zone;
  logic [IntervalWidth-1:0]   wrap_limit;

  assign changed = slow_period != slow_period_q || step != step_q || offset != offset_q
                   || kp != kp_q || ki != ki_q;

  // Saturated residue, the middle of the zone beyond the 12-count window
  // Everything below works from the input copies, which equal the inputs
  // whenever a round runs.
  assign quarter    = slow_period_q >> 2;
  assign zone       = TimeWidth'(6 * step_q) + quarter > TimeWidth'(12 * step_q)
                      ? TimeWidth'(6 * step_q) + quarter : TimeWidth'(12 * step_q);
  assign wrap_limit = IntervalWidth'(offset_q) + IntervalWidth'(HalfRefPeriod);

  // First coarse count past the wrap, sixteen candidates a cycle
  logic       wrap_found;
  logic [3:0] wrap_offset;

  always_comb begin
    wrap_found  = 1'b0;
    wrap_offset = '0;
    for (int candidate = WrapPerCycle - 1; candidate >= 0; candidate--) begin
      if (wrap_sum_q + IntervalWidth'(candidate * slow_period_q) >= wrap_limit) begin
        wrap_found  = 1'b1;
        wrap_offset = 4'(candidate);
      end
    end
  end

  // First count whose residue reaches Ts/4, seven candidates a cycle
  logic       near_found;
  logic [2:0] near_offset;

  always_comb begin
    near_found  = 1'b0;
    near_offset = '0;
    for (int candidate = NearPerCycle - 1; candidate >= 0; candidate--) begin
      if (near_sum_q + (TimeWidth+4)'(candidate * step_q) >= (TimeWidth+4)'(quarter)) begin
        near_found  = 1'b1;
        near_offset = 3'(candidate);
      end
    end
  end

  // Products of this cycle, rounded to 2^-12 code
  function automatic logic [16:0] term_value(input logic [2:0] term);
    case (term)
      TermCoarse:   return 17'(slow_period_q);
      TermFine:     return 17'(step_q);
      TermHalf:     return 17'(slow_period_q >> 1);
      TermZone:     return 17'(zone);
      TermOffset:   return 17'(offset_q);
      default:      return 17'(RefPeriod);
    endcase
  endfunction

  function automatic logic [CoefWidth-1:0] scaled(input logic [16:0] gain, input logic [16:0] value);
    return CoefWidth'((34'(gain) * 34'(value) + 34'd128) >> 8);
  endfunction

  logic [16:0] fine_gain, integral_gain;

  assign fine_gain     = 17'(kp_q);
  assign integral_gain = 17'(ki_q);
  assign complete      = cycle_q >= 4'(ProductCycles) && cycle_q >= 4'(NearCycles)
                         && (wrap_shadow_q != 7'(MaxWrap) || cycle_q >= 4'(WrapCycles));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle_q       <= '0;
      slow_period_q <= '0;
      step_q        <= '0;
      offset_q      <= '0;
      kp_q          <= '0;
      ki_q          <= '0;
      ready_q       <= 1'b0;
      built_q       <= 1'b0;
      running_q     <= 1'b0;
      near_q        <= 4'd8;
      near_shadow_q <= '0;
      wrap_q        <= 7'd34;
      wrap_shadow_q <= '0;
      near_sum_q    <= '0;
      wrap_sum_q    <= '0;
      fine_shadow_q     <= '0;
      integral_shadow_q <= '0;
      fine_terms_q      <= '0;
      integral_terms_q  <= '0;
    end else if (changed) begin
      slow_period_q <= slow_period;
      step_q        <= step;
      offset_q      <= offset;
      kp_q          <= kp;
      ki_q          <= ki;
      cycle_q       <= '0;
      near_sum_q    <= '0;
      wrap_sum_q    <= '0;
      near_shadow_q <= 4'(MaxNear);
      wrap_shadow_q <= 7'(MaxWrap);
      ready_q       <= 1'b0;
      running_q     <= 1'b1;
    end else if (running_q && complete) begin
      running_q        <= 1'b0;
      ready_q          <= 1'b1;
      built_q          <= 1'b1;
      near_q           <= near_shadow_q;
      wrap_q           <= wrap_shadow_q;
      fine_terms_q     <= fine_shadow_q;
      integral_terms_q <= integral_shadow_q;
      cycle_q          <= '0;
      near_shadow_q    <= 4'(MaxNear);
      wrap_shadow_q    <= 7'(MaxWrap);
      near_sum_q       <= '0;
      wrap_sum_q       <= '0;
    end else if (running_q) begin
      cycle_q <= cycle_q + 4'd1;

      // Products
      for (int lane = 0; lane < TermsPerCycle; lane++) begin
        if (cycle_q < 4'(ProductCycles)) begin
          fine_shadow_q[TermsPerCycle * cycle_q + lane] <=
              scaled(fine_gain, term_value(3'(TermsPerCycle * cycle_q + lane)));
          integral_shadow_q[TermsPerCycle * cycle_q + lane] <=
              scaled(integral_gain, term_value(3'(TermsPerCycle * cycle_q + lane)));
        end
      end

      if (cycle_q < 4'(NearCycles)) begin
        if (near_shadow_q == 4'(MaxNear) && near_found) begin
          near_shadow_q <= 4'(NearPerCycle * cycle_q + near_offset) > 4'(MaxNear)
                           ? 4'(MaxNear) : 4'(NearPerCycle * cycle_q + near_offset);
        end
        near_sum_q <= near_sum_q + (TimeWidth+4)'(NearPerCycle * step_q);
      end

      if (cycle_q < 4'(WrapCycles) && wrap_shadow_q == 7'(MaxWrap) && wrap_found) begin
        wrap_shadow_q <= 7'(WrapPerCycle * cycle_q + wrap_offset);
      end
      wrap_sum_q <= wrap_sum_q + IntervalWidth'(WrapPerCycle * slow_period_q);
    end
  end

  // A rebuild leaves the committed set in use until the new one replaces it
  assign ready          = ready_q && !changed;
  assign built          = built_q;
  assign near_count     = near_q;
  assign wrap_count     = wrap_q;
  assign fine_terms     = fine_terms_q;
  assign integral_terms = integral_terms_q;
  assign active         = changed || running_q;

endmodule
