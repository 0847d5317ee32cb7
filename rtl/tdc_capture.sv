// TDC result register, loaded on both edges of done and retimed to div_clk.
module tdc_capture (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       done,
  input  logic [9:0] coarse,
  input  logic [9:0] fine_count,
  input  logic       rising,
  input  logic       saturated,
  input  logic       slow_level,
  output logic [9:0] coarse_q,
  output logic [9:0] fine_count_q,
  output logic       rising_q,
  output logic       saturated_q,
  output logic       slow_level_q,
  output logic       valid
);

  localparam int unsigned ResultWidth = 23;

  logic [ResultWidth-1:0] result, rise_q, fall_q, held, result_q;
  logic                   done_q, done_seen_q;

  assign result = {coarse, fine_count, rising, saturated, slow_level};

  // done toggles once a conversion
  always_ff @(posedge done or negedge rst_n) begin
    if (!rst_n) begin
      rise_q <= '0;
    end else begin
      rise_q <= result;
    end
  end

  always_ff @(negedge done or negedge rst_n) begin
    if (!rst_n) begin
      fall_q <= '0;
    end else begin
      fall_q <= result;
    end
  end

  assign held = done ? rise_q : fall_q;

  // Timing exception: held and done go to div_clk flops with no synchroniser.
  // A conversion ends at most 4.6 ns after the div_clk edge that stopped it, so
  // both are settled at the next edge and the flow must declare these paths.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      result_q    <= '0;
      done_q      <= 1'b0;
      done_seen_q <= 1'b0;
    end else begin
      result_q    <= held;
      done_q      <= done;
      done_seen_q <= done_q;
    end
  end

  assign {coarse_q, fine_count_q, rising_q, saturated_q, slow_level_q} = result_q;
  assign valid = done_q ^ done_seen_q;

endmodule
