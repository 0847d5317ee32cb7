// Ideal Vernier TDC used by the testbenches, times in ps.
// The slow ring rests low and rises at k*Ts (k >= 1), falls at (k + 1/2)*Ts.
// The coarse counter and the level sampler see Stop shifted by counter_skew,
// which models the near-coincident ambiguity of the count.

typedef struct packed {
  logic [9:0] coarse;
  logic [9:0] fine_count;
  logic       rising;
  logic       saturated;
  logic       slow_level;
} tdc_result_t;

function automatic bit slow_ring_level(real t, real ts);
  real phase;
  if (t < ts) return 1'b0;
  phase = t - ts * $floor(t / ts);
  return phase < ts / 2.0;
endfunction

function automatic tdc_result_t tdc_convert(real dt, real ts, real step, real counter_skew);
  tdc_result_t result;
  real         stop_seen, tf;
  bit          first;
  stop_seen = dt - counter_skew;
  tf = ts - step;
  result.coarse     = stop_seen < ts ? 10'd0 : 10'($rtoi($floor(stop_seen / ts)));
  result.slow_level = slow_ring_level(stop_seen, ts);
  first = slow_ring_level(dt + tf, ts);
  result.rising     = first;
  result.saturated  = 1'b1;
  result.fine_count = 10'd12;
  for (int count = 2; count <= 12; count++) begin
    if (slow_ring_level(dt + count * tf, ts) != first) begin
      result.saturated  = 1'b0;
      result.fine_count = 10'(count);
      break;
    end
  end
  return result;
endfunction
