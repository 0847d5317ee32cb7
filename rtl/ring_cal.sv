// Ring calibration. Short windows first set the enabled count so that the slow
// ring runs near the target period, then 15 windows toggle one buffer in both
// rings, and a running best keeps the slow and fast candidates whose difference
// lies nearest the target step, skipping sets that leave a stage without a
// buffer. A miss beyond the tolerance moves the counts once and runs the toggles
// again, a second miss raises fail, and the chosen sets are then counted over
// FinalCycles cycles for the stored Ts and tres.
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
    Check,
    Build,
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

  // Running best
  // Each candidate k that lands is paired with those before it, its slow set
  // against fast sets 0 to k and its fast set against slow sets 0 to k-1, eight
  // pairs a cycle in four parts. A part passes five register stages (operands,
  // misses, three halvings) before it meets the best, so the best is complete
  // nine edges after the last candidate lands. The halvings keep the left lane
  // on a tie and the best then compares slow and fast index, which keeps the
  // pair that a search in index order would.
  localparam int unsigned Lanes = 8;
  localparam int unsigned SizeWidth = MissWidth - 1;

  typedef struct packed {
    logic                 valid;
    logic [SizeWidth-1:0] size;
    logic                 negative;
    logic [2:0]           lane;
  } lane_t;

  typedef struct packed {
    logic                 valid;
    logic [SizeWidth-1:0] size;
    logic [3:0]           slow_index;
    logic [3:0]           fast_index;
    logic                 negative;
  } pair_t;

  function automatic lane_t left_unless_nearer(input lane_t left, input lane_t right);
    if (right.valid && (!left.valid || right.size < left.size)) return right;
    return left;
  endfunction

  logic [TimeWidth-1:0] new_slow_q, new_fast_q;
  logic [3:0]           scan_index_q;
  logic [1:0]           scan_part_q;
  logic                 scanning_q, landed;

  assign landed = slow_divider_valid && divide_window_q < FinalWindow;

  // Parts of the candidate that landed last
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      scan_index_q <= '0;
      scan_part_q  <= '0;
      scanning_q   <= 1'b0;
    end else if (landed) begin
      scan_index_q <= divide_window_q[3:0];
      scan_part_q  <= '0;
      scanning_q   <= 1'b1;
    end else if (scanning_q) begin
      scan_part_q <= scan_part_q + 2'd1;
      if (scan_part_q == 2'd3) scanning_q <= 1'b0;
    end
  end

  // The pipeline's data registers have no reset, because a stage's full flag
  // qualifies its data and the reset net already reaches every flop.
  always_ff @(posedge clk) begin
    if (landed) begin
      new_slow_q <= slow_measured;
      new_fast_q <= fast_measured;
    end
  end

  // Operands
  logic [TimeWidth-1:0] operand_q [Lanes];
  logic [TimeWidth-1:0] scalar_q;
  logic [Lanes-1:0]     operand_valid;
  logic [Lanes-1:0]     operand_valid_q;
  logic [3:0]           operand_index_q;
  logic [1:0]           operand_part_q;
  logic                 operands_full_q;

  always_comb begin
    for (int lane = 0; lane < Lanes; lane++) begin
      logic [3:0] other;
      other = 4'(lane) + (scan_part_q[0] ? 4'd8 : 4'd0);
      operand_valid[lane] = scan_part_q[1]
                          ? other < scan_index_q && complete(candidate(slow_base_q, other))
                            && complete(candidate(fast_base_q, scan_index_q))
                          : other <= scan_index_q && complete(candidate(slow_base_q, scan_index_q))
                            && complete(candidate(fast_base_q, other));
    end
  end

  always_ff @(posedge clk) begin
    if (scanning_q) begin
      for (int lane = 0; lane < Lanes; lane++) begin
        case (scan_part_q)
          2'd0:    operand_q[lane] <= fast_candidate_q[lane];
          2'd1:    operand_q[lane] <= fast_candidate_q[lane + 8];
          2'd2:    operand_q[lane] <= slow_candidate_q[lane];
          default: operand_q[lane] <= slow_candidate_q[lane + 8];
        endcase
      end
      scalar_q        <= scan_part_q[1] ? new_fast_q : new_slow_q;
      operand_valid_q <= operand_valid;
      operand_index_q <= scan_index_q;
      operand_part_q  <= scan_part_q;
    end
  end

  // Misses
  // A row's miss is new slow - fast - target and a column's slow - new fast -
  // target, so one sum of operand - scalar and a signed target serves both,
  // with the row's sign turned round.
  logic signed [MissWidth-1:0] sum_q [Lanes];
  logic [Lanes-1:0]            sum_valid_q;
  logic [3:0]                  sum_index_q;
  logic [1:0]                  sum_part_q;
  logic                        sums_full_q;

  always_ff @(posedge clk) begin
    if (operands_full_q) begin
      for (int lane = 0; lane < Lanes; lane++) begin
        sum_q[lane] <= $signed({2'b00, operand_q[lane]}) - $signed({2'b00, scalar_q})
                       + (operand_part_q[1] ? -MissWidth'(TargetStep) : MissWidth'(TargetStep));
      end
      sum_valid_q <= operand_valid_q;
      sum_index_q <= operand_index_q;
      sum_part_q  <= operand_part_q;
    end
  end

  // Eight lanes to one, one compare a stage
  lane_t sum_lane [Lanes];
  lane_t half_q [Lanes/2];
  lane_t quarter_q [Lanes/4];
  lane_t part_q;
  logic [3:0] half_index_q, quarter_index_q, part_index_q;
  logic [1:0] half_part_q, quarter_part_q, part_part_q;
  logic       halves_full_q, quarters_full_q, part_full_q;

  always_comb begin
    for (int lane = 0; lane < Lanes; lane++) begin
      sum_lane[lane] = {sum_valid_q[lane], SizeWidth'(sum_q[lane] < 0 ? -sum_q[lane] : sum_q[lane]),
                        sum_part_q[1] ? sum_q[lane] < 0 : sum_q[lane] > 0, 3'(lane)};
    end
  end

  always_ff @(posedge clk) begin
    if (sums_full_q) begin
      for (int half = 0; half < Lanes / 2; half++) begin
        half_q[half] <= left_unless_nearer(sum_lane[2 * half], sum_lane[2 * half + 1]);
      end
      half_index_q <= sum_index_q;
      half_part_q  <= sum_part_q;
    end
    if (halves_full_q) begin
      for (int quarter = 0; quarter < Lanes / 4; quarter++) begin
        quarter_q[quarter] <= left_unless_nearer(half_q[2 * quarter], half_q[2 * quarter + 1]);
      end
      quarter_index_q <= half_index_q;
      quarter_part_q  <= half_part_q;
    end
    if (quarters_full_q) begin
      part_q       <= left_unless_nearer(quarter_q[0], quarter_q[1]);
      part_index_q <= quarter_index_q;
      part_part_q  <= quarter_part_q;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      operands_full_q <= 1'b0;
      sums_full_q     <= 1'b0;
      halves_full_q   <= 1'b0;
      quarters_full_q <= 1'b0;
      part_full_q     <= 1'b0;
    end else begin
      operands_full_q <= scanning_q;
      sums_full_q     <= operands_full_q;
      halves_full_q   <= sums_full_q;
      quarters_full_q <= halves_full_q;
      part_full_q     <= quarters_full_q;
    end
  end

  // Best of the round
  pair_t part_pair, best_q;
  logic [3:0] part_other;

  assign part_other = 4'(part_q.lane) + (part_part_q[0] ? 4'd8 : 4'd0);
  assign part_pair  = {part_q.valid, part_q.size,
                       part_part_q[1] ? part_other : part_index_q,
                       part_part_q[1] ? part_index_q : part_other,
                       part_q.negative};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      best_q <= '0;
    end else if (landed && divide_window_q == 5'd0) begin
      // the first candidate of a round clears the round before
      best_q.valid <= 1'b0;
    end else if (part_full_q && part_pair.valid
                 && (!best_q.valid || {part_pair.size, part_pair.slow_index, part_pair.fast_index}
                                      < {best_q.size, best_q.slow_index, best_q.fast_index})) begin
      best_q <= part_pair;
    end
  end

  logic searched;

  assign searched = !scanning_q && !operands_full_q && !sums_full_q && !halves_full_q
                    && !quarters_full_q && !part_full_q;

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
  // A window's done comes a few ns after its end, so its result is valid in
  // the first cycle after the gap and in no other. A result later than that
  // comes from a conversion of a reference edge and is not taken.
  assign result_taken = expect_q && ((result_valid && expect_age_q == '0) || expect_age_q == 2'd3);
  assign divide_start = result_taken;

  // Sequence
  logic drained, best_near;

  assign drained   = !expect_q && !pending_q;
  assign best_near = best_q.valid && best_q.size <= (MissWidth-1)'(StepTolerance);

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
          state_d = Finish;
        end else if (drained && searched) begin
          state_d = Check;
        end
      end
      Check: begin
        if (best_near || attempt_q) begin
          state_d = Build;
        end else begin
          state_d = Count;
        end
      end
      Build:  state_d = Count;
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

        Drain: cycle_q <= '0;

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
              if (best_q.negative) begin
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
          slow_chosen_q <= candidate(slow_base_q, best_q.slow_index);
          fast_chosen_q <= candidate(fast_base_q, best_q.fast_index);
          final_q       <= 1'b1;
          cycle_q       <= '0;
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
    if (landed) begin
      assert (!scanning_q) else $error("candidate landed before the last one was paired");
    end
  end
`endif

endmodule
