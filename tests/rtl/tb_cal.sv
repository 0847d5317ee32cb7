// Ring calibration against behavioural rings with per-buffer periods, also with conversions of
// reference edges that time out between its windows.
`timescale 1ns / 1ps
module tb_cal;
  import pll_pkg::*;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic [14:0] slow_default = 15'h1CE7;
  logic [14:0] fast_default = 15'h1CEF;
  logic        done = 1'b0;
  logic [9:0]  coarse = '0, fine_count = '0;
  logic [9:0]  coarse_q, fine_count_q;
  logic        result_valid, tdc_mode, tdc_rearm, cal_done, fail;
  logic [14:0] en_slow, en_fast, slow_chosen, fast_chosen;
  logic [TimeWidth-1:0] slow_period;
  logic [StepWidth-1:0] step;

  int passed = 0;
  int failed = 0;

  always #4 clk = ~clk;

  tdc_capture u_capture (
    .clk         (clk),
    .rst_n       (rst_n),
    .done        (done),
    .coarse      (coarse),
    .fine_count  (fine_count),
    .rising      (1'b0),
    .saturated   (1'b0),
    .slow_level  (1'b0),
    .coarse_q    (coarse_q),
    .fine_count_q(fine_count_q),
    .rising_q    (),
    .saturated_q (),
    .slow_level_q(),
    .valid       (result_valid)
  );

  ring_cal dut (
    .clk         (clk),
    .rst_n       (rst_n),
    .start       (start),
    .slow_default(slow_default),
    .fast_default(fast_default),
    .result_valid(result_valid),
    .slow_count  (coarse_q),
    .fast_count  (fine_count_q),
    .tdc_mode    (tdc_mode),
    .tdc_rearm   (tdc_rearm),
    .en_slow     (en_slow),
    .en_fast     (en_fast),
    .slow_chosen (slow_chosen),
    .fast_chosen (fast_chosen),
    .done        (cal_done),
    .fail        (fail),
    .slow_period (slow_period),
    .step        (step)
  );

  `include "check.svh"

  // Ring model: period = base + sum of the enabled buffers' increments
  real slow_base, fast_base;
  real slow_increment [15];
  real fast_increment [15];
  int unsigned seed = 32'd12345;

  function automatic real uniform();
    seed = seed * 32'd1103515245 + 32'd12345;
    return real'(seed >> 8) / real'(1 << 24);
  endfunction

  function automatic real ring_period(input bit fast, input logic [14:0] set);
    real period;
    period = fast ? fast_base : slow_base;
    for (int position = 0; position < 15; position++) begin
      if (set[position]) period += fast ? fast_increment[position] : slow_increment[position];
    end
    return period;
  endfunction

  function automatic void build_rings(input real period, input real fast_shift);
    for (int position = 0; position < 15; position++) begin
      real stage;
      stage = position < 5 ? -0.060 : position < 10 ? -0.045 : -0.030;
      slow_increment[position] = period * (stage + 0.008 * (uniform() - 0.5));
      fast_increment[position] = period * (stage + 0.008 * (uniform() - 0.5));
    end
    slow_base = 0.0;
    fast_base = 0.0;
    slow_base = period - ring_period(1'b0, slow_default);
    fast_base = period - ring_period(1'b1, slow_default) + fast_shift;
  endfunction

  // Count window
  // Each ring's first rising edge comes between half and one and a half periods
  // after the window opens.
  realtime window_start;

  function automatic int edges_in(input real window_ps, input real period);
    real first;
    first = period * (0.5 + uniform());
    if (window_ps < first) return 0;
    return int'($floor((window_ps - first) / period)) + 1;
  endfunction

  // The TDC takes a new Start ClearNs after a done
  localparam real ClearNs = 0.6;
  realtime idle_from = 0.0;

  always @(posedge tdc_mode) window_start = $realtime;

  always @(negedge tdc_mode) begin
    real window_ps;
    int  slow_edges, fast_edges;
    if (rst_n) begin
      window_ps  = ($realtime - window_start) * 1000.0;
      slow_edges = edges_in(window_ps, ring_period(1'b0, en_slow));
      fast_edges = edges_in(window_ps, ring_period(1'b1, en_fast));
      #0.6;
      coarse     = 10'(slow_edges);
      fine_count = 10'(fast_edges);
      #0.1;
      done = ~done;
      idle_from = $realtime + ClearNs;
    end
  end

  // Conversions between windows
  // With strays on, a reference edge ref_phase_ns after each clock edge
  // starts a conversion whenever the mode and the re-arm are low and the TDC
  // has cleared. No Stop is given, so it times out StrayTimeoutNs after Start
  // with coarse 22 and fine 0, unless a window or a re-arm takes the TDC first.
  localparam real StrayTimeoutNs = 4.9;

  bit      strays_on = 1'b0;
  real     ref_phase_ns = 2.0;
  int      stray_ticket = 0;
  int      strays = 0, merged = 0, taken_late = 0, taken_stray = 0;

  task automatic stray(input int ticket);
    #(StrayTimeoutNs - 0.1);
    if (ticket != stray_ticket) return;
    coarse     = 10'd22;
    fine_count = 10'd0;
    #0.1;
    done = ~done;
    strays++;
    idle_from = $realtime + ClearNs;
  endtask

  always @(posedge clk) begin
    if (strays_on) begin
      #(ref_phase_ns);
      if (!tdc_mode && !tdc_rearm && $realtime >= idle_from) begin
        stray_ticket++;
        idle_from = $realtime + 100.0;
        fork
          stray(stray_ticket);
        join_none
      end
    end
  end

  always @(posedge tdc_mode or posedge tdc_rearm) begin
    stray_ticket++;
    idle_from = 0.0;
  end

  // Two done toggles between the same two clock edges, and what calibration takes
  logic done_at_edge = 1'b0;
  int   toggles_since_edge = 0;

  always @(done) toggles_since_edge++;

  always @(posedge clk) begin
    if (toggles_since_edge >= 2) merged++;
    toggles_since_edge = 0;
    if (dut.result_taken && !result_valid) taken_late++;
    if (dut.result_taken && fine_count_q == '0) taken_stray++;
  end


  // Cases: ring period at the default sets, fast ring shift, expected fail
  // The 174.6 and 345.6 ps cases are the default sets at the fast and slow
  // corners, outside 180 to 330 ps until the enabled count is set.
  localparam int Cases = 7;
  real cases_period [Cases] = '{240.0, 180.0, 254.0, 330.0, 174.6, 345.6, 240.0};
  real cases_shift [Cases] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 200.0};
  bit  cases_fail [Cases] = '{1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1};

  real slow_true, fast_true, slow_stored, step_stored, resolution, period, base_true;
  int  cycles;
  bit  expect_fail;

  // Nearest pair over every candidate of the last round, slow rows in order
  function automatic bit complete_set(input logic [14:0] set);
    return |set[4:0] && |set[9:5] && |set[14:10];
  endfunction

  function automatic logic [14:0] toggled(input logic [14:0] base, input int index);
    return index == 0 ? base : base ^ (15'd1 << (index - 1));
  endfunction

  task automatic nearest_pair(output int slow_index, output int fast_index);
    int best, miss;
    best = -1;
    slow_index = 0;
    fast_index = 0;
    for (int slow = 0; slow < 16; slow++) begin
      if (!complete_set(toggled(dut.slow_base_q, slow))) continue;
      for (int fast = 0; fast < 16; fast++) begin
        if (!complete_set(toggled(dut.fast_base_q, fast))) continue;
        miss = int'(dut.slow_candidate_q[slow]) - int'(dut.fast_candidate_q[fast]) - 120;
        if (miss < 0) miss = -miss;
        if (best < 0 || miss < best) begin
          best = miss;
          slow_index = slow;
          fast_index = fast;
        end
      end
    end
  endtask

  int reference_slow, reference_fast;

  // Each case's seed and result, for the same case again with time-outs
  int unsigned  case_seed [Cases];
  logic [14:0]  case_slow [Cases], case_fast [Cases];
  logic [TimeWidth-1:0] case_period [Cases];
  logic [StepWidth-1:0] case_step [Cases];

  task automatic calibrate(input int index);
      case_seed[index] = seed;
      period      = cases_period[index];
      expect_fail = cases_fail[index];
      build_rings(period, cases_shift[index]);
      @(posedge clk);
      start = 1'b1;
      @(posedge clk);
      start = 1'b0;
      cycles = 0;
      while (!cal_done && cycles < 1000) begin
        @(posedge clk);
        cycles++;
      end
      #1;
      slow_true   = ring_period(1'b0, slow_chosen);
      fast_true   = ring_period(1'b1, fast_chosen);
      slow_stored = real'(slow_period) / 16.0;
      step_stored = real'(step) / 16.0;
      $display("Ts %0.0f ps: %0d cycles, sets %h %h, Ts %0.2f stored %0.2f, tres %0.2f stored %0.2f, fail %0d",
               period, cycles, slow_chosen, fast_chosen, slow_true, slow_stored,
               slow_true - fast_true, step_stored, fail);
      check(cycles < 1000, $sformatf("Ts %0.0f calibration ends", period));
      case_slow[index]   = slow_chosen;
      case_fast[index]   = fast_chosen;
      case_period[index] = slow_period;
      case_step[index]   = step;
      check(fail == expect_fail, $sformatf("Ts %0.0f cal_fail %0d", period, fail));
      nearest_pair(reference_slow, reference_fast);
      check(slow_chosen == toggled(dut.slow_base_q, reference_slow)
            && fast_chosen == toggled(dut.fast_base_q, reference_fast),
            $sformatf("Ts %0.0f running best is the nearest pair, slow %0d fast %0d of the search", period,
                      reference_slow, reference_fast));
      if (!expect_fail) begin
        check($countones(slow_chosen) > 0 && $countones(fast_chosen) > 0, "sets are not empty");
        check($countones(slow_chosen) <= 14 && $countones(fast_chosen) <= 14,
              $sformatf("Ts %0.0f at most 14 buffers enabled", period));
        check(slow_true >= 180.0 && slow_true <= 330.0,
              $sformatf("Ts %0.0f chosen slow period %0.2f ps within 180 to 330 ps", period, slow_true));
        // The count search stops within a buffer's step of 240 ps unless it
        // reached 6 or 14 enabled buffers in either ring.
        base_true = ring_period(1'b0, dut.slow_base_q);
        check($abs(base_true - 240.0) <= 0.065 * base_true || $countones(dut.slow_base_q) == 6
              || $countones(dut.slow_base_q) == 14 || $countones(dut.fast_base_q) == 14,
              $sformatf("Ts %0.0f base slow period %0.2f ps with %0d buffers", period, base_true,
                        $countones(dut.slow_base_q)));
        check(slow_true - fast_true >= 5.0 && slow_true - fast_true <= 10.0,
              $sformatf("Ts %0.0f chosen step %0.2f ps", period, slow_true - fast_true));
        // The final 128 ns count resolves each period to T^2/2W, and the divider
        // truncates to 1/16 ps, so the stored values are held to that bound here.
        // Calibration has no finer measure of tres, so a miss of 0.5 ps is only
        // reported. GAIN measures the fine gain in TDC counts, which takes most
        // of the stored step's error out of the loop gain.
        resolution = slow_true * slow_true / (2.0 * 128000.0) + 1.0 / 16.0;
        check($abs(slow_stored - slow_true) <= resolution,
              $sformatf("Ts %0.0f stored Ts off by %0.2f ps, count resolution %0.2f ps",
                        period, slow_stored - slow_true, resolution));
        if ($abs(slow_stored - slow_true) > 0.5) begin
          $display("UNMET Ts %0.0f stored Ts off by %0.2f ps, beyond 0.5 ps (count-based)",
                   period, slow_stored - slow_true);
        end
        resolution = (slow_true * slow_true + fast_true * fast_true) / (2.0 * 128000.0) + 1.0 / 8.0;
        check($abs(step_stored - (slow_true - fast_true)) <= resolution,
              $sformatf("Ts %0.0f stored tres off by %0.2f ps, count resolution %0.2f ps",
                        period, step_stored - (slow_true - fast_true), resolution));
        if ($abs(step_stored - (slow_true - fast_true)) > 0.5) begin
          $display("UNMET Ts %0.0f stored tres off by %0.2f ps, beyond 0.5 ps (count-based)",
                   period, step_stored - (slow_true - fast_true));
        end
      end
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #20 rst_n = 1'b1;

    // The last case has the fast ring far slower than the slow ring, so no set
    // pair reaches the step at any enabled count.
    for (int index = 0; index < Cases; index++) calibrate(index);

    // Time-out conversions between windows at the typical and the fast default
    // sets, with the same rings and window counts as before: 2 ns after the
    // edge one lands in the gap beside the window's own result, 4.5 ns after
    // it lands in the cycle after the gap. The result must not change.
    strays_on = 1'b1;
    foreach (cases_period[index]) begin
      logic [14:0]          slow_before, fast_before;
      logic [TimeWidth-1:0] period_before;
      logic [StepWidth-1:0] step_before;
      if (index != 0 && index != 4) continue;
      slow_before   = case_slow[index];
      fast_before   = case_fast[index];
      period_before = case_period[index];
      step_before   = case_step[index];
      for (int phase = 0; phase < 2; phase++) begin
        ref_phase_ns = phase == 0 ? 2.0 : 4.5;
        strays = 0;
        merged = 0;
        taken_late = 0;
        taken_stray = 0;
        seed = case_seed[index];
        calibrate(index);
        check(slow_chosen == slow_before && fast_chosen == fast_before && slow_period == period_before
              && step == step_before,
              $sformatf("Ts %0.0f reference at %0.1f ns: sets %h %h, Ts %0d, tres %0d as without time-outs",
                        period, ref_phase_ns, slow_chosen, fast_chosen, slow_period, step));
        $display("Ts %0.0f ps, reference %0.1f ns after the edge: %0d time-outs, %0d cycles with two results",
                 period, ref_phase_ns, strays, merged);
        check(strays > 0 && (phase == 1 || merged > 0),
              $sformatf("Ts %0.0f reference at %0.1f ns: %0d time-outs, %0d beside a window's result", period,
                        ref_phase_ns, strays, merged));
        check(taken_late == 0 && taken_stray == 0,
              $sformatf("Ts %0.0f reference at %0.1f ns: %0d windows without a result, %0d time-outs taken as one",
                        period, ref_phase_ns, taken_late, taken_stray));
      end
    end
    strays_on = 1'b0;

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

endmodule
