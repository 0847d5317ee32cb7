// GAIN against an ideal TDC and a DCO of constant fine gain, over start phases, without and with
// the TDC's time-out, and with a result every other cycle.
`timescale 1ns / 1ps
module tb_gain;
  import pll_pkg::*;

  `include "tdc_model.svh"

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic signed [ErrorWidth-1:0] error = '0;
  logic error_valid = 1'b0;
  logic error_saturated = 1'b0;
  logic error_timeout = 1'b0;
  logic placing = 1'b0;
  logic code_load, done, active, place;
  logic [7:0] code;
  logic [9:0] fine_gain;

  int passed = 0;
  int failed = 0;

  always #4 clk = ~clk;

  fine_gain_cal dut (
    .clk             (clk),
    .rst_n           (rst_n),
    .start           (start),
    .abort           (1'b0),
    .error           (error),
    .error_valid     (error_valid),
    .error_saturated (error_saturated),
    .error_timeout   (error_timeout),
    .placing         (placing),
    .place           (place),
    .fine_gain_stored(10'd230),
    .code_stored     (8'd128),
    .code_load       (code_load),
    .code            (code),
    .done            (done),
    .active          (active),
    .fine_gain       (fine_gain)
  );

  `include "check.svh"

  // Loop around GAIN
  // The fine bank takes a loaded code on the next edge, and each reading
  // reaches GAIN two edges after the Stop it measures, as in the logic. The
  // reading is the caught edge plus the fine count in tres, so an unsaturated
  // one is exact to a step.
  real ts, tres, gain_ps, lock_code, stop_ps;
  logic [7:0] bank_code = 8'd128;
  logic signed [ErrorWidth-1:0] reading_q [2];
  logic saturated_q [2];
  logic timed_out_q [2];

  // Time-out zone
  // With the zone on, a reading whose error, Stop minus Start less 4 ns here,
  // falls from ZoneLowPs to ZoneHighPs is a time-out: saturated, one fixed
  // error. A placement asked for takes PlaceCycles cycles with placing high and
  // leaves the error at PlacedPs three cycles before it ends, as the
  // sequencer's swallows and its wait for a measured reading would.
  localparam real ZoneLowPs     = -3160.0;
  localparam real ZoneHighPs    = -290.0;
  localparam real TimeoutReadPs = -3200.0;
  localparam int  PlaceCycles   = 12;
  localparam real PlacedPs      = 1700.0;

  bit zone_on = 1'b0;
  bit alternate = 1'b0;
  int placements = 0, place_left = 0;

  function automatic bit in_zone(input real dt);
    real error_ps;
    error_ps = dt - 4000.0;
    error_ps = error_ps - 8000.0 * $floor(error_ps / 8000.0 + 0.5);
    return zone_on && error_ps >= ZoneLowPs && error_ps < ZoneHighPs;
  endfunction

  function automatic real decoded_ps(input real dt);
    tdc_result_t result;
    real edge_ps;
    result  = tdc_convert(dt, ts, tres, 0.0);
    edge_ps = dt - (dt - ts / 2.0 * $floor(dt / (ts / 2.0)));
    return edge_ps + result.fine_count * tres;
  endfunction

  always @(posedge clk) begin
    tdc_result_t result;
    if (code_load) bank_code <= code;
    stop_ps = stop_ps + gain_ps * (lock_code - real'(bank_code));
    if (place) begin
      placements++;
      place_left = PlaceCycles;
    end
    if (place_left > 0) begin
      place_left--;
      if (place_left == 3) stop_ps = 4000.0 + PlacedPs;
    end
    placing <= place_left > 0;
    result = tdc_convert(stop_ps, ts, tres, 0.0);
    reading_q[0]    <= ErrorWidth'($rtoi(16.0 * (in_zone(stop_ps) ? TimeoutReadPs : decoded_ps(stop_ps) - 4000.0)));
    saturated_q[0]  <= result.saturated || in_zone(stop_ps);
    timed_out_q[0]  <= in_zone(stop_ps);
    reading_q[1]    <= reading_q[0];
    saturated_q[1]  <= saturated_q[0];
    timed_out_q[1]  <= timed_out_q[0];
    error           <= reading_q[1];
    error_saturated <= saturated_q[1];
    error_timeout   <= timed_out_q[1];
    error_valid     <= !alternate || !error_valid;
  end

  // Cases: ring period, step, fine gain and lock code at the slow corner, where
  // the low code drifts 13 ps a cycle, and at tt, the last two again with the
  // time-out zone on and every start phase 2 ns deep inside it. In the last,
  // at slow with the lock code at 72, the results come every other cycle, as
  // for a Stop ahead of Start, and the high code moves the phase about half a
  // slow period between two of them, so a window can hold saturated readings
  // alone. Its drift then comes from the coarse steps, each end off by up to
  // half a zone over 16 cycles or more, so its bounds are wider.
  localparam int Cases = 6;
  localparam int Phases = 32;
  real cases_ts [Cases] = '{310.3, 310.3, 239.6, 310.3, 239.6, 310.3};
  real cases_tres [Cases] = '{4.97, 4.97, 5.82, 4.97, 5.82, 4.97};
  real cases_gain [Cases] = '{0.864, 0.864, 0.909, 0.864, 0.909, 0.864};
  real cases_lock [Cases] = '{111.0, 150.0, 137.0, 150.0, 137.0, 72.0};
  bit  cases_zone [Cases] = '{1'b0, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0};
  bit  cases_alternate [Cases] = '{1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1};
  real cases_gain_bound [Cases] = '{0.05, 0.05, 0.05, 0.05, 0.05, 0.15};
  real cases_code_bound [Cases] = '{2.0, 2.0, 2.0, 2.0, 2.0, 8.0};

  int fallbacks, cycles;
  string notes;
  real measured, worst_gain, worst_code;

  initial begin
    #1 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    for (int index = 0; index < Cases; index++) begin
      ts         = cases_ts[index];
      tres       = cases_tres[index];
      gain_ps    = cases_gain[index];
      lock_code  = cases_lock[index];
      zone_on    = cases_zone[index];
      alternate  = cases_alternate[index];
      placements = 0;
      fallbacks  = 0;
      worst_gain = 0.0;
      worst_code = 0.0;
      for (int phase = 0; phase < Phases; phase++) begin
        @(negedge clk);
        stop_ps   = (zone_on ? 2000.0 : 3600.0) + ts * phase / Phases;
        bank_code = 8'd128;
        start     = 1'b1;
        @(negedge clk);
        start  = 1'b0;
        cycles = 0;
        while (!done && cycles < 200) begin
          @(negedge clk);
          cycles++;
        end
        @(negedge clk);
        measured = real'(fine_gain) / 256.0;
        if (fine_gain == 10'd230 && code == 8'd128) fallbacks++;
        if ($abs(measured / gain_ps - 1.0) > worst_gain) worst_gain = $abs(measured / gain_ps - 1.0);
        if ($abs(real'(code) - lock_code) > worst_code) worst_code = $abs(real'(code) - lock_code);
        check(cycles < 200, $sformatf("Ts %0.1f lock code %0.0f phase %0d: GAIN ends", ts, lock_code, phase));
      end
      notes = zone_on ? ", time-out zone" : "";
      if (alternate) notes = {notes, ", a result every other cycle"};
      $display("Ts %0.1f ps, lock code %0.0f%s: %0d of %0d phases kept the stored gain, gain within %0.1f %%, code within %0.0f, %0d placements",
               ts, lock_code, notes, fallbacks, Phases, 100.0 * worst_gain, worst_code,
               placements);
      if (zone_on) check(placements >= Phases, $sformatf("Ts %0.1f: %0d placements for %0d phases started in the zone",
                                                       ts, placements, Phases));
      check(fallbacks == 0, $sformatf("Ts %0.1f lock code %0.0f: no phase keeps the stored gain", ts, lock_code));
      check(worst_gain < cases_gain_bound[index], $sformatf("Ts %0.1f lock code %0.0f: gain within %0.0f %%", ts,
                                                            lock_code, 100.0 * cases_gain_bound[index]));
      check(worst_code <= cases_code_bound[index], $sformatf("Ts %0.1f lock code %0.0f: preset within %0.0f codes",
                                                             ts, lock_code, cases_code_bound[index]));
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

endmodule
