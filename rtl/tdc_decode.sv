// Vernier TDC decode and phase error. The fast ring catches the last slow edge
// before Stop, so the fine count adds to the coarse time, with half a slow period
// added for a falling catch. The slow level is sampled with the coarse count, and
// a level that disagrees with the caught edge means the count saw one rising edge
// more or less than the detector. We drop one count for a falling catch with a
// high level and a residue of Ts/4 or more (or a saturated one), and add one for a
// rising catch with a low level, a residue under Ts/4 and a nonzero count, since a
// zero count with a low level is only the ring at rest before its first edge. A
// saturated result sits in the middle of its zone, so it keeps the sign of the
// detector's first sample. A time-out reading always decodes negative.
module tdc_decode
  import pll_pkg::*;
(
  input  logic [9:0]                     coarse,
  input  logic [9:0]                     fine_count,
  input  logic                           rising,
  input  logic                           saturated,
  input  logic                           slow_level,
  input  logic [TimeWidth-1:0]           slow_period,
  input  logic [StepWidth-1:0]           step,
  input  logic [3:0]                     near_count,
  input  logic                           offset_manual,
  input  logic [15:0]                    offset_value,
  input  logic signed [15:0]             offset_trim,
  output logic [15:0]                    offset,
  output logic [6:0]                     coarse_used,
  output logic [3:0]                     fine_used,
  output logic                           rising_used,
  output logic                           saturated_used,
  output logic [5:0]                     coarse_raw,
  output logic                           coarse_up,
  output logic                           coarse_down,
  output logic                           timed_out,
  output logic signed [ErrorWidth-1:0]   error
);

  localparam int unsigned FineCap   = 12;
  localparam int unsigned MaxCoarse = 63;

  logic [5:0]                 coarse_sat;
  logic [3:0]                 fine_sat;
  logic [6:0]                 coarse_fixed;
  logic [TimeWidth-1:0]       fine_time, quarter, zone_middle, residue;
  logic                       near_caught, just_past, rising_seen, saturated_seen;
  logic [3:0]                 fine_seen;
  logic [IntervalWidth-1:0]   coarse_time, interval;
  logic signed [22:0]         difference, wrapped;
  logic [15:0]                lock_offset;
  logic signed [17:0]         trimmed;

  // Default lock point, trimmed
  // A rising catch at count n puts the residue between (n-1) tres and n tres, so the
  // offset takes half a step more than the lock point and the error is read
  // from the middle of each count's bin. The lock point then sits on the
  // boundary between two counts, the error near it is +-tres/2 and never zero,
  // and the fine code moves on every reading instead of resting anywhere in a
  // bin. The trim takes out the TDC's static offset, measured the same way. A
  // manual offset gets neither. The sum stays below 2^16 for any Ts and tres
  // the registers hold, so only the floor is clamped.
  assign lock_offset = 16'(slow_period) + 16'(((LockHalfSteps + 1) * step) >> 1);
  assign trimmed     = $signed({2'b00, lock_offset}) + $signed({{2{offset_trim[15]}}, offset_trim});

  assign offset = offset_manual ? offset_value
                : trimmed < 0   ? '0
                                : 16'(trimmed);

  // Counts
  assign coarse_sat = coarse > 10'(MaxCoarse) ? 6'(MaxCoarse) : coarse[5:0];
  assign fine_sat   = (saturated || fine_count > 10'(FineCap)) ? 4'(FineCap) : fine_count[3:0];

  // Stop within a step after a rising edge
  // The detector's first sample already lies past the edge, so every sample is
  // low and the reading looks like a saturated falling catch. Only the level
  // tells it apart, because a real one ends the slow ring's low half, and the
  // reading is taken as a rising catch at count 1. Taken as a falling catch one
  // count down it decoded about Ts/4 early (-80 ps at slow). This holds for the
  // first slow edge only, which the lock point follows, because a time-out
  // reading has the same fields at its own coarse count.
  assign just_past      = (saturated || fine_count > 10'(FineCap)) && !rising && slow_level
                          && coarse_sat == 6'd1;
  assign rising_seen    = rising || just_past;
  assign saturated_seen = saturated && !just_past;
  assign fine_seen      = just_past ? 4'd1 : fine_sat;

  // Residue after the caught edge
  assign fine_time   = TimeWidth'(fine_seen * step);
  assign quarter     = slow_period >> 2;
  // near_count is the first count whose residue reaches Ts/4
  assign near_caught = !saturated_seen && fine_seen < near_count;
  assign zone_middle = TimeWidth'(6 * step) + quarter;
  assign residue     = saturated_seen ? (zone_middle > fine_time ? zone_middle : fine_time)
                                      : fine_time;

  // Level check against the caught edge
  assign coarse_up   = rising_seen && !slow_level && near_caught && coarse_sat != '0;
  assign coarse_down = !rising_seen && slow_level && !near_caught && coarse_sat != '0;
  assign coarse_raw  = coarse_sat;

  always_comb begin
    coarse_fixed = {1'b0, coarse_sat};
    if (coarse_up) begin
      coarse_fixed = coarse_fixed + 7'd1;
    end else if (coarse_down) begin
      coarse_fixed = coarse_fixed - 7'd1;
    end
  end

  assign coarse_used = coarse_fixed;
  assign fine_used      = saturated_seen ? '0 : fine_seen;
  assign rising_used    = rising_seen;
  assign saturated_used = saturated_seen;
  assign coarse_time = IntervalWidth'(coarse_fixed * slow_period);
  assign interval    = coarse_time + IntervalWidth'(rising_seen ? '0 : {1'b0, slow_period[TimeWidth-1:1]})
                     + IntervalWidth'(residue);

  // Error wrapped to one reference period
  // A time-out reading, saturated with no fine count, had its Stop more than
  // the time-out after Start. At fast the time-out freezes the coarse count
  // below the wrap, so the reading is wrapped here whatever its count.
  assign timed_out  = saturated && fine_count == '0;
  assign difference = $signed({2'b00, interval}) - $signed({7'd0, offset});

  always_comb begin
    wrapped = difference;
    if (wrapped >= 23'(HalfRefPeriod)) begin
      wrapped = wrapped - 23'(RefPeriod);
    end else if (wrapped < -23'(HalfRefPeriod)) begin
      wrapped = wrapped + 23'(RefPeriod);
    end
    if (timed_out && wrapped >= 0) begin
      wrapped = wrapped - 23'(RefPeriod);
      if (wrapped < -23'(HalfRefPeriod)) wrapped = -23'(HalfRefPeriod);
    end
    if (wrapped >= 23'(HalfRefPeriod)) begin
      wrapped = 23'(HalfRefPeriod - 1);
    end
  end

  assign error = ErrorWidth'(wrapped);

endmodule
