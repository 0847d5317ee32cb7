// Behavioural TDC with one input and one output vector, for a d_cosim instance in a transistor deck
`timescale 1ps/1fs

module tdc_beh_top #(
  parameter real SLOW_PERIOD = 240.0,
  parameter real FINE_STEP = 7.5
) (
  input wire [3:0] in_bits,
  output wire [23:0] out_bits
);

  wire [9:0] coarse;
  wire slow_level;
  wire [9:0] fine_count;
  wire caught_rising;
  wire sat;
  wire done;

  assign out_bits = {coarse, slow_level, fine_count, caught_rising, sat, done};

  tdc_beh #(
    .SLOW_PERIOD(SLOW_PERIOD),
    .FINE_STEP(FINE_STEP)
  ) tdc (
    .start(in_bits[3]),
    .stop(in_bits[2]),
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
