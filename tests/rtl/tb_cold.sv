// Cold start from reset to lock: band search, ring calibration, alignment,
// acquisition and tracking around behavioural DCO, divider, rings and TDC.
`timescale 1ns / 1ps
module tb_cold;
  import pll_pkg::*;

  `include "tdc_model.svh"

  logic        div_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        done = 1'b0;
  logic [9:0]  coarse = '0, fine_count = '0;
  logic        slow_level = 1'b0, rising = 1'b0, saturated = 1'b0;
  logic [5:0]  band;
  logic [7:0]  fine;
  logic        swallow, tdc_mode, tdc_rearm, bias_pd, lock, cal_fail, sdo;
  logic [14:0] en_slow, en_fast;

  int passed = 0;
  int failed = 0;

  // the ideal TDC model has no static offset to trim
  pll_logic #(
    .BiasCycles     (8),
    .OffsetTrimReset(16'sd0)
  ) dut (
    .div_clk   (div_clk),
    .rst_n     (rst_n),
    .done      (done),
    .coarse    (coarse),
    .slow_level(slow_level),
    .fine_count(fine_count),
    .\edge     (rising),
    .sat       (saturated),
    .sclk      (1'b0),
    .cs_n      (1'b1),
    .sdi       (1'b0),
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

  `include "check.svh"

  // Rings: period = base + sum of enabled buffer increments, in ps
  real slow_base, fast_base;
  real slow_increment [15];
  real fast_increment [15];
  int unsigned seed = 32'd777;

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

  initial begin
    for (int position = 0; position < 15; position++) begin
      real stage;
      stage = position < 5 ? -0.060 : position < 10 ? -0.045 : -0.030;
      slow_increment[position] = 240.0 * (stage + 0.008 * (uniform() - 0.5));
      fast_increment[position] = 240.0 * (stage + 0.008 * (uniform() - 0.5));
    end
    slow_base = 0.0;
    fast_base = 0.0;
    slow_base = 240.0 - ring_period(1'b0, 15'h1CE7);
    fast_base = 240.0 - ring_period(1'b1, 15'h1CE7);
  end

  // DCO and divide-by-32
  // A band step is 15 MHz and a fine code 0.45 MHz, and 4.0 GHz lies between
  // bands 29 (8 MHz low) and 30 (7 MHz high), so the search must end on 30 with a
  // matching code of 112. A swallow lengthens the period in which it is high by 500 ps.
  function automatic real dco_mhz();
    return 3557.0 + 15.0 * real'(band) + 0.45 * (real'(fine) - 128.0);
  endfunction

  realtime last_rise = 0.0;

  initial begin
    real period_ns;
    #3;
    forever begin
      div_clk = 1'b1;
      last_rise = $realtime;
      #0.01;
      period_ns = 32.0 * 1000.0 / dco_mhz() + (swallow ? 0.5 : 0.0);
      #(period_ns / 2.0 - 0.01);
      div_clk = 1'b0;
      #(period_ns / 2.0);
    end
  end

  // TDC
  // A reference edge starts a conversion when the TDC is idle, the next div_clk
  // edge stops it, and done toggles 3 ns later. Mode high runs a count window.
  realtime start_time, idle_from = 0.0, window_start;
  bit      armed = 1'b0;

  initial begin
    #1.7;
    forever begin
      if (!armed && !tdc_mode && $realtime >= idle_from) begin
        armed = 1'b1;
        start_time = $realtime;
      end
      #8;
    end
  end

  always @(posedge div_clk) begin
    tdc_result_t result;
    real         dt_ps;
    if (armed && !tdc_mode) begin
      armed  = 1'b0;
      dt_ps  = ($realtime - start_time) * 1000.0;
      result = tdc_convert(dt_ps, ring_period(1'b0, en_slow),
                           ring_period(1'b0, en_slow) - ring_period(1'b1, en_fast), 0.0);
      idle_from = $realtime + 3.4;
      #2.9;
      {coarse, fine_count, rising, saturated, slow_level} = result;
      #0.1;
      done = ~done;
    end
  end

  always @(posedge tdc_mode) begin
    armed = 1'b0;
    window_start = $realtime;
  end

  always @(negedge tdc_mode) begin
    real window_ps, slow, fast;
    if (rst_n) begin
      window_ps = ($realtime - window_start) * 1000.0;
      slow = ring_period(1'b0, en_slow);
      fast = ring_period(1'b1, en_fast);
      #0.6;
      coarse     = 10'($rtoi($floor((window_ps - slow * (0.5 + uniform())) / slow)) + 1);
      fine_count = 10'($rtoi($floor((window_ps - fast * (0.5 + uniform())) / fast)) + 1);
      #0.1;
      done = ~done;
      idle_from = $realtime + 0.4;
    end
  end

  // True phase error at each Stop
  real phase_error;

  always @(posedge div_clk) begin
    if (armed) begin
      phase_error = ($realtime - start_time) * 1000.0
                  - (ring_period(1'b0, en_slow) + 6.0 * (ring_period(1'b0, en_slow) - ring_period(1'b1, en_fast)));
    end
  end

  realtime lock_time, cal_end;
  pll_state_e state_before = StBias;

  always @(posedge div_clk) begin
    if (dut.state != state_before) begin
      $display("%8.1f ns: state %0d -> %0d, band %0d, fine %0d", $realtime, state_before, dut.state, band, fine);
      state_before = dut.state;
    end
  end

  initial begin
    #1 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    wait (lock === 1'b1 || $realtime > 8000.0);
    lock_time = $realtime;
    $display("lock at %0.2f us, band %0d, fine %0d, DCO %0.2f MHz, Ts %0.2f ps, tres %0.2f ps, cal_fail %0d",
             lock_time / 1000.0, band, fine, dco_mhz(),
             real'(dut.slow_period_used) / 16.0, real'(dut.step_used) / 16.0, cal_fail);
    check(lock === 1'b1, "cold start reaches lock");
    check(band == 6'd30, $sformatf("band search ends on the nearer band 30, got %0d", band));
    check(!cal_fail, "calibration passes");
    $display("measured fine gain %0.3f ps per code, integrator preset %0d", real'(dut.fine_gain_used) / 256.0, dut.u_fine_gain.code);
    check($abs(real'(dut.fine_gain_used) / 256.0 - 0.9) < 0.18, "fine gain measured within 20 %");
    check(dut.u_fine_gain.code >= 8'd108 && dut.u_fine_gain.code <= 8'd116, "integrator preset within 4 codes of the matching code");
    repeat (16) @(posedge div_clk);
    #1;
    $display("phase error %0.1f ps, 16 cycles after lock", phase_error);
    check($abs(phase_error) < 20.0, $sformatf("phase error %0.1f ps after lock", phase_error));
    check(lock, "lock holds");
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

endmodule
