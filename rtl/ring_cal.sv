// Ring calibration. The first windows, SizeCycles long, set the enabled count,
// switching one buffer on or off in both rings at a time until the slow ring
// runs as near the target period as the count allows. Then 15 windows of
// WindowCycles cycles each toggle one buffer in both rings
// around that base, so every ring has 16 measured candidate sets, and a search
// over all pairs picks the slow and fast sets whose measured difference lies
// nearest the target step, skipping any set that leaves a stage without a
// buffer. When no pair comes within the tolerance, the enabled counts move once
// in opposite directions and the toggle windows run again; a second miss raises
// fail with the closest pair kept. The chosen sets are counted once more over a
// long window of FinalCycles cycles for the stored Ts and tres, and the beat
// check state takes its result from a fixed internal source that returns the
// count-based step unchanged, because the TDC has no coincidence output yet.
module ring_cal
  import pll_pkg::*;
#(
  parameter int unsigned SizeCycles    = 2,
  parameter int unsigned WindowCycles  = 4,
  parameter int unsigned FinalCycles   = 16,
  parameter int unsigned TargetStep    = 120,
  parameter int unsigned StepTolerance = 40,
  parameter int unsigned TargetPeriod  = 3840,
  parameter int unsigned MinEnabled    = 6,
  parameter int unsigned MaxEnabled    = 14
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic [14:0]            slow_default,
  input  logic [14:0]            fast_default,
  input  logic                   result_valid,
  input  logic [9:0]             slow_count,
  input  logic [9:0]             fast_count,
  output logic                   tdc_mode,
  output logic                   tdc_rearm,
  output logic [14:0]            en_slow,
  output logic [14:0]            en_fast,
  output logic [14:0]            slow_chosen,
  output logic [14:0]            fast_chosen,
  output logic                   done,
  output logic                   fail,
  output logic [TimeWidth-1:0]   slow_period,
  output logic [StepWidth-1:0]   step,
  output logic                   active
);

  // Window lengths in 1/16 ps, doubled for the half-count rounding
  localparam int unsigned DoubleSize   = 2 * SizeCycles * 8000 * 16;
  localparam int unsigned DoubleWindow = 2 * WindowCycles * 8000 * 16;
  localparam int unsigned DoubleFinal  = 2 * FinalCycles * 8000 * 16;
  localparam int unsigned DividendWidth = 22;
  // Quotient bits above the 16th are zero for any period below 4 ns, so the
  // dividers skip them and finish in 4 cycles, inside the 5 cycles of a short
  // window. A count too small for that is held at the largest period.
  localparam int unsigned QuotientWidth = 16;
  localparam int unsigned SkippedBits   = DividendWidth - QuotientWidth;
  localparam int unsigned Buffers = 15;
  localparam int unsigned Candidates = Buffers + 1;
  localparam int unsigned MissWidth = TimeWidth + 2;
  localparam logic [TimeWidth-1:0] PeriodMax = '1;
  localparam logic [4:0] FinalWindow = 5'd16;
  localparam logic [4:0] SizeWindow = 5'd17;

  typedef enum logic [3:0] {
    Idle,
    Rearm,
    Count,
    Gap,
    SizeWait,
    SizeStep,
    SizeDecide,
    Drain,
    Search,
    Check,
    Build,
    Beat,
    Finish
  } cal_state_e;

  cal_state_e state_q, state_d;

  logic [4:0]  window_q;
  logic [3:0]  cycle_q;
  logic        final_q;
  logic        sizing_q;

  // Outstanding window result
  logic        expect_q, pending_q;
  logic [1:0]  expect_age_q;
  logic [4:0]  expect_window_q;
  logic        result_taken;

  logic [14:0] slow_base_q, fast_base_q;
  logic [14:0] slow_chosen_q, fast_chosen_q;
  logic [TimeWidth-1:0] slow_candidate_q [Candidates];
  logic [TimeWidth-1:0] fast_candidate_q [Candidates];
  logic        attempt_q;
  logic        fail_q, timeout_q;

  logic signed [MissWidth-1:0] best_miss_q;
  logic [3:0]                  best_slow_q, best_fast_q;

  logic [TimeWidth-1:0]        slow_period_q;
  logic [StepWidth-1:0]        step_q;

  // Period dividers
  logic                     divide_start;
  logic [4:0]               divide_window_q;
  logic [DividendWidth-1:0] dividend;
  logic                     slow_overflow_q, fast_overflow_q;
  logic                     slow_divider_valid, fast_divider_valid;
  logic                     slow_divider_busy, fast_divider_busy;
  logic [DividendWidth-1:0] slow_quotient, fast_quotient;
  logic [TimeWidth-1:0]     slow_measured, fast_measured;

  seq_divider #(
    .DividendWidth(DividendWidth),
    .DivisorWidth (11),
    .Steps        (4),
    .LeadingZeros (SkippedBits)
  ) u_slow_divider (
    .clk     (clk),
    .rst_n   (rst_n),
    .start   (divide_start),
    .dividend(dividend),
    .divisor ({slow_count, 1'b1}),
    .busy    (slow_divider_busy),
    .valid   (slow_divider_valid),
    .quotient(slow_quotient)
  );

  seq_divider #(
    .DividendWidth(DividendWidth),
    .DivisorWidth (11),
    .Steps        (4),
    .LeadingZeros (SkippedBits)
  ) u_fast_divider (
    .clk     (clk),
    .rst_n   (rst_n),
    .start   (divide_start),
    .dividend(dividend),
    .divisor ({fast_count, 1'b1}),
    .busy    (fast_divider_busy),
    .valid   (fast_divider_valid),
    .quotient(fast_quotient)
  );

  assign dividend = expect_window_q == FinalWindow ? DividendWidth'(DoubleFinal)
                  : expect_window_q == SizeWindow  ? DividendWidth'(DoubleSize)
                  : DividendWidth'(DoubleWindow);

  assign slow_measured = slow_overflow_q || slow_quotient > DividendWidth'(PeriodMax)
                       ? PeriodMax : slow_quotient[TimeWidth-1:0];
  assign fast_measured = fast_overflow_q || fast_quotient > DividendWidth'(PeriodMax)
                       ? PeriodMax : fast_quotient[TimeWidth-1:0];

  // Candidate sets
  // Candidate 0 is the base and candidate k the base with buffer k-1 toggled.
  function automatic logic [14:0] candidate(input logic [14:0] base, input logic [3:0] index);
    return index == 4'd0 ? base : base ^ (15'd1 << (index - 4'd1));
  endfunction

  function automatic logic complete(input logic [14:0] set);
    return |set[4:0] && |set[9:5] && |set[14:10];
  endfunction

  // Enabled count
  // Buffers go off in the order below and come back on in the reverse order, so
  // the three stages lose and regain buffers in turn.
  function automatic logic [3:0] size_position(input int index);
    return 4'((index % 3) * 5 + index / 3);
  endfunction

  function automatic logic [14:0] one_off(input logic [14:0] set);
    for (int index = 0; index < Buffers; index++) begin
      if (set[size_position(index)]) return set & ~(15'd1 << size_position(index));
    end
    return set;
  endfunction

  function automatic logic [14:0] one_on(input logic [14:0] set);
    for (int index = Buffers - 1; index >= 0; index--) begin
      if (!set[size_position(index)]) return set | (15'd1 << size_position(index));
    end
    return set;
  endfunction

  // The search stops where the slow period crosses the target and keeps the
  // nearer of the last two sets. Each step is decided from the count as soon as
  // it lands, and only the crossing waits for the divided periods.
  logic [9:0]           size_count_q;
  logic [22:0]          size_product;
  logic                 size_exact;
  logic [TimeWidth-1:0] size_period_q, size_previous_q;
  logic [14:0]          slow_previous_q, fast_previous_q;
  logic                 size_moved_q, size_adding_q;
  logic [3:0]           slow_enabled, fast_enabled;
  logic                 too_slow, size_crossed, previous_nearer, can_add, can_remove;
  logic [TimeWidth-1:0] size_distance, previous_distance;

  assign slow_enabled      = 4'($countones(slow_base_q));
  assign fast_enabled      = 4'($countones(fast_base_q));
  assign size_product      = 23'({size_count_q, 1'b1}) * 23'(TargetPeriod);
  assign too_slow          = size_product < 23'(DoubleSize);
  assign size_exact        = size_product == 23'(DoubleSize);
  assign size_distance     = size_period_q > TimeWidth'(TargetPeriod) ? size_period_q - TimeWidth'(TargetPeriod)
                                                                      : TimeWidth'(TargetPeriod) - size_period_q;
  assign previous_distance = size_previous_q > TimeWidth'(TargetPeriod)
                           ? size_previous_q - TimeWidth'(TargetPeriod)
                           : TimeWidth'(TargetPeriod) - size_previous_q;
  assign size_crossed      = size_moved_q && too_slow != size_adding_q;
  assign previous_nearer   = previous_distance < size_distance;
  assign can_add           = slow_enabled < 4'(MaxEnabled) && fast_enabled < 4'(MaxEnabled)
                          && one_on(slow_base_q) != slow_base_q;
  assign can_remove        = slow_enabled > 4'(MinEnabled) && fast_enabled > 4'(MinEnabled);

  // Pair search
  // One slow candidate a cycle against all 16 fast candidates at once.
  logic signed [MissWidth-1:0] row_miss [Candidates];
  logic signed [MissWidth-1:0] row_best_miss;
  logic [3:0]                  row_best_fast;
  logic                        row_found;

  function automatic logic signed [MissWidth-1:0] magnitude(input logic signed [MissWidth-1:0] value);
    return value < 0 ? -value : value;
  endfunction

  always_comb begin
    row_found     = 1'b0;
    row_best_miss = '0;
    row_best_fast = '0;
    for (int index = 0; index < Candidates; index++) begin
      row_miss[index] = $signed({2'b00, slow_candidate_q[cycle_q]}) - $signed({2'b00, fast_candidate_q[index]})
                      - MissWidth'(TargetStep);
      if (complete(candidate(fast_base_q, 4'(index)))
          && (!row_found || magnitude(row_miss[index]) < magnitude(row_best_miss))) begin
        row_found     = 1'b1;
        row_best_miss = row_miss[index];
        row_best_fast = 4'(index);
      end
    end
    if (!complete(candidate(slow_base_q, cycle_q))) row_found = 1'b0;
  end

  // Window schedule
  always_comb begin
    if (final_q) begin
      en_slow = slow_chosen_q;
      en_fast = fast_chosen_q;
    end else if (sizing_q) begin
      en_slow = slow_base_q;
      en_fast = fast_base_q;
    end else begin
      en_slow = candidate(slow_base_q, 4'(window_q));
      en_fast = candidate(fast_base_q, 4'(window_q));
    end
  end

  logic [3:0] window_last;

  assign window_last  = final_q ? 4'(FinalCycles - 1) : sizing_q ? 4'(SizeCycles - 1) : 4'(WindowCycles - 1);
  assign tdc_mode     = state_q == Count;
  assign tdc_rearm    = state_q == Rearm;
  assign result_taken = expect_q && (result_valid || expect_age_q == 2'd3);
  assign divide_start = result_taken;

  // Beat check source
  // The TDC cannot report ring coincidences yet, so this source hands back the
  // count-based step and the beat check accepts it as it stands.
  logic                 beat_ready;
  logic [StepWidth-1:0] beat_step;

  assign beat_ready = 1'b1;
  assign beat_step  = step_q;

  // Sequence
  logic drained, best_near;

  assign drained   = !expect_q && !pending_q;
  assign best_near = magnitude(best_miss_q) <= MissWidth'(StepTolerance);

  always_comb begin
    state_d = state_q;
    case (state_q)
      Idle:   if (start) state_d = Rearm;
      Rearm:  state_d = Count;
      Count:  if (cycle_q == window_last) state_d = Gap;
      Gap: begin
        if (sizing_q) begin
          state_d = SizeWait;
        end else if (final_q || window_q == 5'd15) begin
          state_d = Drain;
        end else begin
          state_d = Count;
        end
      end
      SizeWait:   if (!expect_q) state_d = SizeStep;
      SizeStep: begin
        if (size_crossed) begin
          state_d = SizeDecide;
        end else begin
          state_d = Count;
        end
      end
      SizeDecide: if (drained) state_d = Count;
      Drain: begin
        if (drained && final_q) begin
          state_d = Beat;
        end else if (drained) begin
          state_d = Search;
        end
      end
      Search: if (cycle_q == 4'(Candidates - 1)) state_d = Check;
      Check: begin
        if (best_near || attempt_q) begin
          state_d = Build;
        end else begin
          state_d = Count;
        end
      end
      Build:  state_d = Count;
      Beat:   if (beat_ready) state_d = Finish;
      Finish: state_d = Idle;
      default: state_d = Idle;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q         <= Idle;
      window_q        <= '0;
      cycle_q         <= '0;
      final_q         <= 1'b0;
      sizing_q        <= 1'b0;
      size_moved_q    <= 1'b0;
      size_adding_q   <= 1'b0;
      size_count_q    <= '0;
      size_period_q   <= '0;
      size_previous_q <= '0;
      slow_previous_q <= '0;
      fast_previous_q <= '0;
      expect_q        <= 1'b0;
      pending_q       <= 1'b0;
      expect_age_q    <= '0;
      expect_window_q <= '0;
      divide_window_q <= '0;
      slow_overflow_q <= 1'b0;
      fast_overflow_q <= 1'b0;
      slow_chosen_q   <= '0;
      fast_chosen_q   <= '0;
      slow_base_q     <= '0;
      fast_base_q     <= '0;
      attempt_q       <= 1'b0;
      fail_q          <= 1'b0;
      timeout_q       <= 1'b0;
      best_miss_q     <= '0;
      best_slow_q     <= '0;
      best_fast_q     <= '0;
      slow_period_q   <= '0;
      step_q          <= '0;
      for (int index = 0; index < Candidates; index++) begin
        slow_candidate_q[index] <= '0;
        fast_candidate_q[index] <= '0;
      end
    end else begin
      state_q <= state_d;

      case (state_q)
        Idle: begin
          window_q  <= '0;
          cycle_q   <= '0;
          final_q   <= 1'b0;
          attempt_q <= 1'b0;
          timeout_q <= 1'b0;
          if (start) begin
            fail_q       <= 1'b0;
            slow_base_q  <= slow_default;
            fast_base_q  <= fast_default;
            sizing_q     <= 1'b1;
            size_moved_q <= 1'b0;
          end
        end

        Count: begin
          cycle_q <= cycle_q + 4'd1;
          if (cycle_q == window_last) cycle_q <= '0;
        end

        Gap: begin
          expect_window_q <= final_q ? FinalWindow : sizing_q ? SizeWindow : window_q;
          if (!final_q && !sizing_q && window_q != 5'd15) window_q <= window_q + 5'd1;
        end

        // A crossing is settled in SizeDecide
        SizeStep: begin
          if (!size_crossed) begin
            if (size_exact) begin
              sizing_q <= 1'b0;
            end else if (too_slow ? can_add : can_remove) begin
              slow_previous_q <= slow_base_q;
              fast_previous_q <= fast_base_q;
              size_moved_q    <= 1'b1;
              size_adding_q   <= too_slow;
              // Both rings switch the same position.
              if (too_slow) begin
                slow_base_q <= one_on(slow_base_q);
                fast_base_q <= fast_base_q | (one_on(slow_base_q) ^ slow_base_q);
              end else begin
                slow_base_q <= one_off(slow_base_q);
                fast_base_q <= fast_base_q & ~(one_off(slow_base_q) ^ slow_base_q);
              end
            end else begin
              sizing_q <= 1'b0;
            end
          end
        end

        SizeDecide: begin
          if (drained) begin
            if (previous_nearer) begin
              slow_base_q <= slow_previous_q;
              fast_base_q <= fast_previous_q;
            end
            sizing_q <= 1'b0;
          end
        end

        Drain: begin
          cycle_q     <= '0;
          best_miss_q <= {1'b0, {(MissWidth - 1){1'b1}}};
        end

        Search: begin
          cycle_q <= cycle_q + 4'd1;
          if (row_found && magnitude(row_best_miss) < magnitude(best_miss_q)) begin
            best_miss_q <= row_best_miss;
            best_slow_q <= cycle_q;
            best_fast_q <= row_best_fast;
          end
        end

        Check: begin
          cycle_q  <= '0;
          window_q <= '0;
          if (!best_near) begin
            if (attempt_q) begin
              fail_q <= 1'b1;
            end else begin
              // A step too small makes the slow ring slower and the fast ring
              // faster, a step too large the other way round.
              attempt_q <= 1'b1;
              if (best_miss_q < 0) begin
                if ($countones(slow_base_q) > MinEnabled) slow_base_q <= one_off(slow_base_q);
                if ($countones(fast_base_q) < MaxEnabled) fast_base_q <= one_on(fast_base_q);
              end else begin
                if ($countones(slow_base_q) < MaxEnabled) slow_base_q <= one_on(slow_base_q);
                if ($countones(fast_base_q) > MinEnabled) fast_base_q <= one_off(fast_base_q);
              end
            end
          end
        end

        Build: begin
          slow_chosen_q <= candidate(slow_base_q, best_slow_q);
          fast_chosen_q <= candidate(fast_base_q, best_fast_q);
          final_q       <= 1'b1;
          cycle_q       <= '0;
        end

        Beat: begin
          if (beat_ready) step_q <= beat_step;
        end

        Finish: begin
          if (timeout_q) fail_q <= 1'b1;
        end

        default: ;
      endcase

      // Window results, one outstanding at a time
      if (state_q == Gap) begin
        expect_q     <= 1'b1;
        expect_age_q <= '0;
      end else if (result_taken) begin
        expect_q <= 1'b0;
      end else if (expect_q) begin
        expect_age_q <= expect_age_q + 2'd1;
      end

      if (result_taken) begin
        pending_q       <= 1'b1;
        if (expect_window_q == SizeWindow) size_count_q <= slow_count;
        divide_window_q <= expect_window_q;
        slow_overflow_q <= {1'b0, slow_count, 1'b1} <= 12'(dividend >> QuotientWidth);
        fast_overflow_q <= {1'b0, fast_count, 1'b1} <= 12'(dividend >> QuotientWidth);
        if (!result_valid) timeout_q <= 1'b1;
      end else if (slow_divider_valid) begin
        pending_q <= 1'b0;
      end

      // Periods as they arrive
      if (slow_divider_valid) begin
        if (divide_window_q == SizeWindow) begin
          size_previous_q <= size_period_q;
          size_period_q   <= slow_measured;
        end else if (divide_window_q == FinalWindow) begin
          slow_period_q <= slow_measured;
          step_q <= slow_measured > fast_measured ? StepWidth'(slow_measured - fast_measured) : '0;
        end else begin
          slow_candidate_q[divide_window_q[3:0]] <= slow_measured;
          fast_candidate_q[divide_window_q[3:0]] <= fast_measured;
        end
      end
    end
  end

  assign slow_chosen = slow_chosen_q;
  assign fast_chosen = fast_chosen_q;
  assign done        = state_q == Finish;
  // Nothing changes in Idle, so the clock can stop there
  assign active      = start || state_q != Idle;
  assign fail        = fail_q;
  assign slow_period = slow_period_q;
  assign step        = step_q;

`ifndef SYNTHESIS
  // Counts must stay inside the 10-bit counters
  always @(posedge clk) begin
    if (result_taken && result_valid) begin
      assert (slow_count != 10'h3FF && fast_count != 10'h3FF)
        else $error("calibration count at the counter limit");
    end
    if (divide_start) begin
      assert (!slow_divider_busy && !fast_divider_busy) else $error("window result before the last division ended");
    end
    if (slow_divider_valid) begin
      assert (fast_divider_valid) else $error("period dividers out of step");
    end
    if (state_q == Count && cycle_q == '0) begin
      assert (!expect_q || expect_age_q < 2'd3) else $error("window result overdue");
    end
    if (state_q == Build) begin
      assert (best_near || attempt_q) else $error("built a pair outside the tolerance on the first try");
    end
  end
`endif

endmodule
