// Kit cells that the logic instantiates, as black boxes for synthesis
(* blackbox *)
module sg13g2_slgcp_1 (
  input  GATE,
  input  SCE,
  input  CLK,
  output GCLK
);
endmodule
