// Shared types and fixed-point constants of the PLL logic.
package pll_pkg;

  typedef enum logic [2:0] {
    StBias  = 3'd0,
    StBand  = 3'd1,
    StCal   = 3'd2,
    StGain  = 3'd3,
    StAlign = 3'd4,
    StAcq   = 3'd5,
    StTrack = 3'd6,
    StHold  = 3'd7
  } pll_state_e;

  // Times are in 1/16 ps
  localparam int unsigned TimeWidth     = 14;
  localparam int unsigned StepWidth     = 10;
  localparam int unsigned ErrorWidth    = 18;
  localparam int unsigned IntervalWidth = 21;

  localparam int signed RefPeriod = 8000 * 16;

  // Default lock point Ts + 6 tres, in half fine steps past Ts, on the step
  // boundary between fine counts 6 and 7
  localparam int unsigned LockHalfSteps = 12;

  // Loop coefficients, each a gain times one term of the phase error, in 2^-12 code
  localparam int unsigned CoefWidth = 26;
  localparam int unsigned Terms     = 6;
  localparam logic [2:0]  TermCoarse = 3'd0;
  localparam logic [2:0]  TermFine   = 3'd1;
  localparam logic [2:0]  TermHalf   = 3'd2;
  localparam logic [2:0]  TermZone   = 3'd3;
  localparam logic [2:0]  TermOffset = 3'd4;
  localparam logic [2:0]  TermWrap   = 3'd5;
  localparam int signed HalfRefPeriod = RefPeriod / 2;

  function automatic logic [ErrorWidth-1:0] abs_error(input logic signed [ErrorWidth-1:0] value);
    return value < 0 ? ErrorWidth'(-value) : ErrorWidth'(value);
  endfunction

  // Change from one error to the next, wrapped to one reference period
  function automatic logic signed [ErrorWidth:0] error_step(input logic signed [ErrorWidth-1:0] latest,
                                                            input logic signed [ErrorWidth-1:0] previous);
    logic signed [ErrorWidth:0] step;
    step = $signed({latest[ErrorWidth-1], latest}) - $signed({previous[ErrorWidth-1], previous});
    if (step >= (ErrorWidth+1)'(HalfRefPeriod)) begin
      step = step - (ErrorWidth+1)'(RefPeriod);
    end else if (step < -(ErrorWidth+1)'(HalfRefPeriod)) begin
      step = step + (ErrorWidth+1)'(RefPeriod);
    end
    return step;
  endfunction

endpackage
