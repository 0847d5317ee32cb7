// Behavioural cyclic Vernier TDC, bench use only
`timescale 1ps/1fs

module tdc_beh #(
  parameter real SLOW_PERIOD = 240.0,
  parameter real FINE_STEP = 7.5,
  parameter real SETTLE = 100.0,
  parameter real DONE_DELAY = 150.0,
  parameter real REARM_DELAY = 400.0
) (
  input wire start,
  input wire stop,
  input wire mode,
  input wire rearm,
  output reg [9:0] coarse,
  output reg slow_level,
  output reg [9:0] fine_count,
  output reg caught_rising,
  output reg sat,
  output reg done
);

  localparam real FAST_PERIOD = SLOW_PERIOD - FINE_STEP;
  localparam integer FINE_LIMIT = 12;

  localparam integer IDLE = 0;
  localparam integer COARSE = 1;
  localparam integer CONVERT = 2;
  localparam integer WINDOW = 3;

  integer state;
  real start_time;
  real end_wait;
  reg [9:0] next_coarse;
  reg [9:0] next_fine;
  reg next_level;
  reg next_rising;
  reg next_sat;
  event finish;

  // A ring rests low and rises first one period after its start
  function ring_high;
    input real tau;
    input real period;
    real cycles;
    begin
      if (tau < period)
        ring_high = 1'b0;
      else begin
        cycles = tau / period;
        ring_high = (cycles - $floor(cycles)) < 0.5;
      end
    end
  endfunction

  initial begin
    {coarse, fine_count, slow_level, caught_rising, sat} = 23'd0;
    done = 1'b0;
    state = IDLE;
  end

  always @(posedge start)
    if (state == IDLE && !mode && !rearm) begin
      start_time = $realtime;
      state = COARSE;
    end

  // Conversion, computed from the ring edge times. The fine count includes the fast edge that
  // catches the slow one, as a counter on the fast ring would, so Nc*Ts + Nf*tres lies up to one
  // step above the true interval.
  always @(posedge stop)
    if (state == COARSE && !mode && !rearm) begin : convert
      real interval;
      integer samples;
      reg first;
      reg detected;
      interval = $realtime - start_time;
      next_coarse = $rtoi($floor(interval / SLOW_PERIOD));
      next_level = ring_high(interval, SLOW_PERIOD);
      first = ring_high(interval + FAST_PERIOD, SLOW_PERIOD);
      detected = 1'b0;
      samples = 1;
      while (samples < FINE_LIMIT && !detected) begin
        samples = samples + 1;
        detected = ring_high(interval + samples * FAST_PERIOD, SLOW_PERIOD) != first;
      end
      next_fine = samples;
      next_rising = first;
      next_sat = !detected;
      end_wait = samples * FAST_PERIOD;
      state = CONVERT;
      -> finish;
    end

  // Calibration count window
  always @(posedge mode)
    if (state == IDLE && !rearm) begin
      start_time = $realtime;
      state = WINDOW;
    end

  always @(negedge mode)
    if (state == WINDOW) begin : window
      real interval;
      interval = $realtime - start_time;
      next_coarse = $rtoi($floor(interval / SLOW_PERIOD));
      next_fine = $rtoi($floor(interval / FAST_PERIOD));
      next_level = ring_high(interval, SLOW_PERIOD);
      next_rising = 1'b0;
      next_sat = 1'b0;
      end_wait = 0.0;
      state = CONVERT;
      -> finish;
    end

  // Results, done toggle and self re-arm
  always @(finish) begin : results
    #(end_wait + SETTLE);
    coarse = next_coarse;
    fine_count = next_fine;
    slow_level = next_level;
    caught_rising = next_rising;
    sat = next_sat;
    #(DONE_DELAY);
    done = ~done;
    #(REARM_DELAY);
    {coarse, fine_count, slow_level, caught_rising, sat} = 23'd0;
    state = IDLE;
  end

  always @(posedge rearm) begin
    disable results;
    {coarse, fine_count, slow_level, caught_rising, sat} = 23'd0;
    state = IDLE;
  end

endmodule
