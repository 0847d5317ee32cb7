// Integrated clock gate, the kit's latch cell in synthesis and a model of it in simulation.
module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sg13g2_slgcp_1 u_cell (
    .GATE(enable),
    .SCE (1'b0),
    .CLK (clk),
    .GCLK(gated_clk)
  );
`else
  // The latch and the AND use blocking and continuous assignments, so the
  // gated edge comes in the same region as the clock edge. Gated flops then
  // sample their inputs before any ungated flop of that edge has updated.
  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gated_clk = clk & enable_latched;
`endif

endmodule
