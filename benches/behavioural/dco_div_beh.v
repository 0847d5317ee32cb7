// Behavioural DCO with divide-by-2 and divide-by-16, bench use only
`timescale 1ps/1fs

module dco_div_beh #(
  parameter real CENTER_MHZ = 4000.0,
  parameter integer CENTER_BAND = 32,
  parameter real BAND_STEP_MHZ = 15.0,
  parameter real FINE_STEP_MHZ = 0.45,
  parameter real FIRST_EDGE_PS = 1000.0,
  parameter integer FIRST_FINE = 128,
  parameter real SWALLOW_CYCLES = 1.0,
  parameter real CODES_FROM_PS = 0.0
) (
  input wire [5:0] band,
  input wire [7:0] fine,
  input wire swallow,
  input wire power_down,
  output reg div_clk
);

  // Phase counts cycles of the 2 GHz clock into the divide-by-16
  real rate;
  real phase;
  real phase_time;
  real next_toggle;

  function real input_rate;
    input [5:0] band_code;
    input [7:0] fine_code;
    input off;
    real dco_mhz;
    begin
      dco_mhz = CENTER_MHZ + (1.0 * band_code - CENTER_BAND) * BAND_STEP_MHZ
                + (1.0 * fine_code - 128.0) * FINE_STEP_MHZ;
      input_rate = off ? 0.0 : dco_mhz * 0.5e-6;
    end
  endfunction

  initial begin
    div_clk = 1'b0;
    phase = 0.0;
    phase_time = 0.0;
    rate = input_rate(CENTER_BAND, FIRST_FINE[7:0], 1'b0);
    next_toggle = rate * FIRST_EDGE_PS;
  end

  // Retune at every code change. Unknown codes at start-up keep the old rate, and so do codes
  // before CODES_FROM_PS, while the logic's outputs come up.
  always @(band or fine or power_down)
    if (^{band, fine, power_down} !== 1'bx && $realtime >= CODES_FROM_PS) begin
      phase = phase + rate * ($realtime - phase_time);
      phase_time = $realtime;
      rate = input_rate(band, fine, power_down);
      disable edge_loop;
    end

  // Output edges. Swallow is taken when div_clk falls, as the divider does, so the period in
  // which it is high lasts one 2 GHz cycle longer.
  always begin : edge_loop
    if (rate > 0.0) begin
      #((next_toggle - phase) / rate > 0.0 ? (next_toggle - phase) / rate : 0.0);
      phase = next_toggle;
      phase_time = $realtime;
      if (div_clk) begin
        div_clk = 1'b0;
        next_toggle = next_toggle + 8.0 + (swallow ? SWALLOW_CYCLES : 0.0);
      end else begin
        div_clk = 1'b1;
        next_toggle = next_toggle + 8.0;
      end
    end else
      @(band or fine or power_down);
  end

endmodule
