// Behavioural DCO and dividers with one input and one output vector, for a d_cosim instance
// beside the transistor TDC
`timescale 1ps/1fs

module dco_div_beh_top #(
  parameter real CENTER_MHZ = 4000.0,
  parameter integer CENTER_BAND = 32,
  parameter real BAND_STEP_MHZ = 15.0,
  parameter real FINE_STEP_MHZ = 0.45,
  parameter real FIRST_EDGE_PS = 1000.0,
  parameter integer FIRST_FINE = 128,
  parameter real SWALLOW_CYCLES = 1.0,
  parameter real CODES_FROM_PS = 0.0
) (
  input wire [15:0] in_bits,
  output wire [0:0] out_bits
);

  dco_div_beh #(
    .CENTER_MHZ(CENTER_MHZ),
    .CENTER_BAND(CENTER_BAND),
    .BAND_STEP_MHZ(BAND_STEP_MHZ),
    .FINE_STEP_MHZ(FINE_STEP_MHZ),
    .FIRST_EDGE_PS(FIRST_EDGE_PS),
    .FIRST_FINE(FIRST_FINE),
    .SWALLOW_CYCLES(SWALLOW_CYCLES),
    .CODES_FROM_PS(CODES_FROM_PS)
  ) dco (
    .band(in_bits[15:10]),
    .fine(in_bits[9:2]),
    .swallow(in_bits[1]),
    .power_down(in_bits[0]),
    .div_clk(out_bits[0])
  );

endmodule
