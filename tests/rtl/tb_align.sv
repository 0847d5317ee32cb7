// ALIGN's wait on its drift estimate and its time-out readings, with the sequencer alone and a phase
// that the bench moves, and the return to band search from a fine code held at an end in ACQ.
`timescale 1ns / 1ps
module tb_align;
  import pll_pkg::*;

  localparam real WindowPs   = 270.0;
  localparam int  WaitCycles = 32;

  logic                         clk = 1'b0;
  logic                         rst_n = 1'b1;
  logic signed [ErrorWidth-1:0] error = '0;
  logic                         error_valid = 1'b0;
  logic                         error_timeout = 1'b0;
  logic                         ref_lost = 1'b0;
  logic                         railed = 1'b0;
  logic                         preset;
  pll_state_e                   state;
  logic                         swallow;

  int passed = 0;
  int failed = 0;

  always #4 clk = ~clk;

  pll_sequencer dut (
    .clk               (clk),
    .rst_n             (rst_n),
    .warm_start        (1'b1),
    .band_stored       (6'd32),
    .fine_stored       (7'd64),
    .en_slow_stored    ('0),
    .en_fast_stored    ('0),
    .slow_period_stored('0),
    .step_stored       ('0),
    .fine_gain_stored  ('0),
    .error             (error),
    .error_valid       (error_valid),
    .error_timeout     (error_timeout),
    .ref_lost          (ref_lost),
    .fine_railed       (railed),
    .band_start        (),
    .band_done         (1'b0),
    .band_abort        (),
    .band_found        ('0),
    .cal_start         (),
    .cal_done          (1'b0),
    .en_slow_found     ('0),
    .en_fast_found     ('0),
    .slow_period_found ('0),
    .step_found        ('0),
    .gain_start        (),
    .gain_done         (1'b0),
    .gain_abort        (),
    .fine_gain_found   ('0),
    .gains_start       (),
    .gains_ready       (1'b1),
    .state             (state),
    .band              (),
    .en_slow           (),
    .en_fast           (),
    .slow_period       (),
    .step              (),
    .fine_gain         (),
    .integrator_preset (preset),
    .integrator_code   (),
    .filter_run        (),
    .filter_acquire    (),
    .filter_sign_only  (),
    .swallow           (swallow),
    .tdc_rearm         ()
  );

  `include "check.svh"

  function automatic real wrapped_ps(input real value_ps);
    while (value_ps >= 4000.0) value_ps -= 8000.0;
    while (value_ps < -4000.0) value_ps += 8000.0;
    return value_ps;
  endfunction

  // Phase and its readings
  // The phase moves from the start of ALIGN. A swallow high during a cycle
  // adds 500 ps at the next edge, and a reading on every edge gives the phase
  // of two edges before. A phase in the time-out zone, a Stop more than 5.13 ns
  // after Start with the lock point 290 ps after it, reads as a time-out, one
  // fixed error whatever the phase.
  localparam real ZoneLowPs     = 5130.0 - 290.0 - 8000.0;
  localparam real ZoneHighPs    = -290.0;
  localparam real TimeoutReadPs = -3200.0;

  real phase_ps = 0.0;
  real drift_ps = 0.0;
  real reading_ps = 0.0;
  bit  zone_on = 1'b0;

  function automatic bit in_zone(input real value_ps);
    return zone_on && value_ps >= ZoneLowPs && value_ps < ZoneHighPs;
  endfunction

  always @(posedge clk) begin
    if (state == StAlign) phase_ps <= wrapped_ps(phase_ps + drift_ps + (swallow ? 500.0 : 0.0));
    reading_ps    <= phase_ps;
    error         <= ErrorWidth'($rtoi((in_zone(reading_ps) ? TimeoutReadPs : reading_ps) * 16.0));
    error_timeout <= in_zone(reading_ps);
    error_valid   <= state == StAlign;
  end

  // Time-out readings in ALIGN
  // One that ALIGN acts on must start no run of several swallows and leave the
  // drift estimate as it was.
  int timeout_readings = 0, timeout_runs = 0, timeout_drift_changes = 0;

  always @(posedge clk) begin
    logic signed [ErrorWidth-1:0] drift_before;
    bit                           acted;
    acted        = state == StAlign && error_valid && error_timeout && dut.skip_q == '0
                   && dut.swallows_left_q == '0 && !ref_lost;
    drift_before = dut.align_drift_q;
    if (acted) begin
      #1;
      timeout_readings++;
      if (dut.swallows_left_q != '0) timeout_runs++;
      if (dut.align_drift_q != drift_before || dut.align_check_q) timeout_drift_changes++;
    end
  end

  // A reading that ALIGN leaves without a swallow while outside its window
  // A wait lasts from such a reading to the next swallow or the end of ALIGN.
  logic waiting;
  int   wait_length = 0;

  assign waiting = state == StAlign && error_valid && !dut.aligned && dut.swallows_needed == '0
                   && dut.swallows_left_q == '0 && dut.skip_q == '0;

  always @(posedge clk) begin
    if (state != StAlign || swallow) begin
      wait_length <= 0;
    end else if (waiting || wait_length > 0) begin
      wait_length <= wait_length + 1;
    end
  end

  // One start of ALIGN
  // The phase drifts by ramp_ps a cycle from start_ps. When the second run of
  // swallows starts, the drift becomes after_ps, and with place set the phase
  // is moved so that the run lands where the measured estimate carries it to
  // aim_ps, outside the window. Gives the cycles of the longest wait and of
  // ALIGN after the second run starts.
  task automatic align_case(input string name, input real start_ps, input real ramp_ps, input real after_ps,
                            input bit place, input real aim_ps, input int limit,
                            output int longest, output int align_cycles);
    int  runs, cycles;
    real base_ps, target_ps;
    bit  swallow_before;
    rst_n = 1'b0;
    phase_ps = start_ps;
    drift_ps = ramp_ps;
    zone_on = 1'b0;
    #20 rst_n = 1'b1;
    runs = 0;
    cycles = 0;
    swallow_before = 1'b0;
    while (runs < 2 && cycles < 400) begin
      @(posedge clk);
      #1;
      cycles++;
      if (swallow && !swallow_before) runs++;
      swallow_before = swallow;
    end
    base_ps   = real'($signed(dut.align_base_q)) / 16.0;
    target_ps = (base_ps + aim_ps) / 2.0;
    check(runs == 2 && $signed(dut.align_drift_q) > 0 && (!place || target_ps < -(WindowPs + 20.0)),
          $sformatf("%s: second run aimed with a drift of %0.1f ps, no-drift landing %0.1f ps", name,
                    real'($signed(dut.align_drift_q)) / 16.0, base_ps));

    // the run's swallows and its drift come on top of the move
    if (place) phase_ps = wrapped_ps(target_ps - (500.0 + after_ps) * (1 + int'(dut.swallows_left_q)));
    drift_ps = after_ps;
    longest = 0;
    align_cycles = 0;
    while (state == StAlign && align_cycles < limit) begin
      @(posedge clk);
      #1;
      align_cycles++;
      if (wait_length > longest) longest = wait_length;
    end
    check(state == StAcq, $sformatf("%s: ALIGN reaches the window within %0d cycles, %0d, phase %0.1f ps",
                                    name, limit, align_cycles, phase_ps));
  endtask

  // ALIGN started with the time-out zone in place: the phase from start_ps,
  // drifting by ramp_ps a cycle. Gives the cycles ALIGN took.
  task automatic zone_case(input string name, input real start_ps, input real ramp_ps, input int limit,
                           output int align_cycles);
    rst_n = 1'b0;
    phase_ps = start_ps;
    drift_ps = ramp_ps;
    zone_on = 1'b1;
    timeout_readings = 0;
    timeout_runs = 0;
    timeout_drift_changes = 0;
    #20 rst_n = 1'b1;
    wait (state == StAlign);
    align_cycles = 0;
    while (state == StAlign && align_cycles < limit) begin
      @(posedge clk);
      #1;
      align_cycles++;
    end
    check(state == StAcq, $sformatf("%s: ALIGN reaches the window within %0d cycles, %0d, phase %0.1f ps",
                                    name, limit, align_cycles, phase_ps));
    check(timeout_readings > 0, $sformatf("%s: ALIGN acted on %0d time-out readings", name, timeout_readings));
    check(timeout_runs == 0 && timeout_drift_changes == 0,
          $sformatf("%s: %0d runs of swallows and %0d drift estimates from time-out readings", name,
                    timeout_runs, timeout_drift_changes));
    zone_on = 1'b0;
  endtask

  // The fine code at an end in ACQ
  // From a still phase inside the window ALIGN hands over to ACQ at once, and
  // the bench gives ACQ no readings, so it stays there. A clamp held `held`
  // cycles, released for one and held again for `again`, gives the cycles
  // from the first hold to band search (0 if ACQ is never left) and whether
  // the integrator was preset on the way.
  task automatic rail_case(input int held, input int again, output int to_band, output bit preset_seen);
    int cycles;
    rst_n = 1'b0;
    phase_ps = 0.0;
    drift_ps = 0.0;
    zone_on = 1'b0;
    railed = 1'b0;
    #20 rst_n = 1'b1;
    cycles = 0;
    while (state != StAcq && cycles < 200) begin
      @(negedge clk);
      cycles++;
    end
    check(state == StAcq, $sformatf("rail: ACQ reached after %0d cycles", cycles));
    to_band = 0;
    preset_seen = 1'b0;
    for (cycles = 1; cycles <= held + 1 + again; cycles++) begin
      railed = cycles != held + 1;
      @(posedge clk);
      if (preset) preset_seen = 1'b1;
      @(negedge clk);
      if (state == StBand && to_band == 0) to_band = cycles;
    end
    railed = 1'b0;
  endtask

  int longest, cycles;
  bit preset_seen;

  initial begin
    // still phase: the first reading of the wait that does not move ends it
    align_case("still", 2000.0, 40.0, 0.0, 1'b1, -240.0, 48, longest, cycles);
    check(longest <= 4, $sformatf("still: the wait on the estimate lasts %0d cycles", longest));

    // phase creeping 13 ps a cycle toward the window, too slowly for the estimate
    align_case("creep", 2000.0, 100.0, 13.0, 1'b1, -260.0, 64, longest, cycles);
    // the wait counts from the reading that starts it, and the reading after
    // the drop starts the run on the next edge
    check(longest <= WaitCycles + 2 && longest > 4, $sformatf("creep: the wait on the estimate lasts %0d cycles", longest));

    // steady drift: runs of swallows aimed with the estimate, as before
    align_case("steady", 2000.0, 40.0, 40.0, 1'b0, 0.0, 64, longest, cycles);

    // the phase at the bottom of the time-out zone, still: about five swallows,
    // each followed by its three skipped readings
    zone_case("zone bottom", ZoneLowPs + 50.0, 0.0, 40, cycles);
    check(phase_ps > -WindowPs && phase_ps < WindowPs,
          $sformatf("zone bottom: lands at %0.1f ps, inside the window", phase_ps));

    // a run from +2 ns whose drift carries it into the zone
    zone_case("run into the zone", 2000.0, -60.0, 120, cycles);

    // the fine code clamped in ACQ for 64 cycles: back to band search, at the stored code
    rail_case(80, 0, cycles, preset_seen);
    check(cycles == 64 && preset_seen, $sformatf("rail held: band search after %0d cycles, preset %0d", cycles,
                                                 preset_seen));
    // a clamp released after 63 cycles starts its count again
    rail_case(63, 40, cycles, preset_seen);
    check(cycles == 0 && !preset_seen, $sformatf("rail released: band search after %0d cycles (0: never), preset %0d",
                                                 cycles, preset_seen));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
