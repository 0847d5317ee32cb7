// Loop latency, gain normalisation and closed-loop acquisition from warm start.
`timescale 1ns / 1ps
module tb_loop;
  import pll_pkg::*;

  logic div_clk = 1'b0;
  logic rst_n = 1'b1;

  int passed = 0;
  int failed = 0;

  always #4 div_clk = ~div_clk;

  // The open-loop instances program a manual offset of Ts + 7 tres, so a Stop
  // inside the Nf = 7 bin reads zero and the fine code stays put.
  pll_harness #(.StepPs(7.5), .OffsetOnBin(1'b1))       nominal (.div_clk(div_clk), .rst_n(rst_n));
  pll_harness #(.StepPs(15.0), .OffsetOnBin(1'b1))      coarse_step (.div_clk(div_clk), .rst_n(rst_n));
  pll_harness #(.FineGainCode(10'd460), .DcoGainPs(1.8), .OffsetOnBin(1'b1))
                                                        steep_dco (.div_clk(div_clk), .rst_n(rst_n));
  pll_harness #(.FineStart(8'd128))                     closed (.div_clk(div_clk), .rst_n(rst_n));
  pll_harness #(.FineStart(8'd156), .SlowPeriodPs(330.0), .StepPs(9.0)) closed_slow (.div_clk(div_clk), .rst_n(rst_n));

  // Presets 26 and 47 codes off, both signs, started in the saturated zone
  // The integrator takes only the error's sign until the phase is inside the
  // fine window, so these pull in on the sign steps and the proportional term.
  localparam int FarCases = 4;
  real FarCodes [FarCases] = '{154.0, 102.0, 175.0, 81.0};
  pll_harness #(.FineStart(8'd128)) far_0 (.div_clk(div_clk), .rst_n(rst_n));
  pll_harness #(.FineStart(8'd128)) far_1 (.div_clk(div_clk), .rst_n(rst_n));
  pll_harness #(.FineStart(8'd128)) far_2 (.div_clk(div_clk), .rst_n(rst_n));
  pll_harness #(.FineStart(8'd128)) far_3 (.div_clk(div_clk), .rst_n(rst_n));
  int far_lock [FarCases] = '{-1, -1, -1, -1};

  // ALIGN from just outside its window, the longest case: 15 swallows
  pll_harness #(.FineStart(8'd128)) align_far (.div_clk(div_clk), .rst_n(rst_n));
  int align_far_start = -1;
  int align_far_end = -1;
  int align_far_swallows = 0;
  int align_far_runs = 0;
  bit align_far_last = 1'b0;

  // The reference lost in the middle of a run of swallows
  pll_harness #(.FineStart(8'd128)) align_lost (.div_clk(div_clk), .rst_n(rst_n));
  int align_lost_swallows = 0;
  int align_lost_in_hold = 0;

  // Gear shift and a rebuild of the loop terms during TRACK, phase checked every cycle
  pll_harness #(.FineStart(8'd128)) rebuild (.div_clk(div_clk), .rst_n(rst_n));
  real rebuild_trim_ps = 0.0;
  real rebuild_phase;
  real rebuild_worst = 0.0;
  int  rebuild_track_cycles = 0;
  int  rebuild_commits = 0;
  int  rebuild_partial = 0;
  bit  rebuild_commit_now = 1'b0;
  logic [Terms-1:0][CoefWidth-1:0] rebuild_terms_before;


  `include "check.svh"

  // Wait for some div_clk edges, then sample just after the last one
  `define WAIT_EDGES(count) begin repeat (count) @(posedge div_clk); #0.5; end

  logic [7:0] fine_before [3];
  logic [7:0] fine_after [3];
  logic [19:0] integrator_before;
  int          integral_move, proportional_gap;
  int         cycles;

  // Reset falls after time zero so the serial-clocked registers see it
  initial #1 rst_n = 1'b0;

  // Warm start timing and alignment monitors
  int  cycle_count = 0;
  int  bias_end = -1;
  int  acq_start = -1;
  bit  ready_at_align = 1'b0;
  bit  hold_seen = 1'b0;
  int  swallows = 0;
  int  swallows_inside = 0;
  real phase;

  always @(negedge div_clk) begin
    cycle_count++;
    if (bias_end < 0 && rst_n && nominal.dut.state == StAlign) begin
      bias_end       = cycle_count;
      ready_at_align = nominal.dut.gains_ready;
    end
    if (acq_start < 0 && nominal.dut.state == StAcq) acq_start = cycle_count;
    if (closed.reference_on && (nominal.dut.state == StHold || closed.dut.state == StHold)) hold_seen = 1'b1;

    // A swallow must never be decided on a phase that was already inside the
    // window before it, so the phase of the previous cycle is checked.
    if (closed.swallow) begin
      swallows++;
      if ($abs(phase) < 230.0) swallows_inside++;
    end
    phase = closed.dt - closed.lock_point();
    if (phase >= 4000.0) phase -= 8000.0;

    if (align_far_start < 0 && rst_n && align_far.dut.state == StAlign) align_far_start = cycle_count;
    if (align_far_end < 0 && align_far.dut.state == StAcq) align_far_end = cycle_count;
    if (align_far.swallow) align_far_swallows++;
    if (align_far.swallow && !align_far_last) align_far_runs++;
    align_far_last = align_far.swallow;

    if (align_lost.swallow) begin
      align_lost_swallows++;
      if (align_lost_swallows == 5) align_lost.reference_on = 1'b0;
      if (align_lost.dut.state != StAlign) align_lost_in_hold++;
    end

    // The terms in use change only when a complete set is committed
    if (rebuild.dut.u_terms.fine_terms != rebuild_terms_before) begin
      if (rebuild_commit_now) rebuild_commits++;
      else rebuild_partial++;
    end
    rebuild_phase = rebuild.dt - rebuild.lock_point() - rebuild_trim_ps;
    if (rebuild.dut.state == StTrack) begin
      rebuild_track_cycles++;
      if ($abs(rebuild_phase) > rebuild_worst) rebuild_worst = $abs(rebuild_phase);
    end

    if (far_lock[0] < 0 && far_0.lock) far_lock[0] = cycle_count;
    if (far_lock[1] < 0 && far_1.lock) far_lock[1] = cycle_count;
    if (far_lock[2] < 0 && far_2.lock) far_lock[2] = cycle_count;
    if (far_lock[3] < 0 && far_3.lock) far_lock[3] = cycle_count;
  end

  always @(posedge div_clk) begin
    rebuild_commit_now   = rebuild.dut.u_terms.complete && !rebuild.dut.u_terms.changed;
    rebuild_terms_before = rebuild.dut.u_terms.fine_terms;
  end

  initial begin
    // Open loop at the lock point
    nominal.set_dt(nominal.lock_point() - 3.0);
    coarse_step.set_dt(coarse_step.lock_point() - 3.0);
    steep_dco.set_dt(steep_dco.lock_point() - 3.0);
    closed.set_dt(3000.0);
    closed.set_loop(1'b1, 133.7);
    closed_slow.set_dt(6500.0);
    closed_slow.set_loop(1'b1, 147.1);
    far_0.set_dt(far_0.lock_point() + 60.0);
    far_0.set_loop(1'b1, FarCodes[0]);
    far_1.set_dt(far_1.lock_point() - 60.0);
    far_1.set_loop(1'b1, FarCodes[1]);
    far_2.set_dt(far_2.lock_point() + 60.0);
    far_2.set_loop(1'b1, FarCodes[2]);
    far_3.set_dt(far_3.lock_point() - 60.0);
    far_3.set_loop(1'b1, FarCodes[3]);
    align_far.set_dt(align_far.lock_point() + 300.0);
    align_lost.set_dt(align_lost.lock_point() + 300.0);
    align_lost.set_loop(1'b1, 128.0);
    align_far.set_loop(1'b1, 128.0);
    rebuild.set_dt(rebuild.lock_point() + 120.0);
    rebuild.set_loop(1'b1, 129.6);

    `WAIT_EDGES(2)
    rst_n = 1'b1;
    `WAIT_EDGES(120)
    check(nominal.dut.state == StTrack, $sformatf("open loop reaches tracking, state %0d", nominal.dut.state));
    check(nominal.fine == 8'd128, $sformatf("fine holds at the preset, %0d", nominal.fine));
    $display("warm start: alignment at cycle %0d, acquisition at cycle %0d", bias_end, acq_start);
    check(ready_at_align, "loop terms and gains ready when bias ends");
    check(acq_start >= 0 && acq_start - bias_end <= 2, "acquisition within two cycles of the end of bias");
    check(!hold_seen, "no HOLD on a warm start");

    // Latency: a Stop 30 ps late reaches fine exactly two edges later
    // The Stop time is changed half a cycle ahead of the edge it applies to.
    @(negedge div_clk);
    nominal.set_dt(nominal.lock_point() + 30.0 - 3.0);
    coarse_step.set_dt(coarse_step.lock_point() + 30.0 - 3.0);
    steep_dco.set_dt(steep_dco.lock_point() + 30.0 - 3.0);
    fine_before[0] = nominal.fine;
    fine_before[1] = coarse_step.fine;
    fine_before[2] = steep_dco.fine;
    integrator_before = nominal.dut.u_filter.integrator_q;
    @(negedge div_clk);
    nominal.set_dt(nominal.lock_point() - 3.0);
    coarse_step.set_dt(coarse_step.lock_point() - 3.0);
    steep_dco.set_dt(steep_dco.lock_point() - 3.0);
    `WAIT_EDGES(1)
    check(nominal.fine == fine_before[0], "fine unchanged one edge after the Stop");
    `WAIT_EDGES(1)
    fine_after[0] = nominal.fine;
    fine_after[1] = coarse_step.fine;
    fine_after[2] = steep_dco.fine;
    $display("30 ps step: fine %0d -> %0d (7.5 ps step), %0d -> %0d (15 ps step), %0d -> %0d (double fine gain)",
             fine_before[0], fine_after[0], fine_before[1], fine_after[1], fine_before[2], fine_after[2]);
    check(fine_after[0] == fine_before[0] + 8'd3, "two edges after the Stop fine moves by 0.10 code/ps");

    // The readings at the lock point are a few 2^-12 codes off zero, so the
    // integrator creeps by that much a cycle.
    integral_move = int'(nominal.dut.u_filter.integrator_q) - int'(integrator_before);
    check(integral_move > -40 && integral_move < 40,
          $sformatf("integrator within 40 (2^-12 code) while the proportional step lands, moved %0d", integral_move));
    check(fine_after[1] == fine_after[0], "a 15 ps step gives the same codes per ps");
    // Half of 3.0 codes lands on 1 or 2, and the modulator's carry can move
    // either code by one more, so the halved gain and the proportional terms
    // themselves are checked as well.
    check(fine_after[2] >= fine_before[2] + 8'd1 && fine_after[2] <= fine_before[2] + 8'd3
          && $abs(2 * int'(steep_dco.dut.kp) - int'(nominal.dut.kp)) <= 2,
          $sformatf("twice the fine gain halves the codes per ps, Kp %0d against %0d", steep_dco.dut.kp, nominal.dut.kp));
    proportional_gap = 2 * int'(steep_dco.dut.u_filter.proportional) - int'(nominal.dut.u_filter.proportional);
    check(proportional_gap >= -16 && proportional_gap <= 16,
          $sformatf("the proportional term halves with twice the fine gain, %0d against %0d (2^-12 code)",
                    steep_dco.dut.u_filter.proportional, nominal.dut.u_filter.proportional));
    `WAIT_EDGES(1)
    check(nominal.fine == fine_before[0], "fine returns after the single late Stop");

    // The integral step of 30 ps (Ki 0.0026 code/ps) lands one edge later
    integral_move = int'(nominal.dut.u_filter.integrator_q) - int'(integrator_before);
    $display("30 ps step: integrator moves by %0d (2^-12 code) three edges after the Stop", integral_move);
    check(integral_move > 280 && integral_move < 350, "integral step of a 30 ps error three edges after the Stop");

    // Codes per count double with the step
    @(negedge div_clk);
    nominal.set_dt(nominal.lock_point() + 4.0 * 7.5 - 3.0);
    coarse_step.set_dt(coarse_step.lock_point() + 4.0 * 15.0 - 3.0);
    @(negedge div_clk);
    nominal.set_dt(nominal.lock_point() - 3.0);
    coarse_step.set_dt(coarse_step.lock_point() - 3.0);
    `WAIT_EDGES(2)
    check(nominal.fine != 8'd128 && coarse_step.fine - 8'd128 == 2 * (nominal.fine - 8'd128),
          $sformatf("four counts give %0d codes at 7.5 ps and %0d at 15 ps",
                    nominal.fine - 8'd128, coarse_step.fine - 8'd128));

    // Lock is lost after four cycles beyond 40 ps, not three
    `WAIT_EDGES(20)
    check(nominal.lock, "open loop at the lock point holds lock");
    @(negedge div_clk);
    nominal.set_dt(nominal.lock_point() + 60.0 - 3.0);
    `WAIT_EDGES(6)
    check(nominal.lock, "lock holds after three errors beyond 40 ps");
    `WAIT_EDGES(1)
    check(!nominal.lock, "lock drops after four errors beyond 40 ps");
    nominal.set_dt(nominal.lock_point() - 3.0);

    // Closed loop from a 3 ns phase error and a 6 code frequency error
    cycles = 0;
    while (!closed.lock && cycles < 400) begin
      @(posedge div_clk);
      cycles++;
    end
    $display("closed loop: lock after %0d cycles, fine %0d, dt %0.1f ps against %0.1f ps",
             cycles, closed.fine, closed.dt, closed.lock_point());
    check(closed.lock, "closed loop locks from 3 ns and 6 codes");
    $display("closed loop: %0d swallows, %0d inside the window", swallows, swallows_inside);
    check(swallows > 0 && swallows_inside == 0, "no second swallow on a stale error");
    check($abs(closed.dt - closed.lock_point()) < 20.0, "locked phase within 20 ps");

    cycles = 0;
    while (!closed_slow.lock && cycles < 400) begin
      @(posedge div_clk);
      cycles++;
    end
    $display("closed loop, Ts 330 ps: lock %0d, fine %0d, dt %0.1f ps against %0.1f ps",
             closed_slow.lock, closed_slow.fine, closed_slow.dt, closed_slow.lock_point());
    check(closed_slow.lock, "closed loop locks with Ts 330 ps from 6.1 ns and 9 codes");

    $display("ALIGN from +300 ps: %0d swallows in %0d run, %0d cycles", align_far_swallows, align_far_runs,
             align_far_end - align_far_start);
    check(align_far_swallows == 15 && align_far_runs == 1, "all 15 swallows of one reading on consecutive cycles");
    check(align_far_end > align_far_start && align_far_end - align_far_start <= 20, "ALIGN from +300 ps within 20 cycles");

    `WAIT_EDGES(10)
    check(align_lost.dut.state == StHold && align_lost_in_hold == 0 && align_lost_swallows < 15,
          $sformatf("swallows stop when the reference is lost, %0d issued", align_lost_swallows));
    align_lost.reference_on = 1'b1;
    cycles = 0;
    while (!align_lost.lock && cycles < 300) begin
      @(posedge div_clk);
      cycles++;
    end
    check(align_lost.lock, $sformatf("relock after a loss during ALIGN, %0d cycles", cycles));

    // Rebuild during TRACK: a 3 ps trim moves the lock point
    while (!rebuild.lock && cycle_count < 400) @(posedge div_clk);
    check(rebuild.lock, "rebuild case locks from +120 ps and 2 codes");
    check(rebuild_worst < 30.0, $sformatf("phase within 30 ps from the gear shift on, worst %0.1f ps", rebuild_worst));
    rebuild_worst = 0.0;
    rebuild.write_register(7'h09, 16'd48);
    rebuild_trim_ps = 3.0;
    `WAIT_EDGES(40)
    $display("rebuild during TRACK: %0d commits, %0d partial changes, worst phase %0.1f ps, lock %0d",
             rebuild_commits, rebuild_partial, rebuild_worst, rebuild.lock);
    check(rebuild.dut.u_terms.offset_q == rebuild.dut.offset, "loop terms rebuilt on the trimmed offset");
    check(rebuild_commits >= 2 && rebuild_partial == 0, "terms in use change only by whole committed sets");
    check(rebuild_worst < 20.0 && rebuild.lock, "lock holds through the rebuild, phase within 20 ps every cycle");

    // Far presets, counted from the reset release
    while (cycle_count < 400 && (far_lock[0] < 0 || far_lock[1] < 0 || far_lock[2] < 0 || far_lock[3] < 0))
      @(posedge div_clk);
    for (int index = 0; index < FarCases; index++) begin
      $display("preset %0.0f codes off: lock at cycle %0d", FarCodes[index] - 128.0, far_lock[index]);
      check(far_lock[index] > 0 && far_lock[index] < 400,
            $sformatf("preset %0.0f codes off locks within 400 cycles", FarCodes[index] - 128.0));
    end

    // Reference loss and relock
    closed.reference_on = 1'b0;
    `WAIT_EDGES(8)
    check(closed.dut.state == StHold && !closed.lock, "lost reference parks the loop in HOLD");
    closed.reference_on = 1'b1;
    cycles = 0;
    while (!closed.lock && cycles < 200) begin
      @(posedge div_clk);
      cycles++;
    end
    $display("relock after %0d cycles", cycles);
    check(closed.lock, "loop relocks when the reference returns");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

  initial begin
    #20000;
    $display("FAIL timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1);
  end

endmodule
