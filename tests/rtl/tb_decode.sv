// Decode known answers, slope, saturation sign, near-coincident edges, time-out readings.
`timescale 1ns / 1ps
module tb_decode;
  import pll_pkg::*;

  `include "tdc_model.svh"

  logic [9:0]                   coarse, fine_count;
  logic                         rising, saturated, slow_level;
  logic [TimeWidth-1:0]         slow_period;
  logic [StepWidth-1:0]         step;
  logic                         offset_manual;
  logic [15:0]                  offset_value, offset;
  logic signed [15:0]           offset_trim;
  logic [3:0]                   near_count;
  logic [6:0]                   coarse_used;
  logic [3:0]                   fine_used;
  logic signed [ErrorWidth-1:0] error;

  int passed = 0;
  int failed = 0;

  // Reference-loss detector on done
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic done = 1'b0;
  logic lost;

  ref_monitor u_monitor (
    .clk  (clk),
    .rst_n(rst_n),
    .done (done),
    .rearm(1'b0),
    .lost (lost)
  );

  tdc_decode dut (
    .coarse       (coarse),
    .fine_count   (fine_count),
    .rising       (rising),
    .saturated    (saturated),
    .slow_level   (slow_level),
    .slow_period  (slow_period),
    .step         (step),
    .near_count   (near_count),
    .offset_manual(offset_manual),
    .offset_value (offset_value),
    .offset_trim  (offset_trim),
    .offset       (offset),
    .coarse_used  (coarse_used),
    .fine_used    (fine_used),
    .error        (error)
  );

  // First count whose residue reaches Ts/4
  always_comb begin
    near_count = 4'd13;
    for (int count = 12; count >= 0; count--) begin
      if (count * int'(step) >= int'(slow_period >> 2)) near_count = 4'(count);
    end
  end

  `include "check.svh"

  function automatic real error_ps();
    return real'(error) / 16.0;
  endfunction

  // Drive the decoder with the ideal TDC's result for a Stop at dt
  function automatic tdc_result_t drive(input real dt, input real ts, input real tres, input real skew);
    tdc_result_t converted;
    converted   = tdc_convert(dt, ts, tres, skew);
    slow_period = TimeWidth'(int'(ts * 16.0));
    step        = StepWidth'(int'(tres * 16.0));
    {coarse, fine_count, rising, saturated, slow_level} = converted;
    return converted;
  endfunction

  // Error of a Stop at dt, in ps
  `define MEASURE(dt, ts, tres, skew) begin result = drive(dt, ts, tres, skew); #1; decoded = error_ps(); end

  real         decoded, lock_point, truth;
  tdc_result_t result;

  // Slope sweeps over two slow periods
  real sweep_ts [5] = '{240.0, 180.0, 330.0, 254.0, 254.0};
  real sweep_step [5] = '{7.5, 7.5, 7.5, 5.0, 10.0};
  real sum_x, sum_y, sum_xx, sum_xy, slope, x, y, worst, ts, tres;
  int  points;

  // Every fine count and detector and level sample of a time-out reading at one
  // time-out; counts a reading that is not below -270 ps where it must be.
  task automatic time_out_wraps(input real ts, input real timeout, input bit must, inout int wrong,
                                     output bit all_negative);
    all_negative = 1'b1;
    for (int sample = 0; sample < 8; sample++) begin
      coarse     = 10'($rtoi($floor(timeout / ts)));
      fine_count = sample[0] ? 10'd12 : 10'd0;
      rising     = sample[1];
      slow_level = sample[2];
      saturated  = 1'b1;
      #1;
      if (!(error < -18'sd4320)) begin
        all_negative = 1'b0;
        if (must) begin
          wrong++;
          if (wrong < 4) $display("Ts %0.0f time-out %0.1f ns, fine %0d edge %0d level %0d: %0.1f ps",
                                  ts, timeout / 1000.0, fine_count, rising, slow_level, error_ps());
        end
      end
    end
  endtask

  initial begin
    offset_manual = 1'b0;
    offset_value  = '0;
    offset_trim   = '0;

    // Known answers at tt
    slow_period = 14'd3840;
    step        = 10'd120;
    coarse = 10'd1; fine_count = 10'd7; rising = 1'b1; saturated = 1'b0; slow_level = 1'b1;
    #1;
    check(offset == 16'd4620, $sformatf("default offset is the lock point Ts + 6 tres and half a step, %0d", offset));
    check(error == 18'sd60, $sformatf("count 7, just past the lock point, reads +tres/2, %0d", error));
    fine_count = 10'd6; #1;
    check(error == -18'sd60, $sformatf("count 6, just before it, reads -tres/2, %0d", error));
    fine_count = 10'd12; #1;
    check(error == 18'sd660, "rising catch, 5 counts late");
    coarse = 10'd0; fine_count = 10'd11; rising = 1'b0; slow_level = 1'b0; #1;
    check(error == -18'sd1380, $sformatf("falling catch %0d", error));
    offset_manual = 1'b1; offset_value = 16'd4000; coarse = 10'd1; fine_count = 10'd6;
    rising = 1'b1; slow_level = 1'b1; #1;
    check(error == 18'sd560, "programmed offset");
    offset_manual = 1'b0;

    // Offset trim
    offset_trim = 16'sd160; #1;
    check(offset == 16'd4780, $sformatf("10 ps trim gives offset %0d", offset));
    check(error == 18'sd4560 - 18'sd4780, $sformatf("trimmed offset reaches the error, %0d", error));
    offset_trim = -16'sd37; #1;
    check(offset == 16'd4583, $sformatf("-2.3125 ps trim gives offset %0d", offset));
    offset_manual = 1'b1; #1;
    check(offset == 16'd4000 && error == 18'sd560, $sformatf("trim leaves a manual offset alone, %0d", offset));
    offset_manual = 1'b0;
    offset_trim = -16'sd4620; #1;
    check(offset == 16'd0, $sformatf("trim down to zero gives %0d", offset));
    offset_trim = -16'sd4621; #1;
    check(offset == 16'd0, $sformatf("trim past zero clamps, %0d", offset));
    offset_trim = -16'sd32768; #1;
    check(offset == 16'd0, $sformatf("most negative trim clamps, %0d", offset));
    slow_period = 14'h3FFF; step = 10'h3FF; offset_trim = 16'sd32767; #1;
    check(offset == 16'd55799, $sformatf("largest Ts, tres and trim give %0d", offset));
    slow_period = 14'd3840; step = 10'd120; offset_trim = '0;

    // Lock point on the boundary between counts 6 and 7
    `MEASURE(284.5, 240.0, 7.5, 0.0)
    check(result.coarse == 1 && result.fine_count == 6 && result.rising && !result.saturated,
          $sformatf("just before the lock point counts %0d %0d", result.coarse, result.fine_count));
    check(decoded == -3.75, $sformatf("just before the lock point error %0.2f ps", decoded));
    `MEASURE(285.5, 240.0, 7.5, 0.0)
    check(result.coarse == 1 && result.fine_count == 7 && result.rising && !result.saturated,
          $sformatf("just past the lock point counts %0d %0d", result.coarse, result.fine_count));
    check(decoded == 3.75, $sformatf("just past the lock point error %0.2f ps", decoded));

    // Where the error changes sign, against the lock point
    for (int corner = 0; corner < 5; corner++) begin
      real flip, previous;
      ts = sweep_ts[corner];
      tres = sweep_step[corner];
      lock_point = ts + 0.5 * LockHalfSteps * tres;
      flip = -1.0;
      previous = -1.0;
      for (real dt = lock_point - 2.0 * tres; dt < lock_point + 2.0 * tres; dt += 0.05) begin
        `MEASURE(dt, ts, tres, 0.0)
        if (previous < 0.0 && decoded > 0.0) flip = dt;
        previous = decoded;
      end
      $display("Ts %0.1f ps tres %0.1f ps: error turns positive at %0.2f ps, lock point %0.2f ps",
               ts, tres, flip, lock_point);
      check($abs(flip - lock_point) <= 0.1, $sformatf("Ts %0.1f error turns at %0.2f ps", ts, flip));
    end

    // Stop within a step after the first rising edge, every sample low
    for (int corner = 0; corner < 5; corner++) begin
      ts = sweep_ts[corner];
      tres = sweep_step[corner];
      lock_point = ts + 0.5 * LockHalfSteps * tres;
      for (real past = 0.25; past < tres; past += 0.5) begin
        `MEASURE(ts + past, ts, tres, 0.0)
        check(result.saturated && !result.rising && result.slow_level,
              $sformatf("Ts %0.1f, %0.2f ps past the edge, reads sat %0d edge %0d level %0d", ts, past,
                        result.saturated, result.rising, result.slow_level));
        check($abs(decoded - (past - 0.5 * LockHalfSteps * tres)) <= tres / 2.0 + 0.1,
              $sformatf("Ts %0.1f, %0.2f ps past the edge, decodes %0.1f ps against %0.1f ps", ts, past,
                        decoded, past - 0.5 * LockHalfSteps * tres));
      end
    end

    // Stop early and late, and Start and Stop swapped
    `MEASURE(300.0 - 100.0, 240.0, 7.5, 0.0)
    check(decoded >= -88.75 && decoded <= -81.25, $sformatf("Stop 100 ps early gives %0.1f ps", decoded));
    `MEASURE(300.0 + 100.0, 240.0, 7.5, 0.0)
    check(decoded >= 111.25 && decoded <= 118.75, $sformatf("Stop 100 ps late gives %0.1f ps", decoded));
    `MEASURE(8000.0 - 500.0, 240.0, 7.5, 0.0)
    check(decoded >= -788.75 && decoded <= -781.25, $sformatf("Stop 500 ps before Start gives %0.1f ps", decoded));
    `MEASURE(3050.0, 240.0, 7.5, 0.0)
    check(decoded >= 2761.25 && decoded <= 2768.75, $sformatf("Stop 3.05 ns after Start gives %0.1f ps", decoded));

    // Slope and lock point over the corners
    for (int corner = 0; corner < 5; corner++) begin
      ts = sweep_ts[corner];
      tres = sweep_step[corner];
      sum_x = 0; sum_y = 0; sum_xx = 0; sum_xy = 0; points = 0; worst = 0;
      lock_point = ts + 0.5 * LockHalfSteps * tres;
      for (real dt = ts - 20.0; dt < 3.0 * ts - 20.0; dt += 1.0) begin
        `MEASURE(dt, ts, tres, 0.0)
        truth = dt - lock_point;
        if (!result.saturated) begin
          x = truth;
          y = decoded;
          sum_x += x; sum_y += y; sum_xx += x * x; sum_xy += x * y;
          points++;
          if ($abs(y - x) > worst) worst = $abs(y - x);
        end else begin
          check((decoded > 0) == (truth > 0), $sformatf("Ts %0.1f dt %0.1f saturated sign", ts, dt));
        end
      end
      slope = (points * sum_xy - sum_x * sum_y) / (points * sum_xx - sum_x * sum_x);
      $display("Ts %0.1f ps tres %0.1f ps: slope %0.4f over %0d points, worst residue %0.2f ps",
               ts, tres, slope, points, worst);
      check(slope > 0.95 && slope < 1.05, $sformatf("Ts %0.1f slope %0.4f", ts, slope));
      check(worst <= tres / 2.0 + 0.2, $sformatf("Ts %0.1f residue %0.2f ps", ts, worst));
    end

    // Saturated results on both sides
    // A rising catch saturates from Ts + 12 tres to 1.5 Ts and a falling catch
    // over the last Ts/2 - 12 tres before Ts. The two zones are not symmetric
    // about the lock point, so each sweep runs through its zone.
    for (real depth = 1.0; depth < 30.0; depth += 4.0) begin
      `MEASURE(240.0 + 90.0 + depth, 240.0, 7.5, 0.0)
      check(result.saturated && result.rising && decoded >= 40.0,
            $sformatf("late saturated, Stop at %0.0f ps, gives %0.1f ps", 330.0 + depth, decoded));
      `MEASURE(240.0 - depth, 240.0, 7.5, 0.0)
      check(result.saturated && !result.rising && decoded <= -40.0,
            $sformatf("early saturated, Stop at %0.0f ps, gives %0.1f ps", 240.0 - depth, decoded));
    end
    for (real depth = 1.0; depth < 75.0; depth += 8.0) begin
      `MEASURE(330.0 + 90.0 + depth, 330.0, 7.5, 0.0)
      check(result.saturated && decoded > 0.0, $sformatf("ss late, Stop at %0.0f ps, gives %0.1f ps", 420.0 + depth, decoded));
      `MEASURE(330.0 - depth, 330.0, 7.5, 0.0)
      check(result.saturated && decoded < 0.0, $sformatf("ss early, Stop at %0.0f ps, gives %0.1f ps", 330.0 - depth, decoded));
    end

    // Near-coincident edges with the count off by one
    for (int corner = 0; corner < 2; corner++) begin
      real ts;
      ts = corner == 0 ? 180.0 : 240.0;
      lock_point = ts + 45.0;
      for (int skew_index = 0; skew_index < 7; skew_index++) begin
        real skew;
        skew = skew_index == 0 ? -10.0 : skew_index == 6 ? 10.0 : -3.0 + 1.5 * real'(skew_index - 1);
        for (real offset_from_edge = -4.0; offset_from_edge <= 4.0; offset_from_edge += 0.5) begin
          // next rising edge after the lock point, then the falling edge before it
          for (int edge_index = 0; edge_index < 3; edge_index++) begin
            real dt;
            dt = edge_index == 0 ? 2.0 * ts + offset_from_edge
               : edge_index == 1 ? 1.5 * ts + offset_from_edge
               : ts + offset_from_edge;
            if (dt - skew < 0.0) continue;
            `MEASURE(dt, ts, 7.5, skew)
            truth = dt - lock_point;
            if (!result.saturated) begin
              check($abs(decoded - truth) <= 4.0,
                    $sformatf("Ts %0.0f dt %0.1f skew %0.1f Nc %0d level %0d edge %0d Nf %0d: %0.1f ps against %0.1f ps",
                              ts, dt, skew, result.coarse, result.slow_level, result.rising,
                              result.fine_count, decoded, truth));
            end else begin
              check((decoded > 0) == (truth > 0),
                    $sformatf("Ts %0.0f dt %0.1f skew %0.1f saturated: %0.1f ps against %0.1f ps",
                              ts, dt, skew, decoded, truth));
            end
          end
        end
      end
    end

    // Sign over a whole reference period, Stop before the first slow edge included
    for (int corner = 0; corner < 3; corner++) begin
      real ts, wrapped_truth;
      int  wrong;
      ts = corner == 0 ? 180.0 : corner == 1 ? 240.0 : 330.0;
      lock_point = ts + 45.0;
      wrong = 0;
      for (real dt = 0.5; dt < 8000.0; dt += 2.0) begin
        `MEASURE(dt, ts, 7.5, 0.0)
        wrapped_truth = dt - lock_point;
        if (wrapped_truth >= 4000.0) wrapped_truth -= 8000.0;
        if ($abs(wrapped_truth) > 7.5 && $abs(wrapped_truth) < 3990.0 && (decoded > 0) != (wrapped_truth > 0)) begin
          wrong++;
          if (wrong < 4) $display("Ts %0.0f dt %0.1f: %0.1f ps against %0.1f ps", ts, dt, decoded, wrapped_truth);
        end
        if (!result.saturated && $abs(wrapped_truth) < 3990.0 && (decoded < wrapped_truth - 3.75 || decoded > wrapped_truth + 3.75)) begin
          wrong++;
          if (wrong < 4) $display("Ts %0.0f dt %0.1f: %0.1f ps against %0.1f ps", ts, dt, decoded, wrapped_truth);
        end
      end
      check(wrong == 0, $sformatf("Ts %0.0f whole-period sweep, %0d wrong", ts, wrong));
    end

    // Level disagreeing with the caught edge, by hand
    slow_period = 14'd2880;
    step        = 10'd120;
    coarse = 10'd1; fine_count = 10'd12; rising = 1'b0; saturated = 1'b0; slow_level = 1'b1; #1;
    check(error == (18'sd1440 + 18'sd1440) - 18'sd3660, $sformatf("falling catch, next rising edge counted: %0d", error));
    coarse = 10'd1; fine_count = 10'd2; rising = 1'b1; slow_level = 1'b0; #1;
    check(error == (18'sd5760 + 18'sd240) - 18'sd3660, $sformatf("rising catch, caught edge missed: %0d", error));
    coarse = 10'd0; #1;
    check(error == 18'sd240 - 18'sd3660, $sformatf("ring at rest before its first edge: %0d", error));
    coarse = 10'd1; fine_count = 10'd12; rising = 1'b1; saturated = 1'b1; slow_level = 1'b0; #1;
    check(error > 0, "late saturated past the falling edge stays positive");
    coarse = 10'd1; fine_count = 10'd2; rising = 1'b0; saturated = 1'b0; slow_level = 1'b1; #1;
    check(error == (18'sd2880 + 18'sd1440 + 18'sd240) - 18'sd3660, "falling catch near its own edge keeps Nc");

    // Time-out readings
    // With no Stop by the time-out (about 6 ns) the TDC ends the conversion
    // saturated with the coarse count frozen there. Such a reading must wrap to
    // an error below -270 ps, so that ALIGN swallows and reads again, whatever
    // the fine count and the detector and level samples hold. The sweep prints
    // the range of time-outs that does so around 6 ns, and 5 to 7 ns must.
    for (int corner = 0; corner < 5; corner++) begin
      real ts, shortest, longest;
      int  wrong;
      bit  in_range, all_negative;
      ts = corner == 0 ? 180.0 : corner == 1 ? 240.0 : corner == 2 ? 330.0 : corner == 3 ? 175.0 : 345.0;
      slow_period = TimeWidth'(int'(ts * 16.0));
      step        = 10'd120;
      shortest    = 6000.0;
      longest     = 6000.0;
      in_range      = 1'b1;
      wrong       = 0;
      for (int tenths = 60; tenths >= 30; tenths--) begin
        time_out_wraps(ts, real'(tenths) * 100.0, tenths >= 50, wrong, all_negative);
        in_range = in_range && all_negative;
        if (in_range) shortest = real'(tenths) * 100.0;
      end
      in_range = 1'b1;
      for (int tenths = 60; tenths <= 79; tenths++) begin
        time_out_wraps(ts, real'(tenths) * 100.0, tenths <= 70, wrong, all_negative);
        in_range = in_range && all_negative;
        if (in_range) longest = real'(tenths) * 100.0;
      end
      $display("Ts %0.0f ps: time-out readings wrap below -270 ps for a time-out from %0.1f to %0.1f ns",
               ts, shortest / 1000.0, longest / 1000.0);
      check(wrong == 0, $sformatf("Ts %0.0f time-out from 5 to 7 ns reads below -270 ps, %0d wrong", ts, wrong));
    end

    // A time-out reading at tt, by hand: 25 counts, saturated, falling, level high
    slow_period = 14'd3840;
    step        = 10'd120;
    coarse = 10'd25; fine_count = 10'd12; rising = 1'b0; saturated = 1'b1; slow_level = 1'b1; #1;
    check(error == 18'(24 * 3840 + 1920 + 720 + 960) - 18'sd4620 - 18'sd128000,
          $sformatf("time-out at 6 ns, tt, decodes to %0.1f ps", error_ps()));
    check(coarse_used == 7'd24 && fine_used == 4'd0, "time-out counts reach the filter with no fine count");

    // A time-out reading as the fast corner's TDC gives it: Ts 200.6 ps, the
    // count frozen at 21, below the wrap, fine 0 with sat, level low
    slow_period = 14'd3210;
    coarse = 10'd21; fine_count = 10'd0; rising = 1'b0; saturated = 1'b1; slow_level = 1'b0; #1;
    check(error < -18'sd4320, $sformatf("time-out below the wrap count at fast decodes to %0.1f ps", error_ps()));

    // Loss of reference: done stops because no Start arrives
    // The monitor must fire after four quiet cycles behind its synchroniser,
    // and time-out readings, one a Start, must keep it quiet.
    rst_n = 1'b1;
    repeat (12) begin
      #4 clk = 1'b1;
      #1 done = ~done;
      #3 clk = 1'b0;
    end
    check(!lost, "no loss while done toggles once a cycle");
    begin
      int quiet;
      quiet = 0;
      while (!lost && quiet < 20) begin
        #4 clk = 1'b1;
        #4 clk = 1'b0;
        quiet++;
      end
      $display("loss detector fires %0d cycles after the last done", quiet);
      check(lost && quiet >= 4 && quiet <= 7, $sformatf("loss detector fires on a stopped done, after %0d cycles", quiet));
    end
    repeat (4) begin
      #4 clk = 1'b1;
      #1 done = ~done;
      #3 clk = 1'b0;
    end
    check(!lost, "loss clears when done returns");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

endmodule
