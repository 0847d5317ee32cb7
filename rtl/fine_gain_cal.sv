// DCO fine gain and frequency from the phase drift at two fine codes, 32 codes
// either side of the code that band search ran at. Each drift is taken between
// the first and the last unsaturated reading of a window of at least 16 cycles
// and scaled to 16, because a saturated reading only gives the middle of its
// zone. A window whose unsaturated readings never span MinSpan cycles takes its
// drift between its first and last readings of any kind instead, when they span
// WindowCycles. The difference of the drifts gives the gain in ps per code per
// cycle, and the code where the drift would vanish becomes the integrator
// preset. A window with neither span, or a drift that does not fall as the code
// rises, keeps the stored gain and code. A time-out reading before the window
// is usable means the phase has reached the TDC's time-out zone. It ends the
// window when its readings of any kind span AnySpan cycles, and otherwise the
// sequencer places the phase again and the window restarts.
module fine_gain_cal
  import pll_pkg::*;
#(
  parameter int unsigned SettleCycles = 3,
  parameter int unsigned WindowCycles  = 16,
  parameter int unsigned LongestWindow = 32,
  parameter int unsigned MinSpan       = 4,
  parameter int unsigned AnySpan       = 8
) (
  input  logic                         clk,
  input  logic                         rst_n,
  input  logic                         start,
  input  logic                         abort,
  input  logic signed [ErrorWidth-1:0] error,
  input  logic                         error_valid,
  input  logic                         error_saturated,
  input  logic                         error_timeout,
  input  logic                         placing,
  output logic                         place,
  input  logic [9:0]                   fine_gain_stored,
  input  logic [7:0]                   code_stored,
  output logic                         code_load,
  output logic [7:0]                   code,
  output logic                         done,
  output logic                         active,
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

  // Drifts in 1/16 ps, scaled to WindowCycles cycles
  localparam int unsigned DriftWidth = 23;
  localparam int unsigned CodeSpan   = 64;
  localparam int unsigned HalfSpan   = CodeSpan / 2;
  localparam int unsigned RecipBits  = 12;

  gain_state_e state_q, state_d;

  logic                         high_q;
  logic [4:0]                   cycle_q;
  logic                         have_first_q;
  logic [4:0]                   first_cycle_q, last_cycle_q;
  logic signed [ErrorWidth-1:0] last_error_q;
  logic signed [DriftWidth-1:0] drift_q, low_drift_q;
  logic signed [ErrorWidth:0]   step_wrapped;
  logic                         reading, window_end, usable_q, restart, placed_q;
  logic                         code_load_q, divide_start_q;
  logic [7:0]                   code_q, low_code_q, low_code_start;
  logic [9:0]                   fine_gain_q;

  logic signed [DriftWidth-1:0] drift_next, drift_scaled, span;
  logic [4:0]                   last_cycle_next, cycles_between;
  logic                         usable_now;

  // The same over every reading that is not a time-out, saturated ones too
  logic                         any_reading, have_any_q, any_usable, timeout_now;
  logic [4:0]                   any_first_q, any_last_cycle_q, any_between;
  logic signed [ErrorWidth-1:0] any_last_q;
  logic signed [ErrorWidth:0]   any_step;
  logic signed [DriftWidth-1:0] any_drift_q, any_drift_next, drift_used;
  logic [4:0]                   cycles_used;

  logic                         divider_valid, divider_busy;
  logic [27:0]                  quotient;
  logic [27:0]                  numerator;
  logic signed [DriftWidth-1:0] low_magnitude;
  logic signed [9:0]            code_offset;
  logic signed [9:0]            code_zero;

  // Low code half a span below the band search's code, kept inside the bank
  assign low_code_start = code_stored < 8'(HalfSpan)       ? 8'd0
                        : code_stored > 8'(255 - HalfSpan) ? 8'(255 - CodeSpan)
                        : code_stored - 8'(HalfSpan);

  // Drift since the last unsaturated reading, wrapped to one reference period
  assign step_wrapped = error_step(error, last_error_q);

  // Longer windows
  // At the slow corner the unsaturated readings cover only 12 tres of each
  // half slow period, about 60 of 155 ps. A drift near 13 ps a cycle then gives
  // one run of four unsaturated readings in 16 cycles, three cycles apart, and
  // the next run comes about 12 cycles later. Such a window runs on until the
  // next run instead of falling back to the stored gain and code, which left
  // ACQ 17 codes from the lock code.
  assign reading         = state_q == Measure && error_valid && !error_saturated;
  assign drift_next      = reading && have_first_q ? drift_q + DriftWidth'(step_wrapped) : drift_q;
  assign last_cycle_next = reading ? cycle_q : last_cycle_q;
  assign cycles_between  = reading && !have_first_q ? '0 : last_cycle_next - first_cycle_q;
  assign usable_now      = (have_first_q || reading) && cycles_between >= 5'(MinSpan);
  assign timeout_now     = state_q == Measure && error_valid && error_timeout && !usable_now;
  assign restart         = timeout_now && any_between < 5'(AnySpan);
  assign window_end      = state_q == Measure && !restart
                           && (cycle_q == 5'(LongestWindow - 1) || timeout_now
                               || (cycle_q >= 5'(WindowCycles - 1) && usable_now));
  assign place           = restart;

  // Coarse drift
  // At the slow corner a drift near 78 ps a cycle moves the phase about half a
  // slow period between two results, so every reading of a 32-cycle window can
  // land in a saturated zone. The middles of those zones still step with the
  // coarse count, and their ends are each off by at most half a zone, about
  // 48 ps at slow, or 6 ps a cycle over WindowCycles. Without this the window
  // fell back on the stored code, 56 codes from lock. At tt the low code's drift carried a
  // window into the time-out zone again after each placement, and GAIN took
  // 0.82 us, so a window that a time-out reading ends takes these readings over
  // AnySpan cycles or more, with up to twice that error.
  assign any_reading    = state_q == Measure && error_valid && !error_timeout;
  assign any_step       = error_step(error, any_last_q);
  assign any_drift_next = any_reading && have_any_q ? any_drift_q + DriftWidth'(any_step) : any_drift_q;
  assign any_between    = !have_any_q ? '0 : (any_reading ? cycle_q : any_last_cycle_q) - any_first_q;
  assign any_usable     = !usable_now && any_between >= (timeout_now ? 5'(AnySpan) : 5'(WindowCycles));
  assign drift_used     = usable_now ? drift_next : any_drift_next;
  assign cycles_used    = usable_now ? cycles_between : any_between;

  // Drift scaled to WindowCycles cycles, WindowCycles / cycles_between from a table
  logic [RecipBits+2:0]                   reciprocal;
  logic signed [DriftWidth+RecipBits+3:0] drift_product;

  always_comb begin
    reciprocal = '0;
    for (int cycles = MinSpan; cycles < LongestWindow; cycles++) begin
      if (cycles_used == 5'(cycles)) begin
        reciprocal = (RecipBits+3)'(((WindowCycles << RecipBits) + cycles / 2) / cycles);
      end
    end
  end

  assign drift_product = $signed({{(RecipBits+4){drift_used[DriftWidth-1]}}, drift_used})
                       * $signed({1'b0, reciprocal});
  assign drift_scaled  = DriftWidth'((drift_product + (DriftWidth+RecipBits+4)'(1 << (RecipBits - 1))) >>> RecipBits);

  // Code where the drift vanishes, the low code + span of codes * low drift / drift span
  assign span          = low_drift_q - drift_q;
  assign low_magnitude = low_drift_q < 0 ? -low_drift_q : low_drift_q;
  assign numerator     = 28'(CodeSpan) * 28'(low_magnitude) + 28'(span >>> 1);

  // Only the low eight quotient bits are worked out, and a quotient of 256 or
  // more is found by one compare and clamped, which saves ten cycles of GAIN.
  logic offset_over;

  assign offset_over = 36'(numerator) >= (36'(span[DriftWidth-1:0]) << 8);

  seq_divider #(
    .DividendWidth(28),
    .DivisorWidth (DriftWidth),
    .Steps        (2),
    .LeadingZeros (20)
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

  assign code_offset = offset_over || quotient > 28'd200 ? 10'sd200 : $signed({2'b00, quotient[7:0]});
  assign code_zero   = low_drift_q < 0 ? $signed({2'd0, low_code_q}) - code_offset
                                       : $signed({2'd0, low_code_q}) + code_offset;

  always_comb begin
    state_d = state_q;
    case (state_q)
      Idle:    if (start) state_d = Settle;
      // after a placement the readings are fresh once it ends
      Settle:  if ((cycle_q == 5'(SettleCycles - 1) || placed_q) && !placing) state_d = Measure;
      Measure: begin
        if (restart) begin
          state_d = Settle;
        end else if (window_end && high_q) begin
          state_d = Divide;
        end else if (window_end) begin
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
      state_q        <= Idle;
      high_q         <= 1'b0;
      cycle_q        <= '0;
      have_first_q   <= 1'b0;
      first_cycle_q  <= '0;
      last_cycle_q   <= '0;
      last_error_q   <= '0;
      drift_q        <= '0;
      low_drift_q    <= '0;
      usable_q       <= 1'b0;
      code_load_q    <= 1'b0;
      divide_start_q <= 1'b0;
      code_q         <= '0;
      low_code_q     <= '0;
      fine_gain_q    <= '0;
      placed_q       <= 1'b0;
      have_any_q     <= 1'b0;
      any_first_q    <= '0;
      any_last_cycle_q <= '0;
      any_last_q     <= '0;
      any_drift_q    <= '0;
    end else if (abort) begin
      state_q        <= Idle;
      cycle_q        <= '0;
      code_load_q    <= 1'b0;
      divide_start_q <= 1'b0;
    end else begin
      state_q        <= state_d;
      code_load_q    <= 1'b0;
      divide_start_q <= window_end && high_q;
      if (restart) begin
        placed_q <= 1'b1;
      end else if (state_q == Measure) begin
        placed_q <= 1'b0;
      end
      case (state_q)
        Idle: begin
          cycle_q <= '0;
          if (start) begin
            high_q      <= 1'b0;
            usable_q    <= 1'b1;
            low_code_q  <= low_code_start;
            code_q      <= low_code_start;
            code_load_q <= 1'b1;
          end
        end

        Settle: begin
          cycle_q      <= placing ? '0 : cycle_q + 5'd1;
          have_first_q <= 1'b0;
          drift_q      <= '0;
          have_any_q   <= 1'b0;
          any_drift_q  <= '0;
          if (cycle_q == 5'(SettleCycles - 1)) cycle_q <= '0;
        end

        // Readings inside the window, saturated ones skipped
        Measure: begin
          cycle_q <= restart ? '0 : cycle_q + 5'd1;
          if (reading) begin
            last_error_q <= error;
            last_cycle_q <= cycle_q;
            if (!have_first_q) begin
              have_first_q  <= 1'b1;
              first_cycle_q <= cycle_q;
            end
          end
          drift_q <= drift_next;
          any_drift_q <= any_drift_next;
          if (any_reading) begin
            any_last_q       <= error;
            any_last_cycle_q <= cycle_q;
            if (!have_any_q) begin
              have_any_q  <= 1'b1;
              any_first_q <= cycle_q;
            end
          end
          if (window_end) begin
            cycle_q <= '0;
            drift_q <= drift_scaled;
            if (!usable_now && !any_usable) usable_q <= 1'b0;
            if (!high_q) begin
              low_drift_q <= drift_scaled;
              high_q      <= 1'b1;
              code_q      <= low_code_q + 8'(CodeSpan);
              code_load_q <= 1'b1;
            end
          end
        end

        // Gain in 1/256 ps per code per cycle is span / (16 * WindowCycles * CodeSpan / 256)
        Divide: begin
          if (divider_valid) begin
            code_load_q <= 1'b1;
            if (usable_q && span > DriftWidth'(CodeSpan * WindowCycles / 16)) begin
              fine_gain_q <= (span >>> 6) > 1023 ? 10'd1023 : 10'(span >>> 6);
              code_q      <= code_zero < 0 ? 8'd0 : code_zero > 255 ? 8'd255 : 8'(code_zero);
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
  assign active    = start || abort || state_q != Idle || code_load_q || divide_start_q;
  assign fine_gain = fine_gain_q;

`ifndef SYNTHESIS
  always @(posedge clk) begin
    if (divide_start_q) assert (!divider_busy) else $error("gain division restarted while busy");
  end

  initial assert (WindowCycles * CodeSpan == 1024)
    else $fatal(1, "the gain scaling assumes 16 cycles and 64 codes");
  initial assert (LongestWindow <= 32 && LongestWindow >= WindowCycles)
    else $fatal(1, "a window must fit the 5-bit cycle count");
`endif

endmodule
