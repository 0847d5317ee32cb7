// TDC result register, loaded on both edges of done and retimed to div_clk.
// Each edge of done also toggles a flop of its own, so of two results that land
// between the same two div_clk edges the earlier one is passed on.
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

  logic [ResultWidth-1:0] result, rise_q, fall_q, result_q;
  logic                   rises_q, falls_q;

  assign result = {coarse, fine_count, rising, saturated, slow_level};

  // done toggles once a result
  always_ff @(posedge done or negedge rst_n) begin
    if (!rst_n) begin
      rise_q  <= '0;
      rises_q <= 1'b0;
    end else begin
      rise_q  <= result;
      rises_q <= ~rises_q;
    end
  end

  always_ff @(negedge done or negedge rst_n) begin
    if (!rst_n) begin
      fall_q  <= '0;
      falls_q <= 1'b0;
    end else begin
      fall_q  <= result;
      falls_q <= ~falls_q;
    end
  end

  // Timing exception: the result registers and toggles go to div_clk flops with
  // no synchroniser. A conversion ends at most 4.6 ns after the div_clk edge
  // that stopped it, so they are settled at the next edge and the flow must
  // declare these paths.
  // Two toggles in one cycle come only from a window's result and a conversion
  // that timed out after it in the same cycle, which calibration does not take.
  // The level of done at the edge before tells which came first.
  logic rises_seen_q, falls_seen_q, done_seen_q, valid_q;
  logic rose, fell;

  assign rose = rises_q != rises_seen_q;
  assign fell = falls_q != falls_seen_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      result_q     <= '0;
      rises_seen_q <= 1'b0;
      falls_seen_q <= 1'b0;
      done_seen_q  <= 1'b0;
      valid_q      <= 1'b0;
    end else begin
      rises_seen_q <= rises_q;
      falls_seen_q <= falls_q;
      done_seen_q  <= done;
      valid_q      <= rose || fell;
      if (rose && fell) begin
        result_q <= done_seen_q ? fall_q : rise_q;
      end else if (rose) begin
        result_q <= rise_q;
      end else if (fell) begin
        result_q <= fall_q;
      end
    end
  end

  assign {coarse_q, fine_count_q, rising_q, saturated_q, slow_level_q} = result_q;
  assign valid = valid_q;

endmodule
