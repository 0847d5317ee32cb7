// Behavioural DCO, dividers and TDC in one Icarus instance, for a settling run at a corner where
// the transistor TDC does not convert. The TDC takes Stop from the buffered divided clock.
`timescale 1ps/1fs

module settle_beh_top #(
  parameter real CENTER_MHZ = 4000.0,
  parameter integer CENTER_BAND = 32,
  parameter real FINE_STEP_MHZ = 0.45,
  parameter real FIRST_EDGE_PS = 1000.0,
  parameter integer FIRST_FINE = 128,
  parameter real SWALLOW_CYCLES = 1.0,
  parameter real CODES_FROM_PS = 0.0,
  parameter real SLOW_PERIOD = 240.0,
  parameter real FINE_STEP = 7.5
) (
  input wire [19:0] in_bits,
  output wire [24:0] out_bits
);

  wire reference = in_bits[19];
  wire stop = in_bits[18];
  wire div_clk;
  wire [9:0] coarse;
  wire slow_level;
  wire [9:0] fine_count;
  wire caught_rising;
  wire sat;
  wire done;

  assign out_bits = {div_clk, coarse, slow_level, fine_count, caught_rising, sat, done};

  dco_div_beh #(
    .CENTER_MHZ(CENTER_MHZ),
    .CENTER_BAND(CENTER_BAND),
    .FINE_STEP_MHZ(FINE_STEP_MHZ),
    .FIRST_EDGE_PS(FIRST_EDGE_PS),
    .FIRST_FINE(FIRST_FINE),
    .SWALLOW_CYCLES(SWALLOW_CYCLES),
    .CODES_FROM_PS(CODES_FROM_PS)
  ) dco (
    .band(in_bits[17:12]),
    .fine(in_bits[11:4]),
    .swallow(in_bits[3]),
    .power_down(in_bits[2]),
    .div_clk(div_clk)
  );

  tdc_beh #(
    .SLOW_PERIOD(SLOW_PERIOD),
    .FINE_STEP(FINE_STEP)
  ) tdc (
    .start(reference),
    .stop(stop),
    .mode(in_bits[1]),
    .rearm(in_bits[0]),
    .coarse(coarse),
    .slow_level(slow_level),
    .fine_count(fine_count),
    .caught_rising(caught_rising),
    .sat(sat),
    .done(done)
  );

endmodule
