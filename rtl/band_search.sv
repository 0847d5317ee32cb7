// Binary search of the DCO band, MSB first. Each trial bit is kept when the
// phase error drifts later over a window (CoarseCycles cycles for bits 5 to 2,
// DriftCycles for the rest), because a lagging divided clock means the DCO is
// still too slow. The search then
// measures the one band of the final neighbouring pair that it has not tried and
// ends on whichever of the two drifts less a cycle, so the residue is at most
// about half a band step. A step across the reference wrap is wrong by (k - 1)
// times the reference period while the stored Ts is off from the ring's by a
// factor k, so the largest step of a window is left out when it is large and
// against the rest. A time-out reading gives no phase, so no step spans one.
// A window with no step by its end runs on until it has one, and one still
// without a step at LongestCycles, its phase parked in the time-out zone, asks
// the sequencer to place the phase and runs again. A saturated reading gives
// only the middle of its zone, so a step between two in the same zone reads
// zero while the phase moves by up to a zone: a window counts as having a step
// only once it has one that is not such a pair.
module band_search
  import pll_pkg::*;
#(
  parameter int unsigned SettleCycles = 2,
  parameter int unsigned DriftCycles  = 8,
  parameter int unsigned CoarseCycles = 4,
  parameter int unsigned CoarseSteps  = 2,
  parameter int unsigned LongestCycles = 28,
  parameter int unsigned WrapLimit    = 400 * 16
) (
  input  logic                         clk,
  input  logic                         rst_n,
  input  logic                         start,
  input  logic                         abort,
  input  logic signed [ErrorWidth-1:0] error,
  input  logic                         error_valid,
  input  logic                         error_saturated,
  input  logic                         error_timeout,
  input  logic                         placing,
  output logic                         place,
  output logic [5:0]                   band,
  output logic                         done,
  output logic                         active
);

  typedef enum logic [1:0] {
    Idle,
    Settle,
    Measure
  } search_state_e;

  search_state_e state_q, state_d;

  logic [5:0]                   band_q, trial_bit_q;
  logic [5:0]                   cycle_q;
  logic                         have_last_q;
  logic [5:0]                   last_cycle_q, covered_q, span;
  logic signed [ErrorWidth-1:0] last_error_q;
  logic signed [20:0]           drift_q;
  logic signed [ErrorWidth:0]   step_wrapped;
  logic                         done_q;
  logic signed [20:0]           drift_next, drift_final;
  logic                         reading, decide, keep, nearer, starved;
  logic                         compare_q;
  logic [5:0]                   pair_band_q;
  logic signed [20:0]           pair_drift_q;
  logic [5:0]                   pair_span_q;
  logic [20:0]                  drift_magnitude, pair_magnitude;
  logic signed [ErrorWidth:0]   largest_q, largest_next;
  logic [5:0]                   largest_cycles_q, largest_cycles_next, step_cycles;
  logic [3:0]                   steps_q;
  logic                         larger, against, drop_largest;
  logic                         last_saturated_q, measured_q, measured_step;
  logic signed [20:0]           drift_others;

  // Drift of one cycle, wrapped to one reference period
  assign step_wrapped = error_step(error, last_error_q);

  // A Stop ahead of Start gives a result only every other cycle, so the window
  // is counted in cycles and the drift is summed over the readings inside it.
  assign reading     = state_q == Measure && error_valid && !error_timeout;
  assign drift_next  = reading && have_last_q ? drift_q + 21'(step_wrapped) : drift_q;
  // A window ends at DriftCycles (or sooner, below) with a step, or at
  // LongestCycles without one, when it asks for a placement
  logic       window_over, placed_q;
  logic       coarse, clean_q, clean_step, short_over;
  logic [3:0] steps_next;

  // Windows of the upper bits
  // Bits 5 to 2 take windows of CoarseCycles cycles, which end there once they
  // hold two steps, or one between two unsaturated readings, and otherwise run
  // on to DriftCycles as for the lower bits. A trial band three bands from the
  // right one drifts by 75 to 110 ps a cycle, but one step with a saturated end
  // was off by about 190 ps at slow and misjudged bit 2.
  assign coarse = trial_bit_q >= 6'd4 && !compare_q;
  assign steps_next = steps_q + 4'(reading && have_last_q);
  assign clean_step = reading && have_last_q && !error_saturated && !last_saturated_q;

  // A step is measured unless both its readings are saturated in the same zone
  assign measured_step = reading && have_last_q
                         && !(error_saturated && last_saturated_q && error == last_error_q);
  assign starved     = !measured_q && !measured_step;
  assign short_over  = coarse && cycle_q >= 6'(CoarseCycles)
                       && (steps_next >= 4'(CoarseSteps) || clean_q || clean_step);
  assign window_over = state_q == Measure && (cycle_q >= 6'(DriftCycles) || short_over)
                       && (!starved || cycle_q == 6'(LongestCycles - 1));
  assign decide      = window_over;
  assign place       = window_over && starved;

  // Largest step of the window
  // At the fast corner the reset Ts is about 1.37 times the ring's, so a step
  // across the wrap is about 3 ns off and outweighs a drift of up to 370 ps a
  // cycle. It is dropped when it exceeds WrapLimit against the sign of the other
  // steps and the window has at least three steps. A drift near zero keeps every
  // step, so the nearer band of the final pair is judged as before.
  assign step_cycles = cycle_q - last_cycle_q;
  assign larger      = (step_wrapped < 0 ? -step_wrapped : step_wrapped)
                     > (largest_q < 0 ? -largest_q : largest_q);
  always_comb begin
    largest_next        = largest_q;
    largest_cycles_next = largest_cycles_q;
    if (reading && have_last_q && (steps_q == '0 || larger)) begin
      largest_next        = step_wrapped;
      largest_cycles_next = step_cycles;
    end
  end
  assign drift_others = drift_next - 21'(largest_next);
  assign against      = largest_next < 0 ? drift_others > 0 : drift_others < 0;
  assign drop_largest = steps_q + 4'(reading && have_last_q) >= 4'd3 && against
                      && (largest_next < 0 ? -largest_next : largest_next) > (ErrorWidth+1)'(WrapLimit);
  assign drift_final  = drop_largest ? drift_others : drift_next;
  assign keep         = drift_final > 0;
  // cycles covered by the steps summed
  assign span         = covered_q + (reading && have_last_q ? step_cycles : 6'd0)
                      - (drop_largest ? largest_cycles_next : 6'd0);

  // Nearer band of the pair: the smaller drift a cycle, compared crosswise
  assign drift_magnitude = drift_final < 0 ? 21'(-drift_final) : 21'(drift_final);
  assign pair_magnitude  = pair_drift_q < 0 ? 21'(-pair_drift_q) : 21'(pair_drift_q);
  assign nearer          = 25'(drift_magnitude) * 25'(pair_span_q) < 25'(pair_magnitude) * 25'(span);

  always_comb begin
    state_d = state_q;
    case (state_q)
      Idle:    if (start) state_d = Settle;
      // after a placement the readings are fresh once it ends
      Settle:  if ((cycle_q == 6'(SettleCycles - 1) || placed_q) && !placing) state_d = Measure;
      Measure: begin
        if (decide && starved) begin
          state_d = Settle;
        end else if (decide && (compare_q || (trial_bit_q[0] && keep && band_q == 6'd63))) begin
          state_d = Idle;
        end else if (decide) begin
          state_d = Settle;
        end
      end
      default: state_d = Idle;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q      <= Idle;
      band_q       <= '0;
      trial_bit_q  <= '0;
      cycle_q      <= '0;
      have_last_q  <= 1'b0;
      placed_q     <= 1'b0;
      last_cycle_q  <= '0;
      covered_q     <= '0;
      last_error_q <= '0;
      drift_q      <= '0;
      done_q       <= 1'b0;
      compare_q    <= 1'b0;
      pair_band_q  <= '0;
      pair_drift_q <= '0;
      pair_span_q  <= '0;
      largest_q        <= '0;
      largest_cycles_q <= '0;
      steps_q          <= '0;
      last_saturated_q <= 1'b0;
      measured_q       <= 1'b0;
      clean_q          <= 1'b0;
    end else if (abort) begin
      state_q   <= Idle;
      cycle_q   <= '0;
      compare_q <= 1'b0;
      done_q    <= 1'b0;
    end else begin
      state_q <= state_d;
      done_q  <= 1'b0;
      if (place) begin
        placed_q <= 1'b1;
      end else if (state_q == Measure) begin
        placed_q <= 1'b0;
      end
      case (state_q)
        Idle: begin
          if (start) begin
            band_q      <= 6'b100000;
            trial_bit_q <= 6'b100000;
            cycle_q     <= '0;
            compare_q   <= 1'b0;
          end
        end

        Settle: begin
          cycle_q     <= placing ? '0 : cycle_q + 6'd1;
          have_last_q <= 1'b0;
          drift_q     <= '0;
          largest_q        <= '0;
          largest_cycles_q <= '0;
          steps_q          <= '0;
          covered_q        <= '0;
          measured_q       <= 1'b0;
          clean_q          <= 1'b0;
          if (cycle_q == 6'(SettleCycles - 1)) cycle_q <= '0;
        end

        Measure: begin
          cycle_q <= cycle_q + 6'd1;
          drift_q <= drift_next;
          largest_q        <= largest_next;
          largest_cycles_q <= largest_cycles_next;
          if (reading && have_last_q && steps_q != 4'd15) steps_q <= steps_q + 4'd1;
          if (reading && have_last_q) covered_q <= covered_q + step_cycles;
          if (measured_step) measured_q <= 1'b1;
          if (clean_step) clean_q <= 1'b1;
          if (reading) begin
            last_error_q     <= error;
            last_saturated_q <= error_saturated;
            last_cycle_q     <= cycle_q;
            have_last_q      <= 1'b1;
          end else if (error_valid && error_timeout) begin
            have_last_q  <= 1'b0;
          end

          // The trial bit stays when the divided clock keeps falling behind
          // After the last bit the other band of the final pair is measured: the
          // one above a kept band, or the one below a dropped trial.
          if (decide && starved) begin
            cycle_q <= '0;
          end else if (decide) begin
            cycle_q <= '0;
            if (compare_q) begin
              band_q <= nearer ? band_q : pair_band_q;
              done_q <= 1'b1;
            end else if (trial_bit_q[0]) begin
              pair_band_q  <= band_q;
              pair_drift_q <= drift_final;
              pair_span_q  <= span;
              compare_q    <= 1'b1;
              if (keep && band_q == 6'd63) begin
                done_q <= 1'b1;
              end else begin
                band_q <= keep ? band_q + 6'd1 : band_q - 6'd1;
              end
            end else begin
              band_q      <= (keep ? band_q : band_q & ~trial_bit_q) | (trial_bit_q >> 1);
              trial_bit_q <= trial_bit_q >> 1;
            end
          end
        end

        default: ;
      endcase
    end
  end

  assign band = band_q;
  assign done = done_q;
  assign active = start || abort || state_q != Idle || done_q;

endmodule
