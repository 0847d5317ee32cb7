// Self-checking logic bench: the real logic inside the real-number model, one case a run.
`timescale 1ns / 1fs
module tb_logic
  import pll_pkg::*;
#(
  parameter bit WarmStart = 1'b0
);

  localparam real RefPeriodNs = 8.0;
  localparam int  LockCycles  = 16;

  logic ref_clk = 1'b0;
  logic rst_n   = 1'b1;
  logic sclk    = 1'b0;
  logic cs_n    = 1'b1;
  logic sdi     = 1'b0;
  logic sdo, div_clk, lock, cal_fail;
  logic [5:0] band;
  logic [7:0] fine;

  pll_model #(
    .WarmStartReset(WarmStart)
  ) model (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .sclk    (sclk),
    .cs_n    (cs_n),
    .sdi     (sdi),
    .sdo     (sdo),
    .div_clk (div_clk),
    .band    (band),
    .fine    (fine),
    .lock    (lock),
    .cal_fail(cal_fail)
  );

  // Checks
  string case_name;
  int    checks = 0;
  int    failures = 0;

  function automatic void check(input bit condition, input string what);
    checks++;
    if (condition) begin
      $display("check pass %s", what);
    end else begin
      failures++;
      $display("check fail %s", what);
    end
  endfunction

  function automatic void note(input string what);
    $display("note %s", what);
  endfunction

  // Reference
  // Edges fall on a grid of 8 ns from ref_start_ns, moved by ref_shift_ns. While
  // ref_on is low no edge is made, and the grid runs on underneath.
  // ref_ramp_ps moves every edge that much earlier than the one before.
  real ref_start_ns = 40.0;
  real ref_shift_ns = 0.0;
  real ref_ramp_ps = 0.0;
  bit  ref_on = 1'b1;

  initial begin
    real next_ns;
    next_ns = ref_start_ns;
    forever begin
      #(next_ns + ref_shift_ns - $realtime);
      if (ref_on) ref_clk = 1'b1;
      #(RefPeriodNs / 2.0);
      ref_clk = 1'b0;
      next_ns += RefPeriodNs;
      ref_shift_ns -= ref_ramp_ps / 1000.0;
      while (next_ns + ref_shift_ns <= $realtime) next_ns += RefPeriodNs;
    end
  end

  // Serial port, 24-bit frames at 20 MHz
  logic [15:0] read_value;

  task automatic frame(input bit write, input logic [6:0] address, input logic [15:0] data);
    logic [23:0] word;
    word = {write, address, data};
    read_value = '0;
    cs_n = 1'b0;
    #25;
    for (int index = 23; index >= 0; index--) begin
      sdi = word[index];
      #25 sclk = 1'b1;
      if (index < 16) read_value[index] = sdo;
      #25 sclk = 1'b0;
    end
    #25 cs_n = 1'b1;
    #50;
  endtask

  // Observation, one div_clk edge at a time
  // The model works out the phase error at every div_clk edge that follows a
  // reference edge, and it is read just after that edge.
  int         cycle = 0;
  real        phase_ps = 0.0;
  pll_state_e state_seen = StBias;
  bit         gain_seen = 1'b0;
  bit         hold_before_gain = 1'b0;
  int         band_searches = 0;
  int         unknown_outputs = 0;
  realtime    band_search_ns = -1.0;
  bit         second_attempt = 1'b0;

  // A reading that ALIGN leaves without a swallow while outside its window,
  // taken before the edge acts on it
  localparam real AlignWindowPs = 270.0;
  bit align_waiting = 1'b0;

  always @(posedge div_clk) begin
    align_waiting = model.dut.state == StAlign && model.dut.u_sequencer.error_valid
                    && !model.dut.u_sequencer.aligned && model.dut.u_sequencer.swallows_needed == '0
                    && model.dut.u_sequencer.swallows_left_q == '0 && model.dut.u_sequencer.skip_q == '0;
    #0.01;
    cycle++;
    phase_ps = model.phase_error_ps;
    if (rst_n === 1'b1 && model.dut.rst_sync_n === 1'b1
        && (^{band, fine, lock, cal_fail, model.swallow, model.en_slow, model.en_fast,
              model.tdc_mode, model.tdc_rearm, model.bias_pd}) === 1'bx) begin
      unknown_outputs++;
    end
    if (model.dut.state != state_seen) begin
      note($sformatf("%0.1f ns state %s to %s, band %0d, fine %0d", $realtime, state_text(state_seen),
                     state_text(model.dut.state), band, fine));
      if (model.dut.state == StAlign) gain_seen = 1'b1;
      if (model.dut.state == StHold && !gain_seen) hold_before_gain = 1'b1;
      state_seen = model.dut.state;
    end
    if (model.dut.u_ring_cal.attempt_q === 1'b1) second_attempt = 1'b1;
    if (model.dut.band_start) begin
      band_searches++;
      if (band_search_ns < 0.0) band_search_ns = $realtime;
    end
  end

  function automatic string state_text(input pll_state_e value);
    return value.name();
  endfunction

  // Waits, all counted in div_clk edges or reference periods
  task automatic wait_cycles(input int count);
    repeat (count) @(posedge div_clk);
    #0.02;
  endtask

  task automatic wait_state(input pll_state_e wanted, input int limit, output bit reached);
    int waited;
    waited = 0;
    while (model.dut.state != wanted && waited < limit) begin
      @(posedge div_clk);
      waited++;
    end
    #0.02;
    reached = model.dut.state == wanted;
  endtask

  task automatic wait_lock(input int limit, output int waited);
    waited = 0;
    while (lock !== 1'b1 && waited < limit) begin
      @(posedge div_clk);
      waited++;
    end
    #0.02;
  endtask

  // Largest phase error over the next count edges
  task automatic worst_phase(input int count, input real centre_ps, output real worst_ps);
    worst_ps = 0.0;
    repeat (count) begin
      @(posedge div_clk);
      #0.02;
      if ($abs(phase_ps - centre_ps) > worst_ps) worst_ps = $abs(phase_ps - centre_ps);
    end
  endtask

  // Cycles until the last of 16 in a row within 20 ps, limit + 1 if none
  task automatic settle_within(input int limit, output int waited);
    int run_length;
    run_length = 0;
    waited = 0;
    while (run_length < LockCycles && waited <= limit) begin
      wait_cycles(1);
      waited++;
      run_length = $abs(phase_ps) < 20.0 ? run_length + 1 : 0;
    end
  endtask

  task automatic reference_gap(input real gap_ns, input real shift_ns);
    ref_on = 1'b0;
    #(gap_ns);
    ref_shift_ns += shift_ns;
    ref_on = 1'b1;
  endtask

  // First lock after reset, shared by most cases
  task automatic first_lock(output bit locked);
    int waited;
    wait_lock(1000, waited);
    locked = lock === 1'b1;
    check(locked, $sformatf("%s start locks, %0.2f us after reset, band %0d, fine %0d",
                            WarmStart ? "warm" : "cold", $realtime / 1000.0, band, fine));
  endtask

  // Cases
  task automatic case_cold_start();
    bit  locked;
    real worst_ps;
    first_lock(locked);
    check(!cal_fail, "calibration passes");
    check(band_searches == 1, $sformatf("one band search, %0d seen", band_searches));
    check($realtime - band_search_ns <= 3000.0,
          $sformatf("lock within 3 us of the band search, %0.2f us", ($realtime - band_search_ns) / 1000.0));
    worst_phase(LockCycles, 0.0, worst_ps);
    check(worst_ps < 20.0 && lock, $sformatf("phase within 20 ps for 16 cycles after lock, worst %0.1f ps", worst_ps));
  endtask

  // Locked TRACK cycles dumped for the power estimate (+vcd=FILE)
  // The dump starts once lock has been held for 16 cycles and the case ends
  // with it, so the file holds TRACK alone.
  localparam int ActivityCycles = 512;

  task automatic case_track_activity();
    bit    locked;
    real   worst_ps;
    string vcd_file;
    if (!$value$plusargs("vcd=%s", vcd_file)) $fatal(1, "tb_logic: track_activity needs +vcd=FILE");
    first_lock(locked);
    wait_cycles(LockCycles);
    check(model.dut.state == StTrack, $sformatf("TRACK before the dump, state %s", state_text(model.dut.state)));
    $dumpfile(vcd_file);
    $dumpvars(0, model.dut);
    worst_phase(ActivityCycles, 0.0, worst_ps);
    check(worst_ps < 20.0 && lock && model.dut.state == StTrack,
          $sformatf("locked in TRACK over the %0d dumped cycles, worst %0.1f ps", ActivityCycles, worst_ps));
    $dumpflush;
  endtask

  // Rings whose ranges cannot meet: the enabled count changes once, then
  // cal_fail rises and the closest pair is kept
  task automatic case_cal_fail();
    bit reached;
    wait_state(StGain, 1000, reached);
    check(reached, "sequencer leaves CAL for GAIN after a failed calibration");
    check(cal_fail === 1'b1, "cal_fail raised");
    check(second_attempt, "the enabled count was changed once before failing");
    check(model.en_slow == model.dut.u_ring_cal.slow_chosen && model.en_fast == model.dut.u_ring_cal.fast_chosen,
          $sformatf("closest sets kept, slow %h fast %h", model.en_slow, model.en_fast));
    wait_cycles(200);
    check(cal_fail === 1'b1, "cal_fail stays raised");
  endtask

  // Reference lost for 2 us after lock and back at a phase shift
  task automatic case_reference_loss(input real shift_ns);
    bit  locked, reached;
    int  waited, bands;
    real worst_ps;
    first_lock(locked);
    wait_cycles(LockCycles);
    bands = band_searches;
    ref_on = 1'b0;
    wait_state(StHold, 8, reached);
    check(reached && !lock, "lost reference parks the loop in HOLD and drops lock");
    #(2000.0 - 8.0 * 8.0);
    ref_shift_ns += shift_ns;
    ref_on = 1'b1;
    wait_lock(100, waited);
    check(lock === 1'b1 && waited * 8 <= 800,
          $sformatf("relock %0d cycles after the return at %+0.1f ns", waited, shift_ns));
    check(band_searches == bands, "relock keeps the band and the calibration");
    worst_phase(LockCycles, 0.0, worst_ps);
    check(worst_ps < 20.0, $sformatf("phase within 20 ps after relock, worst %0.1f ps", worst_ps));
  endtask

  // The DCO drifts 25 codes while the reference is away
  task automatic case_hold_drift(input int codes);
    bit  locked, reached;
    int  waited;
    real worst_ps;
    logic [7:0] held;
    int  moved;
    first_lock(locked);
    wait_cycles(LockCycles);
    ref_on = 1'b0;
    wait_state(StHold, 8, reached);
    held = fine;
    model.dco_x0 = model.dco_x0 + real'(codes) * model.dco_fine_bit[0];
    #(2000.0);
    ref_on = 1'b1;
    wait_lock(400, waited);
    check(lock === 1'b1, $sformatf("relock %0d cycles after a return with the DCO %0d codes off", waited, codes));
    // Icarus takes $abs of an int expression as unsigned, so a move one code
    // short of the drift read as 2^32 - 1. The bounds are compared directly.
    moved = int'(fine) - int'(held) - codes;
    check(moved >= -4 && moved <= 4,
          $sformatf("fine code moves from %0d to %0d", held, fine));
    worst_phase(LockCycles, 0.0, worst_ps);
    check(worst_ps < 20.0, $sformatf("phase within 20 ps after relock, worst %0.1f ps", worst_ps));
  endtask

  // The reference starts long after reset
  task automatic case_late_reference();
    bit locked;
    int waited;
    wait_cycles(400);
    check(model.dut.state == StBias, $sformatf("BIAS waits for the reference, state %s", state_text(model.dut.state)));
    check(band_searches == 0, "no band search before the reference");
    ref_on = 1'b1;
    wait_lock(1000, waited);
    check(lock === 1'b1, $sformatf("locks %0d cycles after the reference starts", waited));
    check(band_searches == 1, $sformatf("one band search, %0d seen", band_searches));
  endtask

  // A loss during BAND, CAL or GAIN starts the band search again
  task automatic case_start_up_loss(input pll_state_e during, input int into_cycles, input real gap_ns);
    bit reached;
    int waited;
    wait_state(during, 1000, reached);
    wait_cycles(into_cycles);
    check(reached && model.dut.state == during, $sformatf("reference dropped during %s", state_text(during)));
    reference_gap(gap_ns, 0.0);
    wait_lock(1200, waited);
    check(band_searches == 2, $sformatf("band search started again, %0d searches", band_searches));
    check(!hold_before_gain, "no HOLD before the gain step");
    check(lock === 1'b1, $sformatf("locks %0d cycles after the return", waited));
  endtask

  // Bias powered down and up through the serial port, with div_clk stopped
  task automatic case_bias_power_down();
    bit locked;
    int edges_before, waited;
    first_lock(locked);
    frame(1'b1, 7'h00, 16'h0001);
    check(model.bias_pd === 1'b1, "bias_pd set through the port");
    #(100.0);
    edges_before = cycle;
    #(500.0);
    check(cycle == edges_before, $sformatf("div_clk stopped, %0d edges in 500 ns", cycle - edges_before));
    frame(1'b0, 7'h00, 16'h0000);
    check(read_value == 16'h0001, $sformatf("control reads %h with div_clk stopped", read_value));
    frame(1'b1, 7'h08, 16'h1234);
    frame(1'b0, 7'h08, 16'h0000);
    check(read_value == 16'h1234, $sformatf("offset register written and read back with div_clk stopped, %h", read_value));
    frame(1'b1, 7'h00, 16'h0000);
    check(model.bias_pd === 1'b0, "bias powered up through the port");
    #(200.0);
    check(cycle > edges_before + 10, "div_clk runs again");
    wait_lock(400, waited);
    check(lock === 1'b1, $sformatf("relocks %0d cycles after the bias comes back, state %s",
                                   waited, state_text(model.dut.state)));
  endtask

  // A reference step past the fine window on either side: a saturated reading
  // must still move the code the right way, and the loop must come back
  task automatic case_saturated(input real step_ps);
    bit   locked, saturated, right, wrong;
    int   waited;
    logic [7:0] start_code;
    first_lock(locked);
    wait_cycles(LockCycles);
    start_code = fine;
    // a later reference shortens Stop minus Start, so the error goes negative
    ref_shift_ns += step_ps / 1000.0;
    saturated = 1'b0;
    right = 1'b0;
    wrong = 1'b0;
    repeat (5) begin
      wait_cycles(1);
      if (model.dut.error_valid && model.dut.error_saturated) saturated = 1'b1;
      if (step_ps > 0.0 ? fine < start_code : fine > start_code) right = 1'b1;
      if (step_ps > 0.0 ? fine > start_code + 8'd1 : fine + 8'd1 < start_code) wrong = 1'b1;
    end
    check(saturated, $sformatf("a reading after the %+0.0f ps step is saturated", step_ps));
    check(right && !wrong, $sformatf("fine code moves only the right way after a %+0.0f ps step, from %0d", step_ps, start_code));
    settle_within(200, waited);
    check(waited <= 200, $sformatf("back to 16 cycles within 20 ps, %0d cycles after the step", waited));
  endtask

  // Through the gear shift and a rebuild of the loop terms during TRACK, with
  // the phase checked every cycle
  task automatic case_gear_rebuild();
    bit  reached, commit;
    int  waited, partial, commits;
    real worst_ps;
    logic [Terms-1:0][CoefWidth-1:0] terms;
    wait_state(StAcq, 1000, reached);
    wait_state(StTrack, 200, reached);
    check(reached, "ACQ hands over to TRACK");
    worst_phase(LockCycles, 0.0, worst_ps);
    check(worst_ps < 40.0, $sformatf("phase within 40 ps through the gear shift, worst %0.1f ps", worst_ps));
    wait_lock(200, waited);
    check(lock === 1'b1, "locks in TRACK");

    // a 3 ps trim moves the lock point and rebuilds every term
    // the terms in use may change only on the edge that commits a whole set
    partial  = 0;
    commits  = 0;
    worst_ps = 0.0;
    fork
      frame(1'b1, 7'h09, 16'd48);
      repeat (200) begin
        terms = model.dut.u_terms.fine_terms;
        @(posedge div_clk);
        commit = model.dut.u_terms.complete && !model.dut.u_terms.changed;
        #0.02;
        if (model.dut.u_terms.fine_terms != terms) begin
          if (commit) commits++;
          else partial++;
        end
      end
    join
    check(model.dut.u_terms.offset_q == model.dut.offset, "terms rebuilt on the trimmed offset");
    check(commits > 0 && partial == 0, $sformatf("terms replaced whole, %0d commits, %0d partial changes", commits, partial));
    worst_phase(64, 3.0, worst_ps);
    check(worst_ps < 20.0 && lock === 1'b1,
          $sformatf("lock holds and the phase stays within 20 ps of the new lock point, worst %0.1f ps", worst_ps));
  endtask

  // ALIGN waiting on a drift estimate that no longer holds
  // The reference returns from a loss with a ramp of 40 ps a period, so the
  // first run of swallows measures a drift of several hundred ps. When the
  // second run starts, the ramp stops and the reference is moved so that the
  // phase after the run lies outside the window, while that phase plus the
  // drift measured over the run lies inside it. The phase then does not move,
  // and ALIGN must still reach the window within its bound. That phase lies
  // below the lock point by more than Ts + 6 tres, so Stop comes ahead of Start
  // and every reading is a time-out, which gives no phase to wait on: ALIGN
  // must step out of the zone instead of waiting. The wait itself is checked on
  // measured readings by the RTL test of ALIGN.
  localparam real AlignRampPs    = 40.0;
  localparam int  AlignWaitBound = 80;

  function automatic real wrapped_ps(input real value_ps);
    while (value_ps >= 4000.0) value_ps -= 8000.0;
    while (value_ps < -4000.0) value_ps += 8000.0;
    return value_ps;
  endfunction

  task automatic case_align_wait(input real return_ns);
    bit    locked, reached;
    int    waited, runs, swallows, waits, outside, grid, timeouts;
    real   base_ps, drift_ps, swallow_ps, lowest_ps, highest_ps, target_ps;
    real   edge_shift_ns, move_ps, worst_ps;
    logic  swallow_before;
    first_lock(locked);
    wait_cycles(LockCycles);
    ref_on = 1'b0;
    wait_state(StHold, 8, reached);
    #(2000.0 - 8.0 * 8.0);
    ref_shift_ns += return_ns;
    ref_ramp_ps = AlignRampPs;
    ref_on = 1'b1;

    // first edge of the second run
    runs = 0;
    waited = 0;
    swallow_before = 1'b0;
    while (runs < 2 && waited < 400) begin
      wait_cycles(1);
      waited++;
      if (model.swallow && !swallow_before) runs++;
      swallow_before = model.swallow;
    end
    base_ps  = real'($signed(model.dut.u_sequencer.align_base_q)) / 16.0;
    drift_ps = real'($signed(model.dut.u_sequencer.align_drift_q)) / 16.0;
    swallows = 1 + int'(model.dut.u_sequencer.swallows_left_q);
    // Still phase in the middle of the hazard
    // With the run aimed at a no-drift landing B, a still reading R lies outside
    // the window for R < -W, and ALIGN waits while R plus its drift R - B calls
    // for no swallow, which holds from -W up to a swallow step less W. The middle
    // of that span of R leaves the most room for the TDC's quantization, which
    // is coarsest where the fine count saturates and counts twice in 2R - B.
    swallow_ps = real'(model.dut.u_sequencer.SwallowStep) / 16.0;
    lowest_ps  = (base_ps - AlignWindowPs) / 2.0;
    highest_ps = (base_ps + swallow_ps - AlignWindowPs) / 2.0;
    if (highest_ps > -AlignWindowPs) highest_ps = -AlignWindowPs;
    target_ps = (lowest_ps + highest_ps) / 2.0;
    check(runs == 2 && drift_ps > AlignWindowPs && target_ps < -(AlignWindowPs + 25.0),
          $sformatf("second run aimed with a drift of %0.1f ps, no-drift landing %0.1f ps, still phase %0.1f ps",
                    drift_ps, base_ps, target_ps));

    // Ramp stopped, the DCO set to 4 GHz exactly and the grid moved so the
    // phase lands on the target
    // The held fine code is not exactly the lock code, and its slow drift would
    // bring the phase into the window by itself after a few hundred cycles. The
    // reference edge already scheduled keeps its time and falls inside the run.
    model.dco_x0 += 1.0 / 16.0 - 1.0 / (model.dco_now_ghz * model.dco_now_ghz);
    grid = int'($floor((model.ref_time - ref_start_ns - ref_shift_ns) / RefPeriodNs + 0.5));
    edge_shift_ns = model.ref_time - ref_start_ns - grid * RefPeriodNs;
    move_ps = wrapped_ps(phase_ps + swallow_ps * swallows - target_ps);
    ref_ramp_ps = 0.0;
    ref_shift_ns = edge_shift_ns + move_ps / 1000.0;
    note($sformatf("run of %0d swallows from %0.1f ps, ramp stopped, phase moved to %0.1f ps", swallows,
                   phase_ps, target_ps));

    // ALIGN must reach the window with the phase still
    waited  = 0;
    waits   = 0;
    outside = 0;
    timeouts = 0;
    while (model.dut.state == StAlign && waited < AlignWaitBound) begin
      wait_cycles(1);
      waited++;
      if (model.dut.u_sequencer.error_valid && model.dut.u_sequencer.error_timeout) timeouts++;
      if (align_waiting) begin
        waits++;
        if ($abs(phase_ps) > AlignWindowPs) outside++;
      end
    end
    check(timeouts > 0 && waits == 0,
          $sformatf("the still phase reads as %0d time-outs, and ALIGN waits on none (%0d waiting readings, %0d outside)",
                    timeouts, waits, outside));
    check(model.dut.state == StAcq || model.dut.state == StTrack,
          $sformatf("ALIGN reaches the window within %0d cycles of the phase stopping, %0d cycles, state %s, phase %0.1f ps",
                    AlignWaitBound, waited, state_text(model.dut.state), phase_ps));
    wait_lock(400, waited);
    check(lock === 1'b1, $sformatf("locks %0d cycles later", waited));
    worst_phase(LockCycles, 0.0, worst_ps);
    check(worst_ps < 20.0, $sformatf("phase within 20 ps after lock, worst %0.1f ps", worst_ps));
  endtask

  // Fine-code modulator
  // Time-out readings
  // One that ALIGN acts on (no run or skip in progress) must start no run of
  // several swallows and leave the drift estimate unchecked and as it was. In
  // CAL the cycles with two done toggles are counted, and a result that ring
  // calibration takes must be valid and not a time-out's.
  int align_timeouts = 0, align_timeout_runs = 0, align_timeout_drifts = 0;
  int cal_double_toggles = 0, cal_bad_takes = 0, cal_toggles = 0;

  always @(posedge div_clk) begin
    logic signed [17:0] drift_before;
    bit                 acted;
    acted = model.dut.state == StAlign && model.dut.u_sequencer.error_valid
            && model.dut.u_sequencer.error_timeout && model.dut.u_sequencer.skip_q == '0
            && model.dut.u_sequencer.swallows_left_q == '0 && !model.dut.ref_lost;
    drift_before = model.dut.u_sequencer.align_drift_q;
    if (model.dut.state == StCal) begin
      if (cal_toggles >= 2) cal_double_toggles++;
      if (model.dut.u_ring_cal.result_taken
          && (!model.dut.result_valid || model.dut.fine_count_q == '0)) cal_bad_takes++;
    end
    cal_toggles = 0;
    if (acted) begin
      #0.01;
      align_timeouts++;
      if (model.dut.u_sequencer.swallows_left_q != '0) align_timeout_runs++;
      if (model.dut.u_sequencer.align_drift_q != drift_before || model.dut.u_sequencer.align_check_q)
        align_timeout_drifts++;
    end
  end

  always @(model.done) cal_toggles++;

  // Reference back 2 ns late, in the time-out zone
  task automatic case_align_timeout();
    bit  locked, reached;
    int  waited;
    real worst_ps;
    first_lock(locked);
    wait_cycles(LockCycles);
    ref_on = 1'b0;
    wait_state(StHold, 8, reached);
    #(2000.0 - 8.0 * 8.0);
    align_timeouts = 0;
    ref_shift_ns += 2.0;
    ref_on = 1'b1;
    wait_lock(100, waited);
    check(align_timeouts > 0, $sformatf("ALIGN acts on %0d time-out readings", align_timeouts));
    check(align_timeout_runs == 0 && align_timeout_drifts == 0,
          $sformatf("%0d runs of swallows and %0d drift estimates from time-out readings", align_timeout_runs,
                    align_timeout_drifts));
    check(lock === 1'b1 && waited * 8 <= 800, $sformatf("relock %0d cycles after the return", waited));
    worst_phase(LockCycles, 0.0, worst_ps);
    check(worst_ps < 20.0, $sformatf("phase within 20 ps after relock, worst %0.1f ps", worst_ps));
  endtask

  // Time-outs beside CAL's window results
  // With the short time-out of this case's fit a conversion started by a
  // reference edge 2.3 ns after a div_clk edge times out before the next one.
  // When CAL starts, the DCO is set to 4 GHz at its code and the reference
  // moved there, so that conversion lands beside every window's result.
  localparam real CalReferenceNs = 2.3;

  task automatic case_cal_timeout();
    bit  locked, reached;
    int  grid, waited;
    real worst_ps, edge_ns;
    wait_state(StCal, 1000, reached);
    check(reached, "cold start reaches CAL");
    model.dco_x0 += 1.0 / 16.0 - 1.0 / (model.dco_now_ghz * model.dco_now_ghz);
    @(posedge div_clk);
    edge_ns = $realtime;
    grid = int'($floor((edge_ns - ref_start_ns - ref_shift_ns) / RefPeriodNs)) + 2;
    ref_shift_ns = edge_ns + 2.0 * RefPeriodNs + CalReferenceNs - ref_start_ns - grid * RefPeriodNs;
    wait_state(StGain, 400, reached);
    check(reached && cal_double_toggles > 0,
          $sformatf("CAL ends with %0d cycles of two done toggles", cal_double_toggles));
    check(cal_bad_takes == 0, $sformatf("%0d window results taken that were missing or a time-out's", cal_bad_takes));
    check(!cal_fail, "calibration passes");
    wait_lock(500, waited);
    check(lock === 1'b1, $sformatf("locks %0d cycles after CAL", waited));
    worst_phase(LockCycles, 0.0, worst_ps);
    check(worst_ps < 20.0, $sformatf("phase within 20 ps after lock, worst %0.1f ps", worst_ps));
  endtask

  // The DCO is moved so that the code the loop needs lies where a case wants
  // it, even beyond either end. Its 1/f^2 is linear in the code bits, so a
  // fractional code is interpolated between its two neighbours, and beyond the
  // ends the step of the last code is carried on.
  function automatic real code_x(input real code);
    int  low;
    real x_low, x_high;
    low    = code < 0.0 ? 0 : code >= 255.0 ? 254 : int'($floor(code));
    x_low  = 1.0 / (model.dco_ghz(band, 8'(low)) ** 2);
    x_high = 1.0 / (model.dco_ghz(band, 8'(low + 1)) ** 2);
    return x_low + (code - real'(low)) * (x_high - x_low);
  endfunction

  // Moves the needed code to target over count edges, a step at each edge
  task automatic ramp_needed_code(input real target, input int count);
    real step;
    step = (1.0 / 16.0 - code_x(target)) / real'(count);
    repeat (count) begin
      @(posedge div_clk);
      model.dco_x0 += step;
    end
    #0.02;
  endtask

  // Locked with the needed code near one end: the loop holds and the mean
  // code over the cycles matches it
  task automatic modulated_near_end(input real target, input int cycles);
    int  waited, low, high, outside;
    real sum_codes, worst_ps;
    ramp_needed_code(target, 1500);
    settle_within(400, waited);
    check(waited <= 400, $sformatf("locked again with the needed code at %0.1f, %0d cycles after the ramp", target,
                                   waited));
    sum_codes = 0.0;
    low       = 255;
    high      = 0;
    outside   = 0;
    worst_ps  = 0.0;
    repeat (cycles) begin
      wait_cycles(1);
      sum_codes += real'(fine);
      if (int'(fine) < low) low = int'(fine);
      if (int'(fine) > high) high = int'(fine);
      if ($abs(phase_ps) > worst_ps) worst_ps = $abs(phase_ps);
    end
    check(worst_ps < 20.0 && lock === 1'b1,
          $sformatf("lock holds at a needed code of %0.1f, worst %0.1f ps", target, worst_ps));
    check($abs(sum_codes / real'(cycles) - target) < 0.1,
          $sformatf("mean code %0.3f over %0d cycles against %0.1f, codes %0d to %0d", sum_codes / real'(cycles),
                    cycles, target, low, high));
    check(high - low <= 3 && (target < 128.0 ? low <= 1 : high >= 254),
          $sformatf("codes %0d to %0d around %0.1f", low, high, target));
  endtask

  // Needed code beyond the end: the code and the integrator stay at the end on
  // every cycle while the modulator's residue keeps moving
  task automatic modulated_clamp(input real target, input logic [7:0] end_code, input int cycles);
    int          off_end, integrator_off, residue_moves;
    logic [12:0] residue_before;
    real         phase_start;
    ramp_needed_code(target, 100);
    wait_cycles(64);
    off_end        = 0;
    integrator_off = 0;
    residue_moves  = 0;
    phase_start    = phase_ps;
    residue_before = model.dut.u_filter.residue_q;
    repeat (cycles) begin
      wait_cycles(1);
      if (fine != end_code) off_end++;
      if (model.dut.u_filter.integrator_q != 20'(end_code) << 12) integrator_off++;
      if (model.dut.u_filter.residue_q != residue_before) residue_moves++;
      residue_before = model.dut.u_filter.residue_q;
    end
    check(off_end == 0 && integrator_off == 0,
          $sformatf("needed code %0.1f: fine at %0d on every one of %0d cycles (%0d off), integrator %0d cycles off",
                    target, end_code, cycles, off_end, integrator_off));
    check(residue_moves > cycles / 2, $sformatf("the modulator keeps running at the clamp, residue moved in %0d cycles",
                                                residue_moves));
    check(end_code == 8'd255 ? phase_ps > phase_start : phase_ps < phase_start,
          $sformatf("the phase runs away the way the clamp holds it, %0.1f to %0.1f ps", phase_start, phase_ps));
  endtask

  task automatic case_modulator_top();
    bit locked;
    first_lock(locked);
    wait_cycles(LockCycles);
    modulated_near_end(254.6, 256);
    modulated_clamp(256.0, 8'd255, 128);
  endtask

  task automatic case_modulator_bottom();
    bit locked;
    first_lock(locked);
    wait_cycles(LockCycles);
    modulated_near_end(0.4, 256);
    modulated_clamp(-1.0, 8'd0, 128);
  endtask

  // HOLD with the modulator running on the held integrator
  // The needed code is set half-way between two codes first. The mean code
  // over HOLD is the integrator's, so the phase moves by the integrator's own
  // error only, where a rounded code would move it by half a code a cycle,
  // 114 ps over 2 us at 0.91 ps a code.
  localparam int  HoldCycles = 200;
  localparam real HoldNeeded = 130.5;

  task automatic case_hold_modulated();
    bit         locked, reached;
    int         waited, low, high, other;
    longint     sum_codes;
    logic [19:0] held;
    real        phase_before, phase_after, rounded_ps, worst_ps;
    first_lock(locked);
    wait_cycles(LockCycles);
    ramp_needed_code(HoldNeeded, 300);
    settle_within(400, waited);
    check(waited <= 400, $sformatf("locked with the needed code at %0.1f, %0d cycles after the ramp", HoldNeeded,
                                   waited));
    wait_cycles(4 * LockCycles);
    phase_before = 0.0;
    repeat (LockCycles) begin
      wait_cycles(1);
      phase_before += phase_ps / real'(LockCycles);
    end
    ref_on = 1'b0;
    wait_state(StHold, 8, reached);
    wait_cycles(2);
    held      = model.dut.u_filter.integrator_q;
    sum_codes = 0;
    low       = 255;
    high      = 0;
    other     = 0;
    repeat (HoldCycles) begin
      wait_cycles(1);
      sum_codes += longint'(fine);
      if (int'(fine) < low) low = int'(fine);
      if (int'(fine) > high) high = int'(fine);
      if (model.dut.u_filter.integrator_q != held) other++;
    end
    check(reached && other == 0, $sformatf("HOLD keeps the integrator at %0.4f codes", real'(held) / 4096.0));
    check(low == int'(held >> 12) && high == low + 1,
          $sformatf("HOLD codes %0d to %0d around %0.4f, the modulator running", low, high, real'(held) / 4096.0));
    check(sum_codes * 4096 - longint'(HoldCycles) * longint'(held) <= 4096 + HoldCycles
          && longint'(HoldCycles) * longint'(held) - sum_codes * 4096 <= 4096 + HoldCycles,
          $sformatf("HOLD mean code %0.4f against the integrator's %0.4f", real'(sum_codes) / real'(HoldCycles),
                    real'(held) / 4096.0));

    // Phase on return, at the same grid
    #(2000.0 - 8.0 * (8.0 + 2.0 + HoldCycles));
    ref_on = 1'b1;
    @(posedge ref_clk);
    wait_cycles(1);
    phase_after = phase_ps;
    // a code higher than needed makes the divided clock early, a negative error
    rounded_ps  = (real'((held + 20'd2048) >> 12) - real'(held) / 4096.0)
                  * 8000.0 * model.dco_fine_bit[0] * (model.dco_now_ghz ** 2) / 2.0 * 250.0;
    check($abs(phase_after - phase_before) < 20.0,
          $sformatf("phase moved %+0.1f ps over 2 us of HOLD (%+0.1f ps with the code rounded)",
                    phase_after - phase_before, -rounded_ps));
    wait_lock(100, waited);
    check(lock === 1'b1 && waited * 8 <= 800, $sformatf("relock %0d cycles after the return", waited));
    worst_phase(LockCycles, 0.0, worst_ps);
    check(worst_ps < 20.0, $sformatf("phase within 20 ps after relock, worst %0.1f ps", worst_ps));
  endtask

  // Through the gear shift, the code against the filter's own input each cycle
  // Read between edges, the integrator plus the proportional term is what the
  // next edge modulates. Each code must be its floor or one above, and the
  // codes must sum to the inputs within one code plus the dither's half LSB a
  // cycle, so the shift neither loses nor adds charge in the modulator.
  task automatic case_gear_modulator();
    bit     reached;
    int     cycles, after_shift, off_floor, waited;
    longint input_now, input_sum, code_sum, floor_code;
    real    worst_ps;
    wait_state(StAcq, 1000, reached);
    check(reached, "warm start reaches ACQ");
    cycles      = 0;
    after_shift = -1;
    off_floor   = 0;
    input_sum   = 0;
    code_sum    = 0;
    worst_ps    = 0.0;
    while (after_shift < 64 && cycles < 400) begin
      input_now = longint'(model.dut.u_filter.integrator_now) + longint'(model.dut.u_filter.proportional);
      wait_cycles(1);
      cycles++;
      if (after_shift >= 0) after_shift++;
      else if (model.dut.state == StTrack) after_shift = 0;
      floor_code = input_now >>> 12;
      if (floor_code < 0) floor_code = -1;
      if (floor_code > 255) floor_code = 255;
      if (!(longint'(fine) == floor_code || longint'(fine) == floor_code + 1)) off_floor++;
      input_sum += input_now;
      code_sum  += longint'(fine) * 4096;
      if (after_shift >= 0 && after_shift < LockCycles && $abs(phase_ps) > worst_ps) worst_ps = $abs(phase_ps);
    end
    check(after_shift == 64, $sformatf("ACQ hands over to TRACK, %0d cycles followed", cycles));
    check(off_floor == 0, $sformatf("every code is its input's floor or one above, %0d off over %0d cycles",
                                    off_floor, cycles));
    check(code_sum - input_sum <= 4096 + cycles && input_sum - code_sum <= 4096 + cycles,
          $sformatf("codes sum to the inputs within a code, %0.3f codes apart over %0d cycles",
                    real'(code_sum - input_sum) / 4096.0, cycles));
    check(worst_ps < 40.0, $sformatf("phase within 40 ps through the gear shift, worst %0.1f ps", worst_ps));
    wait_lock(200, waited);
    check(lock === 1'b1, "locks in TRACK");
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "tb_logic: no +case=NAME");
    if (case_name == "late_reference") ref_on = 1'b0;

    #1 rst_n = 1'b0;
    #20 rst_n = 1'b1;

    if (case_name == "cold_start") case_cold_start();
    else if (case_name == "cal_fail") case_cal_fail();
    else if (case_name == "loss_0") case_reference_loss(0.0);
    else if (case_name == "loss_plus_0p5") case_reference_loss(0.5);
    else if (case_name == "loss_minus_0p5") case_reference_loss(-0.5);
    else if (case_name == "loss_plus_2") case_reference_loss(2.0);
    else if (case_name == "loss_minus_2") case_reference_loss(-2.0);
    else if (case_name == "loss_plus_3p9") case_reference_loss(3.9);
    else if (case_name == "loss_minus_3p9") case_reference_loss(-3.9);
    else if (case_name == "hold_drift_plus_25") case_hold_drift(25);
    else if (case_name == "hold_drift_minus_25") case_hold_drift(-25);
    else if (case_name == "late_reference") case_late_reference();
    else if (case_name == "loss_in_band") case_start_up_loss(StBand, 20, 300.0);
    else if (case_name == "loss_into_gain") case_start_up_loss(StCal, 120, 1600.0);
    else if (case_name == "loss_in_gain") case_start_up_loss(StGain, 10, 300.0);
    else if (case_name == "bias_power_down") case_bias_power_down();
    else if (case_name == "saturated_late") case_saturated(-60.0);
    else if (case_name == "saturated_early") case_saturated(60.0);
    else if (case_name == "gear_rebuild") case_gear_rebuild();
    else if (case_name == "align_wait_still") case_align_wait(-2.0);
    else if (case_name == "modulator_top") case_modulator_top();
    else if (case_name == "modulator_bottom") case_modulator_bottom();
    else if (case_name == "hold_modulated") case_hold_modulated();
    else if (case_name == "gear_modulator") case_gear_modulator();
    else if (case_name == "track_activity") case_track_activity();
    else if (case_name == "align_timeout") case_align_timeout();
    else if (case_name == "cal_timeout") case_cal_timeout();
    else $fatal(1, "tb_logic: unknown case %s", case_name);

    check(unknown_outputs == 0, $sformatf("no unknown output after reset, %0d seen", unknown_outputs));
    check(!hold_before_gain, "HOLD only after the gain step");
    $display("case %s checks %0d failures %0d", case_name, checks, failures);
    $finish;
  end

  // Runaway guard, in reference periods
  initial begin
    repeat (5000) #(RefPeriodNs);
    $display("check fail case did not finish within 40 us");
    $finish;
  end

endmodule
