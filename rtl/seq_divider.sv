// Restoring divider that resolves STEPS quotient bits a cycle. LeadingZeros
// quotient bits are taken as zero and not worked out, which the caller must
// ensure (divisor above the dividend's top LeadingZeros bits).
module seq_divider #(
  parameter int unsigned DividendWidth = 21,
  parameter int unsigned DivisorWidth  = 11,
  parameter int unsigned Steps         = 3,
  parameter int unsigned LeadingZeros  = 0
) (
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic                     start,
  input  logic [DividendWidth-1:0] dividend,
  input  logic [DivisorWidth-1:0]  divisor,
  output logic                     busy,
  output logic                     valid,
  output logic [DividendWidth-1:0] quotient
);

  localparam int unsigned Cycles = (DividendWidth - LeadingZeros) / Steps;
  localparam int unsigned CountWidth = $clog2(Cycles + 1);

  logic [DivisorWidth:0]    remainder_q, remainder_d;
  logic [DividendWidth-1:0] quotient_q, quotient_d;
  logic [DivisorWidth-1:0]  divisor_q;
  logic [CountWidth-1:0]    count_q;
  logic                     busy_q, valid_q;

  always_comb begin
    remainder_d = remainder_q;
    quotient_d  = quotient_q;
    for (int step = 0; step < Steps; step++) begin
      remainder_d = {remainder_d[DivisorWidth-1:0], quotient_d[DividendWidth-1]};
      quotient_d  = {quotient_d[DividendWidth-2:0], 1'b0};
      if (remainder_d >= {1'b0, divisor_q}) begin
        remainder_d   = remainder_d - {1'b0, divisor_q};
        quotient_d[0] = 1'b1;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder_q <= '0;
      quotient_q  <= '0;
      divisor_q   <= '0;
      count_q     <= '0;
      busy_q      <= 1'b0;
      valid_q     <= 1'b0;
    end else begin
      valid_q <= 1'b0;
      if (start) begin
        remainder_q <= (DivisorWidth + 1)'(dividend >> (DividendWidth - LeadingZeros));
        quotient_q  <= dividend << LeadingZeros;
        divisor_q   <= divisor;
        count_q     <= CountWidth'(Cycles);
        busy_q      <= 1'b1;
      end else if (busy_q) begin
        remainder_q <= remainder_d;
        quotient_q  <= quotient_d;
        count_q     <= count_q - 1'b1;
        if (count_q == CountWidth'(1)) begin
          busy_q  <= 1'b0;
          valid_q <= 1'b1;
        end
      end
    end
  end

  assign busy     = busy_q;
  assign valid    = valid_q;
  assign quotient = quotient_q;

`ifndef SYNTHESIS
  initial assert ((DividendWidth - LeadingZeros) % Steps == 0)
    else $fatal(1, "dividend width less leading zeros must be a multiple of steps");
`endif

endmodule
