// Reference loss detector on done, brought into div_clk by two flops. Quiet
// cycles are not counted while the logic itself holds the TDC in re-arm.
module ref_monitor #(
  parameter int unsigned LostCycles = 4
) (
  input  logic clk,
  input  logic rst_n,
  input  logic done,
  input  logic rearm,
  output logic lost
);

  logic       done_meta_q, done_sync_q, done_seen_q;
  logic [2:0] quiet_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      done_meta_q <= 1'b0;
      done_sync_q <= 1'b0;
      done_seen_q <= 1'b0;
      quiet_q     <= '0;
    end else begin
      done_meta_q <= done;
      done_sync_q <= done_meta_q;
      done_seen_q <= done_sync_q;
      if (rearm || done_sync_q != done_seen_q) begin
        quiet_q <= '0;
      end else if (quiet_q != 3'(LostCycles)) begin
        quiet_q <= quiet_q + 3'd1;
      end
    end
  end

  assign lost = quiet_q == 3'(LostCycles);

endmodule
