// Loop gains scaled to the measured DCO fine gain. The phase error is already
// in ps of the calibrated TDC, so only the fine gain needs a correction.
module gain_normalizer #(
  parameter int unsigned KpNominal       = 6631,
  parameter int unsigned KiNominal       = 168,
  parameter int unsigned FineGainNominal = 230
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [9:0]  fine_gain,
  output logic        ready,
  output logic [15:0] kp,
  output logic [11:0] ki,
  output logic        active
);

  localparam int unsigned ScaleMax = 16383;
  // Below this gain the scale clamps, and above it the top five quotient bits are zero
  localparam int unsigned GainMin  = (FineGainNominal << 12) / ScaleMax + 1;

  logic        divider_valid, divider_busy;
  logic [19:0] quotient;
  logic [13:0] scale;
  logic [29:0] kp_scaled, ki_scaled;
  logic        ready_q;
  logic [15:0] kp_q;
  logic [11:0] ki_q;

  // Scale = nominal gain / measured gain, 12 fractional bits
  seq_divider #(
    .DividendWidth(20),
    .DivisorWidth (10),
    .Steps        (5),
    .LeadingZeros (5)
  ) u_divider (
    .clk     (clk),
    .rst_n   (rst_n),
    .start   (start),
    .dividend(20'(FineGainNominal << 12)),
    .divisor (fine_gain),
    .busy    (divider_busy),
    .valid   (divider_valid),
    .quotient(quotient)
  );

  logic gain_low_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gain_low_q <= 1'b0;
    end else if (start) begin
      gain_low_q <= fine_gain < 10'(GainMin);
    end
  end

  assign scale     = gain_low_q || quotient > 20'(ScaleMax) ? 14'(ScaleMax) : quotient[13:0];
  assign kp_scaled = (30'(KpNominal) * 30'(scale) + 30'd2048) >> 12;
  assign ki_scaled = (30'(KiNominal) * 30'(scale) + 30'd2048) >> 12;

  logic [15:0] kp_now;
  logic [11:0] ki_now;

  assign kp_now = kp_scaled > 30'hFFFF ? 16'hFFFF : kp_scaled[15:0];
  assign ki_now = ki_scaled > 30'hFFF ? 12'hFFF : ki_scaled[11:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ready_q <= 1'b0;
      kp_q    <= 16'(KpNominal);
      ki_q    <= 12'(KiNominal);
    end else if (start) begin
      ready_q <= 1'b0;
    end else if (divider_valid) begin
      ready_q <= 1'b1;
      kp_q    <= kp_now;
      ki_q    <= ki_now;
    end
  end

  // The gains are handed on in the cycle the quotient is final rather than a
  // cycle later, to save that cycle on a warm start. The path runs from the
  // quotient register through one multiply into the loop term inputs.
  assign ready = (ready_q || divider_valid) && !divider_busy;
  assign active = start || divider_busy || divider_valid;
  assign kp    = divider_valid ? kp_now : kp_q;
  assign ki    = divider_valid ? ki_now : ki_q;

endmodule
