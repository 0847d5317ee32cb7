// Start-up and loop sequencer. A cold start runs bias settling, band search,
// ring calibration and the gain step before phase alignment, acquisition and
// tracking, and a warm start loads band, enable sets, Ts, tres, fine gain and
// integrator from the registers and goes from bias settling straight to
// alignment. Alignment issues every swallow that one reading calls for on
// consecutive cycles. Band search and the gain step can ask for the phase to
// be placed clear of the TDC's time-out zone, by the same swallows. A cold
// start leaves BIAS only once done toggles regularly, and a reference lost
// during BAND or GAIN (or found missing when CAL hands over to GAIN) starts the
// band search again, as does ACQ when the integrator has sat at an end of
// the fine range for RailCycles cycles. A lost reference after GAIN parks the
// loop in HOLD with the fine code held at the integrator, and alignment starts
// again when done returns.
module pll_sequencer
  import pll_pkg::*;
#(
  parameter int unsigned BiasCycles   = 64,
  parameter int unsigned AlignSkip    = 3,
  parameter int unsigned AlignWindow  = 270 * 16,
  parameter int unsigned FineWindow   = 45 * 16,
  parameter int unsigned SettleWindow = 40 * 16,
  parameter int unsigned SettleCycles = 8,
  parameter int unsigned WaitCycles   = 32,
  parameter int unsigned WaitStep     = 12 * 16,
  parameter int unsigned RailCycles   = 64
) (
  input  logic                         clk,
  input  logic                         rst_n,

  input  logic                         warm_start,
  input  logic [5:0]                   band_stored,
  input  logic [7:0]                   fine_stored,
  input  logic [14:0]                  en_slow_stored,
  input  logic [14:0]                  en_fast_stored,
  input  logic [TimeWidth-1:0]         slow_period_stored,
  input  logic [StepWidth-1:0]         step_stored,
  input  logic [9:0]                   fine_gain_stored,

  input  logic signed [ErrorWidth-1:0] error,
  input  logic                         error_valid,
  input  logic                         error_timeout,
  input  logic                         ref_lost,
  input  logic                         fine_railed,

  input  logic                         place_request,
  output logic                         placing,

  output logic                         band_start,
  input  logic                         band_done,
  output logic                         band_abort,
  input  logic [5:0]                   band_found,

  output logic                         cal_start,
  input  logic                         cal_done,
  input  logic [14:0]                  en_slow_found,
  input  logic [14:0]                  en_fast_found,
  input  logic [TimeWidth-1:0]         slow_period_found,
  input  logic [StepWidth-1:0]         step_found,

  output logic                         gain_start,
  input  logic                         gain_done,
  output logic                         gain_abort,
  input  logic [9:0]                   fine_gain_found,

  output logic                         gains_start,
  input  logic                         gains_ready,

  output pll_state_e                   state,
  output logic [5:0]                   band,
  output logic [14:0]                  en_slow,
  output logic [14:0]                  en_fast,
  output logic [TimeWidth-1:0]         slow_period,
  output logic [StepWidth-1:0]         step,
  output logic [9:0]                   fine_gain,
  output logic                         integrator_preset,
  output logic [7:0]                   integrator_code,
  output logic                         filter_run,
  output logic                         filter_acquire,
  output logic                         filter_sign_only,
  output logic                         swallow,
  output logic                         tdc_rearm
);

  localparam int unsigned RearmLead      = 3;
  localparam int unsigned RegularResults = 4;

  pll_state_e state_q, state_d;

  logic [6:0]                  bias_count_q;
  logic [1:0]                  skip_q;
  logic [3:0]                  swallows_left_q;
  logic [3:0]                  swallows_needed;
  logic                        bias_first;
  logic                        swallow_q;
  logic [3:0]                  settled_q;
  logic [5:0]                  band_q;
  logic [14:0]                 en_slow_q, en_fast_q;
  logic [TimeWidth-1:0]        slow_period_q;
  logic [StepWidth-1:0]        step_q;
  logic [9:0]                  fine_gain_q;
  logic [ErrorWidth-1:0]       magnitude;
  logic                        bias_over, aligned, settled_now;
  logic                        gains_start_q;
  logic                        band_running_q, gain_complete_q;
  logic [2:0]                  results_q;
  logic                        regular;

  // Band that cannot reach lock
  // A band search that ends on a band whose fine range misses the target
  // leaves ACQ with the integrator clamped at one end for good. When the lock
  // code lies inside the range, the phase error turns once the code is at an
  // end and the integrator leaves the clamp, so a clamp held for RailCycles
  // sends the loop back to band search.
  localparam int unsigned RailWidth = $clog2(RailCycles);
  logic [RailWidth-1:0]        rail_count_q;
  logic                        rail_over;

  assign rail_over = state_q == StAcq && fine_railed && rail_count_q == RailWidth'(RailCycles - 1);

  assign magnitude   = abs_error(error);
  assign bias_over   = bias_count_q == 7'(BiasCycles - 1);
  assign bias_first  = bias_count_q == '0;
  assign aligned     = error_valid && !error_timeout && magnitude <= ErrorWidth'(AlignWindow);
  assign settled_now = error_valid && magnitude < ErrorWidth'(SettleWindow)
                       && settled_q == 4'(SettleCycles - 1);

  // done toggling regularly, counted from the release of the re-arm
  // A warm start needs no results to leave BIAS, because ALIGN itself goes to
  // HOLD while the reference is missing.
  assign regular = warm_start || results_q == 3'(RegularResults);

  // Swallows that bring one reading inside the window
  // Each swallow adds 500 ps to the error, so the count is the least n with
  // error + n * 500 ps inside +-AlignWindow, modulo the 16 swallows of a
  // reference period. The window is wider than half a swallow, so a reading
  // near its edge never calls for one swallow too many.
  localparam int signed SwallowStep = 500 * 16;
  localparam int signed AlignBias   = 9 * SwallowStep;

  // Drift over a run of swallows
  // Far off frequency the phase moves by tens of ps a cycle, so a run of 14 or
  // 15 swallows lands far outside the window and the next run does the same.
  // The first reading after each run gives the move that the run did not make,
  // and the next run counts it in. A reading that the drift alone will carry
  // into the window calls for no swallow, and ALIGN waits for the next one.
  localparam int signed PeriodSpan = 16 * SwallowStep;

  // Bound on a wait
  // The estimate is not measured again while ALIGN waits, so a phase that has
  // stopped moving would hold ALIGN outside the window for good. We drop the
  // estimate when a reading has not moved WaitStep toward the window since the
  // one before, or when the wait has lasted WaitCycles, and the next reading
  // is then aimed without drift. A wait that the drift justifies lasts no
  // longer than the run that measured it (15 swallows and the skipped results).
  localparam int unsigned                  WaitWidth = $clog2(WaitCycles);
  localparam logic signed [ErrorWidth-1:0] WaitLeast = ErrorWidth'(WaitStep);

  logic signed [ErrorWidth-1:0] align_base_q, align_drift_q, drift_now, aimed;
  logic signed [ErrorWidth-1:0] swallows_error;
  logic                         align_check_q;
  logic signed [ErrorWidth-1:0] wait_move;
  logic                         waiting_q, wait_stall, wait_over;
  logic [WaitWidth-1:0]         wait_count_q;

  function automatic logic signed [ErrorWidth-1:0] wrap_error(input logic signed [ErrorWidth+1:0] value);
    if (value >= (ErrorWidth+2)'(PeriodSpan / 2)) return ErrorWidth'(value - (ErrorWidth+2)'(PeriodSpan));
    if (value < -(ErrorWidth+2)'(PeriodSpan / 2)) return ErrorWidth'(value + (ErrorWidth+2)'(PeriodSpan));
    return ErrorWidth'(value);
  endfunction

  assign drift_now = align_check_q
                     ? wrap_error({{2{error[ErrorWidth-1]}}, error} - {{2{align_base_q[ErrorWidth-1]}}, align_base_q})
                     : align_drift_q;
  assign aimed     = wrap_error({{2{error[ErrorWidth-1]}}, error} + {{2{drift_now[ErrorWidth-1]}}, drift_now});

  // Placement clear of the time-out zone
  // A Stop later than the TDC's time-out (about 4.3 to 6.5 ns after Start)
  // gives no phase, and the zone spans up to about 4 ns below the lock point.
  // While the readings are time-outs, runs of PlaceSwallows (half a reference
  // period) move the phase past it, and the first measured reading ends the
  // placement. The engine then measures its window again from there, so the
  // landing needs no aim, and a drift that takes the phase back into the zone
  // only brings another placement.
  localparam int unsigned PlaceSwallows = 8;

  logic placing_q;

  logic signed [ErrorWidth+1:0] swallow_distance;

  assign swallow_distance = (ErrorWidth+2)'(AlignBias) - (ErrorWidth+2)'(AlignWindow)
                            - {{2{aimed[ErrorWidth-1]}}, aimed};
  // where the run of swallows would land without the drift
  assign swallows_error = wrap_error({{2{error[ErrorWidth-1]}}, error}
                                     + (ErrorWidth+2)'(swallows_needed) * (ErrorWidth+2)'(SwallowStep));

  // The landing of a run is needed only at its first reading, so a wait keeps
  // its last reading in the same register. A move across the +-4 ns wrap is
  // not unwrapped, and the cycle count still bounds such a wait.
  assign wait_move  = error - align_base_q;
  assign wait_stall = align_drift_q < 0 ? wait_move > -WaitLeast : wait_move < WaitLeast;
  assign wait_over  = waiting_q
                      && (wait_count_q == WaitWidth'(WaitCycles - 1) || (error_valid && wait_stall));

  always_comb begin
    swallows_needed = '0;
    for (int count = 0; count <= 16; count++) begin
      if (swallow_distance > (ErrorWidth+2)'(count * SwallowStep)) swallows_needed = 4'(count + 8);
    end
  end

  // Next state
  always_comb begin
    state_d = state_q;
    case (state_q)
      StBias: begin
        if (bias_over && regular && warm_start) begin
          state_d = StAlign;
        end else if (bias_over && regular) begin
          state_d = StBand;
        end
      end
      StBand:  if (band_done && !ref_lost) state_d = StCal;
      StCal:   if (cal_done) state_d = StGain;
      StGain: begin
        if (ref_lost) begin
          state_d = StBand;
        end else if (gain_done) begin
          state_d = StAlign;
        end
      end
      StAlign: begin
        if (ref_lost) begin
          state_d = StHold;
        end else if (!swallow_q && swallows_left_q == '0 && skip_q == '0 && aligned && gains_ready) begin
          state_d = StAcq;
        end
      end
      StAcq: begin
        if (ref_lost) begin
          state_d = StHold;
        end else if (rail_over) begin
          state_d = StBand;
        end else if (settled_now) begin
          state_d = StTrack;
        end
      end
      StTrack: if (ref_lost) state_d = StHold;
      StHold:  if (!ref_lost) state_d = StAlign;
      default: state_d = StBias;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q       <= StBias;
      bias_count_q  <= '0;
      skip_q          <= '0;
      swallows_left_q <= '0;
      swallow_q       <= 1'b0;
      align_base_q    <= '0;
      align_drift_q   <= '0;
      align_check_q   <= 1'b0;
      waiting_q       <= 1'b0;
      wait_count_q    <= '0;
      settled_q     <= '0;
      band_q        <= '0;
      en_slow_q     <= '0;
      en_fast_q     <= '0;
      slow_period_q <= '0;
      step_q        <= '0;
      fine_gain_q   <= '0;
      gains_start_q <= 1'b0;
      band_running_q  <= 1'b0;
      gain_complete_q <= 1'b0;
      results_q       <= '0;
      placing_q       <= 1'b0;
      rail_count_q    <= '0;
    end else begin
      state_q       <= state_d;
      rail_count_q  <= state_q == StAcq && fine_railed && !rail_over ? rail_count_q + 1'b1 : '0;
      swallow_q     <= 1'b0;
      // A drift estimate holds for one stay in ALIGN only
      if (state_q != StAlign || ref_lost) begin
        align_drift_q <= '0;
        align_check_q <= 1'b0;
        waiting_q     <= 1'b0;
      end
      wait_count_q <= waiting_q ? wait_count_q + 1'b1 : '0;
      gains_start_q <= state_q == StGain && gain_done;

      case (state_q)
        // Stored set followed during bias
        // The loop terms and gains are worked out from it while the bias
        // settles, so a warm start finds them ready at alignment.
        StBias: begin
          if (!bias_over) bias_count_q <= bias_count_q + 7'd1;
          if (tdc_rearm || ref_lost) begin
            results_q <= '0;
          end else if (error_valid && results_q != 3'(RegularResults)) begin
            results_q <= results_q + 3'd1;
          end
          gain_complete_q <= warm_start;
          band_q        <= band_stored;
          en_slow_q     <= en_slow_stored;
          en_fast_q     <= en_fast_stored;
          slow_period_q <= slow_period_stored;
          step_q        <= step_stored;
          fine_gain_q   <= fine_gain_stored;
        end

        // The search waits while the reference is missing and starts again from
        // the top when it returns
        StBand: begin
          if (ref_lost) begin
            band_running_q <= 1'b0;
          end else if (band_start) begin
            band_running_q <= 1'b1;
          end
          if (band_done) band_q <= band_found;
        end

        StCal: begin
          if (cal_done) begin
            en_slow_q     <= en_slow_found;
            en_fast_q     <= en_fast_found;
            slow_period_q <= slow_period_found;
            step_q        <= step_found;
          end
        end

        StGain: begin
          if (gain_done) begin
            fine_gain_q     <= fine_gain_found;
            gain_complete_q <= 1'b1;
          end
          band_running_q <= 1'b0;
        end

        // Every swallow of one reading on consecutive cycles, then the stale
        // results are skipped
        // Results are counted, not cycles, because a Stop ahead of Start makes
        // the TDC miss every other Start. The skip covers the results of the
        // Stops up to the one that opens the last swallowed period (three with
        // the two-cycle result latency), and results during the swallows are
        // all stale.
        StAlign: begin
          if (ref_lost) begin
            swallows_left_q <= '0;
          end else if (swallows_left_q != '0) begin
            swallow_q       <= 1'b1;
            swallows_left_q <= swallows_left_q - 4'd1;
            skip_q          <= 2'(AlignSkip);
          end else if (skip_q != '0) begin
            if (error_valid) skip_q <= skip_q - 2'd1;
          end else if (error_valid && error_timeout) begin
            // A time-out reading only says that Stop came later than the
            // time-out, somewhere in the zone below the lock point, so it is
            // no phase to aim from or to measure drift by. One swallow moves
            // the phase up by less than the window, and the first measured
            // reading then lies within a swallow above the zone.
            swallow_q       <= 1'b1;
            skip_q          <= 2'(AlignSkip);
            align_check_q   <= 1'b0;
            waiting_q       <= 1'b0;
          end else if (error_valid && !aligned && swallows_needed != '0) begin
            swallow_q       <= 1'b1;
            swallows_left_q <= swallows_needed - 4'd1;
            skip_q          <= 2'(AlignSkip);
            align_base_q    <= swallows_error;
            align_drift_q   <= drift_now;
            align_check_q   <= 1'b1;
            waiting_q       <= 1'b0;
          end else if (wait_over) begin
            align_drift_q   <= '0;
            align_check_q   <= 1'b0;
            waiting_q       <= 1'b0;
          end else if (error_valid) begin
            align_drift_q   <= drift_now;
            align_check_q   <= 1'b0;
            align_base_q    <= error;
            waiting_q       <= !aligned;
          end
          settled_q    <= '0;
        end

        StAcq: begin
          if (error_valid) begin
            settled_q <= magnitude < ErrorWidth'(SettleWindow) ? settled_q + 4'd1 : '0;
          end
        end

        StHold: begin
          skip_q          <= '0;
          swallows_left_q <= '0;
        end

        default: ;
      endcase

      // Placement, during BAND and GAIN only
      if ((state_q != StBand && state_q != StGain) || state_d != state_q || ref_lost) begin
        placing_q <= 1'b0;
        if (state_q != StAlign) begin
          swallows_left_q <= '0;
          skip_q          <= '0;
        end
      end else if (placing_q) begin
        if (swallows_left_q != '0) begin
          swallow_q       <= 1'b1;
          swallows_left_q <= swallows_left_q - 4'd1;
          skip_q          <= 2'(AlignSkip);
        end else if (skip_q != '0) begin
          if (error_valid) skip_q <= skip_q - 2'd1;
        end else if (error_valid && error_timeout) begin
          swallow_q       <= 1'b1;
          swallows_left_q <= 4'(PlaceSwallows - 1);
          skip_q          <= 2'(AlignSkip);
        end else if (error_valid) begin
          placing_q <= 1'b0;
        end
      end else if (place_request) begin
        placing_q <= 1'b1;
      end
    end
  end

  // Engine starts and the integrator preset
  // After the gain step the scaling starts a cycle after the fine gain is
  // loaded. During bias it starts on the stored gain, on the first cycle and
  // again whenever the stored gain is rewritten.
  assign band_start        = state_q == StBand && !band_running_q && !ref_lost;
  assign band_abort        = state_q == StBand && ref_lost;
  assign gain_abort        = state_q == StGain && ref_lost;
  assign cal_start         = state_q == StBand && state_d == StCal;
  assign gain_start        = state_q == StCal && cal_done;
  assign gains_start       = gains_start_q
                             || (state_q == StBias && (bias_first || fine_gain_q != fine_gain_stored));
  // The band search always runs at the stored fine code, also after a restart from GAIN or ACQ
  assign integrator_preset = (state_q == StBias && state_d != StBias)
                             || ((state_q == StGain || state_q == StAcq) && state_d == StBand);
  assign integrator_code   = fine_stored;

  // Loop filter control
  assign filter_run     = state_q == StAcq || state_q == StTrack;
  assign filter_acquire = state_q == StAcq;
  // The window decision comes from the registered error, one cycle older than
  // the counts the filter integrates, because the filter takes the counts
  // directly.
  assign filter_sign_only = state_q == StAcq && magnitude > ErrorWidth'(FineWindow);

  assign state       = state_q;
  assign band        = band_q;
  assign en_slow     = en_slow_q;
  assign en_fast     = en_fast_q;
  // Stored set passed straight through during bias
  assign slow_period = state_q == StBias ? slow_period_stored : slow_period_q;
  assign step        = state_q == StBias ? step_stored : step_q;
  assign fine_gain   = state_q == StBias ? fine_gain_stored : fine_gain_q;
  assign swallow     = swallow_q;
  assign placing     = placing_q || place_request;
  // The TDC is released a few cycles before the bias has settled so that the
  // first result is through the capture and error registers when alignment
  // starts. Those early results drive nothing but the error register.
  assign tdc_rearm   = state_q == StBias
                       && (bias_first || 8'(bias_count_q) + 8'(RearmLead) < 8'(BiasCycles));

`ifndef SYNTHESIS
  always @(posedge clk) begin
    // HOLD is entered only from ALIGN, ACQ and TRACK, all after GAIN
    if (state_q == StHold) begin
      assert (gain_complete_q) else $error("HOLD before the gain step has completed");
    end
    if (swallow_q) begin
      assert ((state_q == StAlign || placing_q) && skip_q == 2'(AlignSkip))
        else $error("swallow outside alignment and placement");
    end
  end
`endif

endmodule
