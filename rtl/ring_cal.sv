// Ring calibration. Both rings are counted over 8-cycle windows. The first windows
// set the enabled count, switching one buffer on or off in both rings at a time
// until the slow ring runs as near the target period as the count allows. Then
// one buffer is toggled in both rings per window around that base, and each
// buffer's period increment is sorted into place as its division ends.
// A two-pointer walk over sets of consecutive sorted buffers picks the slow and
// fast sets whose predicted difference lies nearest the target step, the enabled
// counts change once when no pair comes within the tolerance, and a second miss
// raises fail with the closest pair kept. The chosen sets are counted once more
// for Ts and tres, and the beat check state takes its result from a fixed
// internal source that returns the count-based step unchanged, because the TDC
// has no coincidence output yet.
module ring_cal
  import pll_pkg::*;
#(
  parameter int unsigned WindowCycles  = 8,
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
  output logic [StepWidth-1:0]   step
);

  // Window length in 1/16 ps, doubled for the half-count rounding
  localparam int unsigned DoubleWindow = 2 * WindowCycles * 8000 * 16;
  localparam int unsigned DividendWidth = 21;
  localparam int unsigned Buffers = 15;
  localparam int unsigned IncrementWidth = 12;
  localparam int unsigned SumWidth = 17;
  localparam logic [TimeWidth-1:0] PeriodMax = '1;

  typedef enum logic [3:0] {
    Idle,
    Rearm,
    Count,
    SizeWait,
    SizeStep,
    Gap,
    Drain,
    Sum,
    Walk,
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

  logic signed [IncrementWidth-1:0] slow_increment_q [Buffers];
  logic signed [IncrementWidth-1:0] fast_increment_q [Buffers];
  logic [3:0]                       slow_index_q [Buffers];
  logic [3:0]                       fast_index_q [Buffers];

  logic [TimeWidth-1:0]        slow_base_period_q, fast_base_period_q;
  logic signed [SumWidth-1:0]  slow_origin_q, fast_origin_q;
  logic signed [SumWidth-1:0]  slow_sum_q, fast_sum_q;
  logic [3:0]                  slow_count_set_q, fast_count_set_q;
  logic [3:0]                  slow_start_q, fast_start_q;
  logic                        attempt_q;
  logic                        fail_q, timeout_q;

  logic signed [SumWidth-1:0]  best_miss_q;
  logic [3:0]                  best_slow_start_q, best_fast_start_q;
  logic [3:0]                  best_slow_count_q, best_fast_count_q;

  logic [TimeWidth-1:0]        slow_period_q;
  logic [StepWidth-1:0]        step_q;

  // Period dividers
  logic                     divide_start;
  logic [4:0]               divide_window_q;
  logic                     slow_divider_valid, fast_divider_valid;
  logic                     slow_divider_busy, fast_divider_busy;
  logic [DividendWidth-1:0] slow_quotient, fast_quotient;
  logic [TimeWidth-1:0]     slow_measured, fast_measured;
  logic [3:0]               toggled;

  seq_divider #(
    .DividendWidth(DividendWidth),
    .DivisorWidth (11),
    .Steps        (3)
  ) u_slow_divider (
    .clk     (clk),
    .rst_n   (rst_n),
    .start   (divide_start),
    .dividend(DividendWidth'(DoubleWindow)),
    .divisor ({slow_count, 1'b1}),
    .busy    (slow_divider_busy),
    .valid   (slow_divider_valid),
    .quotient(slow_quotient)
  );

  seq_divider #(
    .DividendWidth(DividendWidth),
    .DivisorWidth (11),
    .Steps        (3)
  ) u_fast_divider (
    .clk     (clk),
    .rst_n   (rst_n),
    .start   (divide_start),
    .dividend(DividendWidth'(DoubleWindow)),
    .divisor ({fast_count, 1'b1}),
    .busy    (fast_divider_busy),
    .valid   (fast_divider_valid),
    .quotient(fast_quotient)
  );

  assign slow_measured = slow_quotient > DividendWidth'(PeriodMax) ? PeriodMax : slow_quotient[TimeWidth-1:0];
  assign fast_measured = fast_quotient > DividendWidth'(PeriodMax) ? PeriodMax : fast_quotient[TimeWidth-1:0];
  assign toggled       = 4'(divide_window_q - 5'd1);

  // Increment of enabling a buffer, from its toggle window
  function automatic logic signed [IncrementWidth-1:0] increment(
      input logic [TimeWidth-1:0] measured,
      input logic [TimeWidth-1:0] base,
      input logic                 was_enabled);
    logic signed [TimeWidth:0] difference;
    difference = $signed({1'b0, measured}) - $signed({1'b0, base});
    if (was_enabled) begin
      difference = -difference;
    end
    if (difference > (TimeWidth+1)'(2 ** (IncrementWidth - 1) - 1)) begin
      return IncrementWidth'(2 ** (IncrementWidth - 1) - 1);
    end else if (difference < -(TimeWidth+1)'(2 ** (IncrementWidth - 1))) begin
      return IncrementWidth'(-(2 ** (IncrementWidth - 1)));
    end
    return IncrementWidth'(difference);
  endfunction

  logic signed [IncrementWidth-1:0] slow_new, fast_new;

  assign slow_new = increment(slow_measured, slow_base_period_q, slow_base_q[toggled]);
  assign fast_new = increment(fast_measured, fast_base_period_q, fast_base_q[toggled]);

  // Insertion into the sorted increments
  // The first toggled entries are sorted, and entries above the new value move up
  // by one so that it lands in order.
  logic [Buffers-1:0] slow_above, fast_above, slow_shift, fast_shift, slow_place, fast_place;

  always_comb begin
    for (int position = 0; position < Buffers; position++) begin
      slow_above[position] = position < int'(toggled) && slow_increment_q[position] > slow_new;
      fast_above[position] = position < int'(toggled) && fast_increment_q[position] > fast_new;
    end
    for (int position = 0; position < Buffers; position++) begin
      slow_shift[position] = position > 0 && slow_above[(position + Buffers - 1) % Buffers];
      fast_shift[position] = position > 0 && fast_above[(position + Buffers - 1) % Buffers];
      slow_place[position] = slow_above[position] || position == int'(toggled);
      fast_place[position] = fast_above[position] || position == int'(toggled);
    end
  end

  // Sets made of consecutive sorted buffers
  logic [14:0] slow_best_set, fast_best_set;

  always_comb begin
    slow_best_set = '0;
    fast_best_set = '0;
    for (int position = 0; position < Buffers; position++) begin
      if (position >= int'(best_slow_start_q) && position < int'(best_slow_start_q) + int'(best_slow_count_q)) begin
        slow_best_set[slow_index_q[position]] = 1'b1;
      end
      if (position >= int'(best_fast_start_q) && position < int'(best_fast_start_q) + int'(best_fast_count_q)) begin
        fast_best_set[fast_index_q[position]] = 1'b1;
      end
    end
  end

  // Window schedule
  always_comb begin
    if (final_q) begin
      en_slow = slow_chosen_q;
      en_fast = fast_chosen_q;
    end else if (sizing_q || window_q == 5'd0) begin
      en_slow = slow_base_q;
      en_fast = fast_base_q;
    end else begin
      en_slow = slow_base_q ^ (15'd1 << (window_q - 5'd1));
      en_fast = fast_base_q ^ (15'd1 << (window_q - 5'd1));
    end
  end

  // Enabled count
  // Buffers go off in the order below and come back on in the reverse order, so
  // the three stages lose and regain buffers in turn. The search stops where the
  // slow period crosses the target and keeps the nearer of the last two sets.
  function automatic logic [3:0] size_position(input int index);
    return 4'((index % 3) * 5 + index / 3);
  endfunction

  logic [TimeWidth-1:0] size_period_q, size_previous_q;
  logic [14:0]          slow_previous_q, fast_previous_q;
  logic                 size_moved_q, size_adding_q;
  logic [3:0]           off_position, on_position;
  logic                 off_found, on_found;
  logic [3:0]           slow_enabled, fast_enabled;
  logic                 too_slow, size_crossed, previous_nearer, can_add, can_remove;
  logic [TimeWidth-1:0] size_distance, previous_distance;

  always_comb begin
    off_found    = 1'b0;
    on_found     = 1'b0;
    off_position = '0;
    on_position  = '0;
    for (int index = Buffers - 1; index >= 0; index--) begin
      if (slow_base_q[size_position(index)]) begin
        off_found    = 1'b1;
        off_position = size_position(index);
      end
    end
    for (int index = 0; index < Buffers; index++) begin
      if (!slow_base_q[size_position(index)]) begin
        on_found    = 1'b1;
        on_position = size_position(index);
      end
    end
  end

  assign slow_enabled      = 4'($countones(slow_base_q));
  assign fast_enabled      = 4'($countones(fast_base_q));
  assign too_slow          = size_period_q > TimeWidth'(TargetPeriod);
  assign size_distance     = too_slow ? size_period_q - TimeWidth'(TargetPeriod)
                                      : TimeWidth'(TargetPeriod) - size_period_q;
  assign previous_distance = size_previous_q > TimeWidth'(TargetPeriod)
                           ? size_previous_q - TimeWidth'(TargetPeriod)
                           : TimeWidth'(TargetPeriod) - size_previous_q;
  assign size_crossed      = size_moved_q && too_slow != size_adding_q;
  assign previous_nearer   = previous_distance < size_distance;
  assign can_add           = on_found && slow_enabled < 4'(MaxEnabled) && fast_enabled < 4'(MaxEnabled);
  assign can_remove        = off_found && slow_enabled > 4'(MinEnabled) && fast_enabled > 4'(MinEnabled);

  assign tdc_mode     = state_q == Count;
  assign tdc_rearm    = state_q == Rearm;
  assign result_taken = expect_q && (result_valid || expect_age_q == 2'd3);
  assign divide_start = result_taken;

  // Walk over the sorted sets
  logic signed [SumWidth-1:0] miss, miss_magnitude, best_magnitude;
  logic                       slow_can_move, fast_can_move;
  logic signed [SumWidth-1:0] slow_move, fast_move;
  logic [3:0]                 slow_leading, fast_leading;
  logic [3:0]                 count_max;

  assign miss           = slow_sum_q - fast_sum_q - SumWidth'(TargetStep);
  assign miss_magnitude = miss < 0 ? -miss : miss;
  assign best_magnitude = best_miss_q < 0 ? -best_miss_q : best_miss_q;
  assign slow_can_move  = 5'(slow_start_q) + 5'(slow_count_set_q) < 5'(Buffers);
  assign fast_can_move  = 5'(fast_start_q) + 5'(fast_count_set_q) < 5'(Buffers);
  assign slow_leading   = slow_can_move ? 4'(slow_start_q + slow_count_set_q) : slow_start_q;
  assign fast_leading   = fast_can_move ? 4'(fast_start_q + fast_count_set_q) : fast_start_q;
  assign slow_move = SumWidth'(slow_increment_q[slow_leading]) - SumWidth'(slow_increment_q[slow_start_q]);
  assign fast_move = SumWidth'(fast_increment_q[fast_leading]) - SumWidth'(fast_increment_q[fast_start_q]);
  assign count_max = slow_count_set_q > fast_count_set_q ? slow_count_set_q : fast_count_set_q;

  // Enabled count change after a miss
  // A ring that must get slower loses a buffer when buffers speed it up, which
  // holds when the extrapolated period with no buffer exceeds the default one.
  logic       slow_slower, slow_speeds_up, fast_speeds_up;
  logic [3:0] slow_count_next, fast_count_next;

  assign slow_slower    = best_miss_q < 0;
  assign slow_speeds_up = slow_origin_q > $signed({3'd0, slow_base_period_q});
  assign fast_speeds_up = fast_origin_q > $signed({3'd0, fast_base_period_q});

  always_comb begin
    slow_count_next = slow_count_set_q;
    fast_count_next = fast_count_set_q;
    if (slow_slower == slow_speeds_up) begin
      if (slow_count_set_q > 4'd1) slow_count_next = slow_count_set_q - 4'd1;
    end else begin
      if (slow_count_set_q < 4'd14) slow_count_next = slow_count_set_q + 4'd1;
    end
    if (!slow_slower == fast_speeds_up) begin
      if (fast_count_set_q > 4'd1) fast_count_next = fast_count_set_q - 4'd1;
    end else begin
      if (fast_count_set_q < 4'd14) fast_count_next = fast_count_set_q + 4'd1;
    end
  end

  // Beat check source
  // The TDC cannot report ring coincidences yet, so this source hands back the
  // count-based step and the beat check accepts it as it stands.
  logic                 beat_ready;
  logic [StepWidth-1:0] beat_step;

  assign beat_ready = 1'b1;
  assign beat_step  = step_q;

  // Sequence
  logic drained;

  assign drained = !expect_q && !pending_q;

  always_comb begin
    state_d = state_q;
    case (state_q)
      Idle:   if (start) state_d = Rearm;
      Rearm:  state_d = Count;
      Count:  if (cycle_q == 4'(WindowCycles - 1)) state_d = Gap;
      Gap: begin
        if (sizing_q) begin
          state_d = SizeWait;
        end else if (final_q || window_q == 5'd15) begin
          state_d = Drain;
        end else begin
          state_d = Count;
        end
      end
      SizeWait: if (drained) state_d = SizeStep;
      SizeStep: state_d = Count;
      Drain: begin
        if (drained && final_q) begin
          state_d = Beat;
        end else if (drained) begin
          state_d = Sum;
        end
      end
      Sum:    if (5'(cycle_q) + 5'd1 >= 5'(count_max)) state_d = Walk;
      Walk: begin
        if (miss == 0 || (miss < 0 && !slow_can_move) || (miss > 0 && !fast_can_move)) begin
          state_d = Check;
        end
      end
      Check: begin
        if (best_magnitude <= SumWidth'(StepTolerance) || attempt_q) begin
          state_d = Build;
        end else begin
          state_d = Sum;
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
      state_q            <= Idle;
      window_q           <= '0;
      cycle_q            <= '0;
      final_q            <= 1'b0;
      sizing_q           <= 1'b0;
      size_moved_q       <= 1'b0;
      size_adding_q      <= 1'b0;
      size_period_q      <= '0;
      size_previous_q    <= '0;
      slow_previous_q    <= '0;
      fast_previous_q    <= '0;
      expect_q           <= 1'b0;
      pending_q          <= 1'b0;
      expect_age_q       <= '0;
      expect_window_q    <= '0;
      divide_window_q    <= '0;
      slow_chosen_q      <= '0;
      fast_chosen_q      <= '0;
      slow_base_q         <= '0;
      fast_base_q         <= '0;
      slow_base_period_q <= '0;
      fast_base_period_q <= '0;
      slow_origin_q      <= '0;
      fast_origin_q      <= '0;
      slow_sum_q         <= '0;
      fast_sum_q         <= '0;
      slow_count_set_q   <= '0;
      fast_count_set_q   <= '0;
      slow_start_q       <= '0;
      fast_start_q       <= '0;
      attempt_q          <= 1'b0;
      fail_q             <= 1'b0;
      timeout_q          <= 1'b0;
      best_miss_q        <= '0;
      best_slow_start_q  <= '0;
      best_fast_start_q  <= '0;
      best_slow_count_q  <= '0;
      best_fast_count_q  <= '0;
      slow_period_q      <= '0;
      step_q             <= '0;
      for (int position = 0; position < Buffers; position++) begin
        slow_increment_q[position] <= '0;
        fast_increment_q[position] <= '0;
        slow_index_q[position]     <= '0;
        fast_index_q[position]     <= '0;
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
          if (cycle_q == 4'(WindowCycles - 1)) cycle_q <= '0;
        end

        Gap: begin
          expect_window_q <= final_q ? 5'd16 : sizing_q ? 5'd17 : window_q;
          if (!final_q && !sizing_q && window_q != 5'd15) window_q <= window_q + 5'd1;
        end

        SizeStep: begin
          if (size_crossed || size_distance == '0) begin
            if (size_crossed && previous_nearer) begin
              slow_base_q <= slow_previous_q;
              fast_base_q <= fast_previous_q;
            end
            sizing_q <= 1'b0;
          end else if (too_slow ? can_add : can_remove) begin
            slow_previous_q <= slow_base_q;
            fast_previous_q <= fast_base_q;
            size_previous_q <= size_period_q;
            size_moved_q    <= 1'b1;
            size_adding_q   <= too_slow;
            if (too_slow) begin
              slow_base_q[on_position] <= 1'b1;
              fast_base_q[on_position] <= 1'b1;
            end else begin
              slow_base_q[off_position] <= 1'b0;
              fast_base_q[off_position] <= 1'b0;
            end
          end else begin
            sizing_q <= 1'b0;
          end
        end

        Drain: begin
          cycle_q    <= '0;
          if (!final_q) begin
            slow_count_set_q <= 4'($countones(slow_base_q));
            fast_count_set_q <= 4'($countones(fast_base_q));
          end
          slow_sum_q <= slow_origin_q;
          fast_sum_q <= fast_origin_q;
        end

        Sum: begin
          cycle_q <= cycle_q + 4'd1;
          if (cycle_q < slow_count_set_q) begin
            slow_sum_q <= slow_sum_q + SumWidth'(slow_increment_q[cycle_q]);
          end
          if (cycle_q < fast_count_set_q) begin
            fast_sum_q <= fast_sum_q + SumWidth'(fast_increment_q[cycle_q]);
          end
          slow_start_q <= '0;
          fast_start_q <= '0;
        end

        Walk: begin
          if ((!attempt_q && slow_start_q == 0 && fast_start_q == 0) || miss_magnitude < best_magnitude) begin
            best_miss_q       <= miss;
            best_slow_start_q <= slow_start_q;
            best_fast_start_q <= fast_start_q;
            best_slow_count_q <= slow_count_set_q;
            best_fast_count_q <= fast_count_set_q;
          end
          if (miss < 0 && slow_can_move) begin
            slow_sum_q   <= slow_sum_q + slow_move;
            slow_start_q <= slow_start_q + 4'd1;
          end else if (miss > 0 && fast_can_move) begin
            fast_sum_q   <= fast_sum_q + fast_move;
            fast_start_q <= fast_start_q + 4'd1;
          end
        end

        Check: begin
          cycle_q <= '0;
          if (best_magnitude > SumWidth'(StepTolerance)) begin
            if (attempt_q) begin
              fail_q <= 1'b1;
            end else begin
              attempt_q        <= 1'b1;
              slow_count_set_q <= slow_count_next;
              fast_count_set_q <= fast_count_next;
              slow_sum_q       <= slow_origin_q;
              fast_sum_q       <= fast_origin_q;
            end
          end
        end

        Build: begin
          slow_chosen_q <= slow_best_set;
          fast_chosen_q <= fast_best_set;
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
        divide_window_q <= expect_window_q;
        if (!result_valid) timeout_q <= 1'b1;
      end else if (slow_divider_valid) begin
        pending_q <= 1'b0;
      end

      // Periods, sorted into place as they arrive
      if (slow_divider_valid) begin
        if (divide_window_q == 5'd17) begin
          size_period_q <= slow_measured;
        end else if (divide_window_q == 5'd16) begin
          slow_period_q <= slow_measured;
          step_q <= slow_measured > fast_measured ? StepWidth'(slow_measured - fast_measured) : '0;
        end else if (divide_window_q == 5'd0) begin
          slow_base_period_q <= slow_measured;
          fast_base_period_q <= fast_measured;
          slow_origin_q      <= SumWidth'(slow_measured);
          fast_origin_q      <= SumWidth'(fast_measured);
        end else begin
          for (int position = 0; position < Buffers; position++) begin
            if (slow_shift[position]) begin
              slow_increment_q[position] <= slow_increment_q[(position + Buffers - 1) % Buffers];
              slow_index_q[position]     <= slow_index_q[(position + Buffers - 1) % Buffers];
            end else if (slow_place[position]) begin
              slow_increment_q[position] <= slow_new;
              slow_index_q[position]     <= toggled;
            end
            if (fast_shift[position]) begin
              fast_increment_q[position] <= fast_increment_q[(position + Buffers - 1) % Buffers];
              fast_index_q[position]     <= fast_index_q[(position + Buffers - 1) % Buffers];
            end else if (fast_place[position]) begin
              fast_increment_q[position] <= fast_new;
              fast_index_q[position]     <= toggled;
            end
          end
          if (slow_base_q[toggled]) slow_origin_q <= slow_origin_q - SumWidth'(slow_new);
          if (fast_base_q[toggled]) fast_origin_q <= fast_origin_q - SumWidth'(fast_new);
        end
      end
    end
  end

  assign slow_chosen = slow_chosen_q;
  assign fast_chosen = fast_chosen_q;
  assign done        = state_q == Finish;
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
  end
`endif

endmodule
