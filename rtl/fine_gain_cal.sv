// DCO fine gain and frequency from the phase drift at two fine codes. The
// summed, wrapped drift over a few cycles is taken at a low and a high code, the
// difference gives the gain in ps per code per cycle, and the code where the
// drift would vanish becomes the integrator preset. A drift that does not fall
// as the code rises keeps the stored gain and code.
module fine_gain_cal
  import pll_pkg::*;
#(
  parameter int unsigned SettleCycles = 3,
  parameter int unsigned DriftCycles  = 8,
  parameter int unsigned Timeout      = 32,
  parameter logic [6:0]  LowCode      = 7'd32,
  parameter logic [6:0]  HighCode     = 7'd96
) (
  input  logic                         clk,
  input  logic                         rst_n,
  input  logic                         start,
  input  logic signed [ErrorWidth-1:0] error,
  input  logic                         error_valid,
  input  logic [9:0]                   fine_gain_stored,
  input  logic [6:0]                   code_stored,
  output logic                         code_load,
  output logic [6:0]                   code,
  output logic                         done,
  output logic [9:0]                   fine_gain
);

  // The preset reaches the fine bank two edges after code_load is raised, and
  // its first error arrives one edge later still
  typedef enum logic [2:0] {
    Idle,
    Settle,
    Measure,
    Divide,
    Finish
  } gain_state_e;

  // Drift sums over DriftCycles differences, in 1/16 ps
  localparam int unsigned DriftWidth = 23;
  localparam int unsigned CodeSpan   = int'(HighCode) - int'(LowCode);

  gain_state_e state_q, state_d;

  logic                         high_q;
  logic [5:0]                   cycle_q;
  logic [3:0]                   drifts_q;
  logic                         have_last_q;
  logic signed [ErrorWidth-1:0] last_error_q;
  logic signed [DriftWidth-1:0] drift_q, low_drift_q;
  logic signed [ErrorWidth:0]   step_wrapped;
  logic signed [DriftWidth-1:0] drift_next, span;
  logic                         measured, timed_out, usable_q;
  logic                         code_load_q, divide_start_q;
  logic [6:0]                   code_q;
  logic [9:0]                   fine_gain_q;

  logic                         divider_valid, divider_busy;
  logic [27:0]                  quotient;
  logic [27:0]                  numerator;
  logic signed [DriftWidth-1:0] low_magnitude;
  logic signed [9:0]            code_offset;
  logic signed [9:0]            code_zero;

  always_comb begin
    step_wrapped = $signed({error[ErrorWidth-1], error}) - $signed({last_error_q[ErrorWidth-1], last_error_q});
    if (step_wrapped >= (ErrorWidth+1)'(HalfRefPeriod)) begin
      step_wrapped = step_wrapped - (ErrorWidth+1)'(RefPeriod);
    end else if (step_wrapped < -(ErrorWidth+1)'(HalfRefPeriod)) begin
      step_wrapped = step_wrapped + (ErrorWidth+1)'(RefPeriod);
    end
  end

  assign drift_next = drift_q + DriftWidth'(step_wrapped);
  assign measured   = error_valid && have_last_q && drifts_q == 4'(DriftCycles - 1);
  assign timed_out  = cycle_q == 6'(Timeout - 1);

  // Code where the drift vanishes, LowCode + span of codes * low drift / drift span
  assign span          = low_drift_q - drift_q;
  assign low_magnitude = low_drift_q < 0 ? -low_drift_q : low_drift_q;
  assign numerator     = 28'(CodeSpan) * 28'(low_magnitude) + 28'(span >>> 1);

  seq_divider #(
    .DividendWidth(28),
    .DivisorWidth (DriftWidth),
    .Steps        (2)
  ) u_divider (
    .clk     (clk),
    .rst_n   (rst_n),
    .start   (divide_start_q),
    .dividend(numerator),
    .divisor (span[DriftWidth-1:0]),
    .busy    (divider_busy),
    .valid   (divider_valid),
    .quotient(quotient)
  );

  assign code_offset = quotient > 28'd200 ? 10'sd200 : $signed({2'b00, quotient[7:0]});
  assign code_zero   = low_drift_q < 0 ? $signed({3'd0, LowCode}) - code_offset
                                       : $signed({3'd0, LowCode}) + code_offset;

  always_comb begin
    state_d = state_q;
    case (state_q)
      Idle:    if (start) state_d = Settle;
      Settle:  if (cycle_q == 6'(SettleCycles - 1)) state_d = Measure;
      Measure: begin
        if ((measured || timed_out) && high_q) begin
          state_d = Divide;
        end else if (measured || timed_out) begin
          state_d = Settle;
        end
      end
      Divide:  if (divider_valid) state_d = Finish;
      Finish:  state_d = Idle;
      default: state_d = Idle;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q      <= Idle;
      high_q       <= 1'b0;
      cycle_q      <= '0;
      drifts_q     <= '0;
      have_last_q  <= 1'b0;
      last_error_q <= '0;
      drift_q      <= '0;
      low_drift_q  <= '0;
      usable_q     <= 1'b0;
      code_load_q  <= 1'b0;
      divide_start_q <= 1'b0;
      code_q       <= '0;
      fine_gain_q  <= '0;
    end else begin
      state_q        <= state_d;
      code_load_q    <= 1'b0;
      divide_start_q <= state_q == Measure && high_q && (measured || timed_out);
      case (state_q)
        Idle: begin
          cycle_q <= '0;
          if (start) begin
            high_q      <= 1'b0;
            usable_q    <= 1'b1;
            code_q      <= LowCode;
            code_load_q <= 1'b1;
          end
        end

        Settle: begin
          cycle_q     <= cycle_q + 6'd1;
          have_last_q <= 1'b0;
          drifts_q    <= '0;
          drift_q     <= '0;
          if (cycle_q == 6'(SettleCycles - 1)) cycle_q <= '0;
        end

        Measure: begin
          cycle_q <= cycle_q + 6'd1;
          if (error_valid) begin
            last_error_q <= error;
            have_last_q  <= 1'b1;
            if (have_last_q) begin
              drift_q  <= drift_next;
              drifts_q <= drifts_q + 4'd1;
            end
          end
          if (measured || timed_out) begin
            cycle_q <= '0;
            if (timed_out && !measured) usable_q <= 1'b0;
            if (!high_q) begin
              low_drift_q <= measured ? drift_next : drift_q;
              high_q      <= 1'b1;
              code_q      <= HighCode;
              code_load_q <= 1'b1;
            end
          end
        end

        // Gain in 1/256 ps per code per cycle is span / (16 * DriftCycles * CodeSpan / 256)
        Divide: begin
          if (divider_valid) begin
            code_load_q <= 1'b1;
            if (usable_q && span > DriftWidth'(CodeSpan * DriftCycles / 16)) begin
              fine_gain_q <= (span >>> 5) > 1023 ? 10'd1023 : 10'(span >>> 5);
              code_q      <= code_zero < 0 ? 7'd0 : code_zero > 127 ? 7'd127 : 7'(code_zero);
            end else begin
              fine_gain_q <= fine_gain_stored;
              code_q      <= code_stored;
            end
          end
        end

        default: ;
      endcase
    end
  end

  assign code_load = code_load_q;
  assign code      = code_q;
  assign done      = state_q == Finish;
  assign fine_gain = fine_gain_q;

`ifndef SYNTHESIS
  always @(posedge clk) begin
    if (divide_start_q) assert (!divider_busy) else $error("gain division restarted while busy");
  end

  initial assert (DriftCycles * CodeSpan * 16 == 8192)
    else $fatal(1, "the gain scaling assumes 8 cycles and 64 codes");
`endif

endmodule
