// Real-number model of the DCO, the feedback divider and the Vernier TDC
// around the real logic. Time advances from one div_clk edge to the next: each
// period is worked out from the DCO frequency of the codes before and after the
// edge, so no 4 GHz cycle is simulated. The TDC converts the time from a
// reference edge to the next div_clk edge with ring periods built from the
// enabled buffer counts. Every fitted figure is read at time zero from the
// file named by +model_fit.
`timescale 1ns / 1fs
module pll_model
  import pll_pkg::*;
#(
  parameter int unsigned        BiasCycles      = 64,
  parameter logic               WarmStartReset  = 1'b0,
  parameter logic signed [15:0] OffsetTrimReset = 16'sd0,
  parameter int unsigned        AlignSkip       = 3
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        sclk,
  input  logic        cs_n,
  input  logic        sdi,
  output logic        sdo,
  output logic        div_clk,
  output logic [5:0]  band,
  output logic [7:0]  fine,
  output logic        lock,
  output logic        cal_fail
);

  localparam int unsigned Modulus      = 32;
  localparam int unsigned SwallowCycles = 2;
  localparam int unsigned FineCap      = 12;
  localparam int unsigned TimeoutEdges = 16;
  localparam real         WrapPs       = 4000.0;

  // Fitted figures
  real dco_x0;
  real dco_band_bit [6];
  real dco_fine_bit [8];
  real slow_stage [3][5];
  real fast_stage [3][5];
  real slow_buffer [15];
  real fast_buffer [15];
  real slow_coupling, fast_coupling;
  real divider_delay_ns;
  real done_delay_ns;
  real clear_delay_ns;
  real timeout_delay_ns, timeout_close_ns, timeout_done_ns, timeout_clear_ns;
  logic timeout_edge, timeout_level;
  real fine_gain_scale = 1.0;

  string fit_path;

  // A line is exactly a key and a number; anything else stops the run.
  function automatic real fit_value(input string key);
    int    handle;
    string line, name, text, rest, extra;
    real   value;
    handle = $fopen(fit_path, "r");
    if (handle == 0) $fatal(1, "pll_model: cannot open fit file %s", fit_path);
    while ($fgets(line, handle) > 0) begin
      name = "";
      if ($sscanf(line, "%s %s %s", name, text, extra) != 2) begin
        if (name != "") $fatal(1, "pll_model: %s: '%s' is not a key and a value", fit_path, name);
        continue;
      end
      if (name == key) begin
        if ($sscanf(text, "%f%s", value, rest) != 1) $fatal(1, "pll_model: %s: %s = '%s' is not a number", fit_path, key, text);
        $fclose(handle);
        return value;
      end
    end
    $fclose(handle);
    $fatal(1, "pll_model: %s has no key %s", fit_path, key);
    return 0.0;
  endfunction

  initial begin
    if (!$value$plusargs("model_fit=%s", fit_path)) $fatal(1, "pll_model: no +model_fit=FILE");
    void'($value$plusargs("fine_gain_scale=%f", fine_gain_scale));
    dco_x0 = fit_value("dco_x0");
    for (int bit_index = 0; bit_index < 6; bit_index++)
      dco_band_bit[bit_index] = fit_value($sformatf("dco_band_bit%0d", bit_index));
    for (int bit_index = 0; bit_index < 8; bit_index++)
      dco_fine_bit[bit_index] = fine_gain_scale * fit_value($sformatf("dco_fine_bit%0d", bit_index));
    for (int stage = 0; stage < 3; stage++) begin
      for (int count = 1; count <= 5; count++) begin
        slow_stage[stage][count-1] = fit_value($sformatf("slow_stage%0d_on%0d", stage + 1, count));
        fast_stage[stage][count-1] = fit_value($sformatf("fast_stage%0d_on%0d", stage + 1, count));
      end
    end
    for (int position = 0; position < 15; position++) begin
      slow_buffer[position] = fit_value($sformatf("slow_buffer%0d_ps", position));
      fast_buffer[position] = fit_value($sformatf("fast_buffer%0d_ps", position));
    end
    slow_coupling    = fit_value("slow_stage_coupling");
    fast_coupling    = fit_value("fast_stage_coupling");
    divider_delay_ns = fit_value("divider_delay_ps") / 1000.0;
    done_delay_ns    = fit_value("tdc_done_delay_ps") / 1000.0;
    clear_delay_ns   = fit_value("tdc_clear_delay_ps") / 1000.0;
    timeout_delay_ns = fit_value("tdc_timeout_delay_ps") / 1000.0;
    timeout_close_ns = fit_value("tdc_timeout_close_ps") / 1000.0;
    timeout_done_ns  = fit_value("tdc_timeout_done_ps") / 1000.0;
    timeout_clear_ns = fit_value("tdc_timeout_clear_ps") / 1000.0;
    timeout_edge     = fit_value("tdc_timeout_edge") != 0.0;
    timeout_level    = fit_value("tdc_timeout_level") != 0.0;
    assert (dco_x0 > 0.0) else $fatal(1, "pll_model: dco_x0 must be positive");
    assert (divider_delay_ns >= 0.0 && divider_delay_ns < 4.0)
      else $fatal(1, "pll_model: divider delay %0.1f ps out of range", divider_delay_ns * 1000.0);
    assert (timeout_done_ns > 0.0 && timeout_clear_ns > 0.0)
      else $fatal(1, "pll_model: the time-out's done and clear must come after it");
  end

  // Logic
  logic        done = 1'b0;
  logic [9:0]  coarse = '0, fine_count = '0;
  logic        slow_level = 1'b0, rising = 1'b0, saturated = 1'b0;
  logic        swallow, tdc_mode, tdc_rearm, bias_pd;
  logic [14:0] en_slow, en_fast;

  pll_logic #(
    .BiasCycles     (BiasCycles),
    .WarmStartReset (WarmStartReset),
    .OffsetTrimReset(OffsetTrimReset),
    .AlignSkip      (AlignSkip)
  ) dut (
    .div_clk   (div_clk),
    .rst_n     (rst_n),
    .done      (done),
    .coarse    (coarse),
    .slow_level(slow_level),
    .fine_count(fine_count),
    .\edge     (rising),
    .sat       (saturated),
    .sclk      (sclk),
    .cs_n      (cs_n),
    .sdi       (sdi),
    .band      (band),
    .fine      (fine),
    .swallow   (swallow),
    .en_slow   (en_slow),
    .en_fast   (en_fast),
    .tdc_mode  (tdc_mode),
    .tdc_rearm (tdc_rearm),
    .bias_pd   (bias_pd),
    .lock      (lock),
    .cal_fail  (cal_fail),
    .sdo       (sdo)
  );

  // DCO
  // The tank capacitance is linear in the code bits, so 1/f^2 (ns^2) is too.
  // A set bit removes capacitance and raises the frequency.
  // A temperature away from the fit's moves 1/f^2 at every code by drift_x0 and
  // scales the fine bank by drift_fine_factor. The testbench sets both.
  real drift_x0 = 0.0;
  real drift_fine_factor = 1.0;

  function automatic real dco_ghz(input logic [5:0] band_code, input logic [7:0] fine_code);
    real x;
    x = dco_x0 + drift_x0;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if (band_code[bit_index]) x -= dco_band_bit[bit_index];
    for (int bit_index = 0; bit_index < 8; bit_index++)
      if (fine_code[bit_index]) x -= drift_fine_factor * dco_fine_bit[bit_index];
    assert (x > 0.0) else $fatal(1, "pll_model: band %0d fine %0d lies outside the fit", band_code, fine_code);
    return 1.0 / $sqrt(x);
  endfunction

  real dco_now_ghz, dco_low_ghz, dco_high_ghz;

  initial begin
    #0;
    dco_low_ghz  = dco_ghz(6'd0, 8'd0);
    dco_high_ghz = dco_ghz(6'd63, 8'd255);
  end

  // Feedback divider
  // div_clk follows the DCO edge that ends its count by the divider delay, so
  // after a code change at a div_clk edge the first divider_delay of DCO time
  // still ran at the old frequency. A swallow removes one 2 GHz cycle, two DCO
  // cycles, from the period that begins at the edge where it rises.
  real    period_ns;
  realtime last_edge = 0.0;
  realtime next_edge = 0.0;
  logic   dco_running = 1'b0;

  initial begin
    real old_ghz, cycles;
    div_clk = 1'b0;
    #0.001;
    forever begin
      wait (bias_pd === 1'b0);
      // The DCO starts 1 ns after the bias comes up, which also keeps the first
      // div_clk edge away from the reset edge that powered it.
      if (!dco_running) begin
        #1;
        dco_running = 1'b1;
        dco_now_ghz = dco_ghz(band, fine);
      end
      div_clk   = 1'b1;
      last_edge = $realtime;
      #0.001;
      old_ghz     = dco_now_ghz;
      dco_now_ghz = dco_ghz(band, fine);
      cycles      = Modulus + (swallow ? SwallowCycles : 0);
      period_ns   = divider_delay_ns + (cycles - divider_delay_ns * old_ghz) / dco_now_ghz;
      assert (period_ns > 0.5 * Modulus / dco_high_ghz && period_ns < 1.5 * (Modulus + SwallowCycles) / dco_low_ghz)
        else $error("div_clk period %0.4f ns outside the fitted band", period_ns);
      next_edge = last_edge + period_ns;
      #(period_ns / 2.0 - 0.001);
      div_clk = 1'b0;
      #(next_edge - $realtime);
      if (bias_pd === 1'b1) dco_running = 1'b0;
    end
  end

  // TDC rings
  // A stage's delay depends on how many of its buffers are enabled. A slow stage
  // also slows the next one through its edge, which the coupling term adds for
  // each pair of neighbouring stages, counted from three buffers a stage. Each
  // enabled buffer may add its own small term (mismatch, or a case of a bench).
  function automatic real ring_period_ns(input logic fast_ring, input logic [14:0] enables);
    real period, coupling;
    real shift [3];
    int  enabled;
    period   = 0.0;
    coupling = fast_ring ? fast_coupling : slow_coupling;
    for (int stage = 0; stage < 3; stage++) begin
      enabled = 0;
      for (int position = 5 * stage; position < 5 * stage + 5; position++) begin
        if (enables[position]) begin
          enabled++;
          period += fast_ring ? fast_buffer[position] : slow_buffer[position];
        end
      end
      assert (enabled > 0) else $error("ring stage %0d has no buffer enabled (%h)", stage + 1, enables);
      if (enabled == 0) enabled = 1;
      shift[stage] = fast_ring ? fast_stage[stage][enabled-1] - fast_stage[stage][2]
                               : slow_stage[stage][enabled-1] - slow_stage[stage][2];
      period += fast_ring ? fast_stage[stage][enabled-1] : slow_stage[stage][enabled-1];
    end
    period += coupling * (shift[0] * shift[1] + shift[1] * shift[2] + shift[2] * shift[0]);
    return period / 1000.0;
  endfunction

  // TDC conversion, as the cyclic Vernier does it
  // The slow ring rests low and rises at k*Ts after Start (k >= 1). The fast ring
  // starts at Stop and samples the slow level at Stop + m*Tf, gaining tres a
  // cycle, so the first sample that differs from the first one has caught the
  // last slow edge before Stop.
  function automatic logic slow_high(input real time_ns, input real slow_ns);
    real phase;
    if (time_ns < slow_ns) return 1'b0;
    phase = time_ns - slow_ns * $floor(time_ns / slow_ns);
    return phase < slow_ns / 2.0;
  endfunction

  real ts_ns, tf_ns;

  task automatic convert(input real dt_ns, output logic [9:0] coarse_out, output logic [9:0] fine_out,
                         output logic rising_out, output logic saturated_out, output logic level_out);
    logic first;
    coarse_out    = dt_ns < ts_ns ? 10'd0 : 10'($rtoi($floor(dt_ns / ts_ns)));
    level_out     = slow_high(dt_ns, ts_ns);
    first         = slow_high(dt_ns + tf_ns, ts_ns);
    rising_out    = first;
    saturated_out = 1'b1;
    fine_out      = 10'(FineCap);
    for (int count = 2; count <= FineCap; count++) begin
      if (slow_high(dt_ns + count * tf_ns, ts_ns) != first) begin
        saturated_out = 1'b0;
        fine_out      = 10'(count);
        break;
      end
    end
  endtask

  // TDC control
  // A reference edge starts a conversion when the TDC is idle, the next div_clk
  // edge stops it, and done toggles once the last fast sample has settled. The
  // counters clear clear_delay after done, and only then is the TDC idle again.
  // tdc_mode high runs both rings freely and counts them until it falls.
  realtime start_time, idle_from = 0.0, window_start, done_due = 0.0;
  logic    armed = 1'b0, converting = 1'b0, stopped = 1'b0;
  int      generation = 0;
  int      timeouts = 0;
  real     conversion_ns;

  always @(posedge ref_clk) begin
    if (!armed && !converting && !tdc_mode && tdc_rearm !== 1'b1 && $realtime >= idle_from) begin
      armed      = 1'b1;
      start_time = $realtime;
      generation++;
      fork
        time_out(generation, ring_period_ns(1'b0, en_slow));
      join_none
    end
  end

  // Time-out
  // With no Stop by the time-out the conversion ends saturated, with no fine
  // count and its coarse count frozen where the coarse gate closes. The time-out
  // comes a fitted delay after the slow ring's TimeoutEdges-th falling edge, and
  // done and the clear follow it by their own fitted delays. A Stop after the
  // time-out is ignored.
  task automatic time_out(input int ticket, input real slow_ns);
    real        timeout_ns, finish_ns;
    logic [9:0] frozen;
    timeout_ns = (TimeoutEdges + 0.5) * slow_ns + timeout_delay_ns;
    #(timeout_ns);
    if (ticket != generation || !armed) return;
    armed      = 1'b0;
    converting = 1'b1;
    stopped    = 1'b0;
    frozen     = 10'($rtoi($floor((timeout_ns + timeout_close_ns) / slow_ns)));
    finish_ns  = $realtime + timeout_done_ns;
    done_due   = finish_ns;
    idle_from  = finish_ns + timeout_clear_ns;
    timeouts++;
    generation++;
    fork
      deliver(generation, timeout_done_ns, {frozen, 10'd0, timeout_edge, 1'b1, timeout_level}, 1'b1);
    join_none
  endtask

  always @(posedge tdc_rearm) begin
    armed = 1'b0;
    converting = 1'b0;
    generation++;
  end

  // The result lands when the conversion ends, unless a re-arm or a newer
  // conversion has taken the TDC meanwhile.
  // The counts settle 10 ps ahead of done, so the logic's result register,
  // loaded on the done edges, never races them.
  task automatic deliver(input int ticket, input real wait_ns, input logic [22:0] result, input logic ends_conversion);
    #(wait_ns - 0.01);
    if (ticket == generation) {coarse, fine_count, rising, saturated, slow_level} = result;
    #0.01;
    if (ticket == generation) begin
      done = ~done;
      if (ends_conversion) converting = 1'b0;
    end
  endtask

  // The Stop decision waits 1 ps past the edge, so a window that opens at
  // this same edge takes the rings instead of a conversion.
  always @(posedge div_clk) begin
    logic [9:0] coarse_next, fine_next;
    logic       rising_next, saturated_next, level_next;
    real        dt_ns, finish_ns;
    realtime    stop_time;
    if (converting && stopped) begin
      assert ($realtime >= done_due) else
        $error("conversion not done %0.3f ns before the div_clk edge that takes it", done_due - $realtime);
    end
    stop_time = $realtime;
    #0.001;
    if (armed && !tdc_mode) begin
      armed      = 1'b0;
      converting = 1'b1;
      stopped    = 1'b1;
      ts_ns = ring_period_ns(1'b0, en_slow);
      tf_ns = ring_period_ns(1'b1, en_fast);
      assert (tf_ns < ts_ns) else $error("fast ring %0.2f ps is not faster than slow ring %0.2f ps", tf_ns * 1000.0, ts_ns * 1000.0);
      dt_ns = stop_time - start_time;
      convert(dt_ns, coarse_next, fine_next, rising_next, saturated_next, level_next);
      finish_ns     = stop_time + fine_next * tf_ns + done_delay_ns;
      conversion_ns = finish_ns - start_time;
      done_due      = finish_ns;
      idle_from     = finish_ns + clear_delay_ns;
      generation++;
      fork
        deliver(generation, finish_ns - $realtime, {coarse_next, fine_next, rising_next, saturated_next, level_next}, 1'b1);
      join_none
    end
  end

  // A window takes both rings, so it ends any conversion in progress without a result.
  always @(posedge tdc_mode) begin
    armed        = 1'b0;
    converting   = 1'b0;
    window_start = $realtime;
    generation++;
  end

  always @(negedge tdc_mode) begin
    real        window_ns;
    logic [9:0] slow_count, fast_count;
    if (rst_n === 1'b1) begin
      window_ns  = $realtime - window_start;
      slow_count = 10'($rtoi($floor(window_ns / ring_period_ns(1'b0, en_slow))));
      fast_count = 10'($rtoi($floor(window_ns / ring_period_ns(1'b1, en_fast))));
      assert (window_ns / ring_period_ns(1'b1, en_fast) < 1024.0)
        else $error("calibration window of %0.1f ns overflows the 10-bit counters", window_ns);
      done_due   = $realtime + done_delay_ns;
      idle_from  = done_due + clear_delay_ns;
      generation++;
      fork
        deliver(generation, done_delay_ns, {slow_count, fast_count, 3'b000}, 1'b0);
      join_none
    end
  end

  // Observables, one a div_clk edge
  // The phase error is the Stop-minus-Start time less the lock point Ts +
  // LockHalfSteps/2 tres of the enabled sets, wrapped to +-4 ns, for every
  // div_clk edge that follows a reference edge.
  realtime ref_time = 0.0;
  logic    ref_since_edge = 1'b0;
  real     phase_error_ps, stop_minus_start_ps;
  int      record = 0;
  string   record_path;

  initial begin
    if ($value$plusargs("model_record=%s", record_path)) begin
      record = $fopen(record_path, "w");
      if (record == 0) $fatal(1, "pll_model: cannot write %s", record_path);
    end
  end

  always @(posedge ref_clk) begin
    ref_time       = $realtime;
    ref_since_edge = 1'b1;
  end

  always @(posedge div_clk) begin
    real slow_ps, step_ps;
    if (ref_since_edge && (^{en_slow, en_fast}) !== 1'bx) begin
      slow_ps = 1000.0 * ring_period_ns(1'b0, en_slow);
      step_ps = slow_ps - 1000.0 * ring_period_ns(1'b1, en_fast);
      stop_minus_start_ps = 1000.0 * ($realtime - ref_time);
      phase_error_ps = stop_minus_start_ps - (slow_ps + 0.5 * LockHalfSteps * step_ps);
      while (phase_error_ps >= WrapPs) phase_error_ps -= 2.0 * WrapPs;
      while (phase_error_ps < -WrapPs) phase_error_ps += 2.0 * WrapPs;
    end
    if (record != 0 && (^{dut.state, band, fine, swallow, lock, cal_fail}) !== 1'bx) begin
      $fdisplay(record, "%0.6f %0d %0.6f %0.3f %0.3f %0d %0d %0d %0d %0d %0d %0.6f",
                $realtime, ref_since_edge, ref_time, stop_minus_start_ps, phase_error_ps,
                dut.state, band, fine, swallow, lock, cal_fail, dco_now_ghz);
    end
    ref_since_edge = 1'b0;
  end

  // No unknown output once the reset has been released
  always @(posedge div_clk) begin
    if (rst_n === 1'b1 && dut.rst_sync_n === 1'b1) begin
      assert ((^{band, fine, swallow, en_slow, en_fast, tdc_mode, tdc_rearm, bias_pd, lock, cal_fail}) !== 1'bx)
        else $error("unknown logic output: band %b fine %b swallow %b slow %b fast %b mode %b rearm %b pd %b lock %b fail %b",
                    band, fine, swallow, en_slow, en_fast, tdc_mode, tdc_rearm, bias_pd, lock, cal_fail);
    end
  end

endmodule
