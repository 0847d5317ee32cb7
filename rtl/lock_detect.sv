// Lock detector on the wrapped phase error.
module lock_detect
  import pll_pkg::*;
#(
  parameter int unsigned LockWindow   = 20 * 16,
  parameter int unsigned LockCycles   = 16,
  parameter int unsigned UnlockWindow = 40 * 16,
  parameter int unsigned UnlockCycles = 4
) (
  input  logic                         clk,
  input  logic                         rst_n,
  input  logic                         enable,
  input  logic signed [ErrorWidth-1:0] error,
  input  logic                         error_valid,
  output logic                         lock
);

  logic [ErrorWidth-1:0] magnitude;
  logic [4:0]            inside_q;
  logic [2:0]            outside_q;
  logic                  lock_q;

  assign magnitude = abs_error(error);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      inside_q  <= '0;
      outside_q <= '0;
      lock_q    <= 1'b0;
    end else if (!enable) begin
      inside_q  <= '0;
      outside_q <= '0;
      lock_q    <= 1'b0;
    end else if (error_valid) begin
      if (magnitude >= ErrorWidth'(LockWindow)) begin
        inside_q <= '0;
      end else if (inside_q != 5'(LockCycles)) begin
        inside_q <= inside_q + 5'd1;
      end
      if (magnitude <= ErrorWidth'(UnlockWindow)) begin
        outside_q <= '0;
      end else if (outside_q != 3'(UnlockCycles)) begin
        outside_q <= outside_q + 3'd1;
      end
      if (!lock_q && magnitude < ErrorWidth'(LockWindow) && inside_q == 5'(LockCycles - 1)) begin
        lock_q <= 1'b1;
      end
      if (lock_q && magnitude > ErrorWidth'(UnlockWindow) && outside_q == 3'(UnlockCycles - 1)) begin
        lock_q <= 1'b0;
      end
    end
  end

  assign lock = lock_q;

endmodule
