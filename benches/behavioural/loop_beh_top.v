// Reference, behavioural DCO and divider, and behavioural TDC in one Icarus instance, so that the
// TDC sees Start and Stop at their exact times rather than through adc_bridges
`timescale 1ps/1fs

module loop_beh_top #(
  parameter real REF_PERIOD = 8000.0,
  parameter real REF_FIRST = 2000.0,
  parameter real STEP_AFTER = 0.0,
  parameter real STEP_SIZE = 20.0,
  parameter real LOSS_AFTER = 0.0,
  parameter real LOSS_LENGTH = 0.0,
  parameter real CENTER_MHZ = 4000.0,
  parameter integer CENTER_BAND = 32,
  parameter real FIRST_EDGE_PS = 1000.0,
  parameter real SLOW_PERIOD = 240.0,
  parameter real FINE_STEP = 7.5
) (
  input wire [17:0] in_bits,
  output wire [25:0] out_bits
);

  wire [5:0] band = in_bits[17:12];
  wire [7:0] fine = in_bits[11:4];
  wire swallow = in_bits[3];
  wire bias_pd = in_bits[2];
  wire tdc_mode = in_bits[1];
  wire tdc_rearm = in_bits[0];

  reg reference;
  wire div_clk;
  wire [9:0] coarse;
  wire slow_level;
  wire [9:0] fine_count;
  wire caught_rising;
  wire sat;
  wire done;

  assign out_bits = {reference, div_clk, coarse, slow_level, fine_count, caught_rising, sat, done};

  // Reference with an optional phase step and an optional gap
  integer edge_index;
  real rise_time;
  initial begin
    reference = 1'b0;
    edge_index = 0;
    forever begin
      rise_time = REF_FIRST + edge_index * REF_PERIOD;
      if (STEP_AFTER > 0.0 && rise_time >= STEP_AFTER)
        rise_time = rise_time + STEP_SIZE;
      #(rise_time - $realtime);
      if (rise_time < LOSS_AFTER || rise_time >= LOSS_AFTER + LOSS_LENGTH)
        reference = 1'b1;
      #(REF_PERIOD / 2.0);
      reference = 1'b0;
      edge_index = edge_index + 1;
    end
  end

  dco_div_beh #(
    .CENTER_MHZ(CENTER_MHZ),
    .CENTER_BAND(CENTER_BAND),
    .FIRST_EDGE_PS(FIRST_EDGE_PS)
  ) dco (
    .band(band),
    .fine(fine),
    .swallow(swallow),
    .power_down(bias_pd),
    .div_clk(div_clk)
  );

  tdc_beh #(
    .SLOW_PERIOD(SLOW_PERIOD),
    .FINE_STEP(FINE_STEP)
  ) tdc (
    .start(reference),
    .stop(div_clk),
    .mode(tdc_mode),
    .rearm(tdc_rearm),
    .coarse(coarse),
    .slow_level(slow_level),
    .fine_count(fine_count),
    .caught_rising(caught_rising),
    .sat(sat),
    .done(done)
  );

endmodule
