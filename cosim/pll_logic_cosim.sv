// pll_logic packed into bit vectors for ngspice d_cosim through vlnggen
//
// vlnggen orders the ports by their C++ type, so the bits go in as one vector. The outputs take
// two vectors because the d_cosim shim builds its bit masks from a 32-bit int, and bits 32 and
// up of a wider vector never reach ngspice. Reset values can be overridden at build time through
// PLL_LOGIC_PRESETS, a parameter list such as #(.FineReset(8'd120)).
//
// out_debug is read from inside the core and registered on the div_clk edge that updates fine, so
// each cycle's word belongs to that cycle's fine code. It is bench-only and drives no analog node.

`ifndef PLL_LOGIC_PRESETS
`define PLL_LOGIC_PRESETS
`endif

module pll_logic_cosim (
  input  logic [28:0] in_bits,
  output logic [20:0] out_control,
  output logic [29:0] out_enables,
  output logic [23:0] out_debug
);

  logic [5:0]  band;
  logic [7:0]  fine;
  logic        swallow;
  logic [14:0] en_slow;
  logic [14:0] en_fast;
  logic        tdc_mode;
  logic        tdc_rearm;
  logic        bias_pd;
  logic        lock;
  logic        cal_fail;
  logic        sdo;

  pll_logic `PLL_LOGIC_PRESETS core (
    .div_clk    (in_bits[28]),
    .rst_n      (in_bits[27]),
    .done       (in_bits[26]),
    .coarse     (in_bits[25:16]),
    .slow_level (in_bits[15]),
    .fine_count (in_bits[14:5]),
    .\edge      (in_bits[4]),
    .sat        (in_bits[3]),
    .sclk       (in_bits[2]),
    .cs_n       (in_bits[1]),
    .sdi        (in_bits[0]),
    .band       (band),
    .fine       (fine),
    .swallow    (swallow),
    .en_slow    (en_slow),
    .en_fast    (en_fast),
    .tdc_mode   (tdc_mode),
    .tdc_rearm  (tdc_rearm),
    .bias_pd    (bias_pd),
    .lock       (lock),
    .cal_fail   (cal_fail),
    .sdo        (sdo)
  );

  assign out_control = {band, fine, swallow, tdc_mode, tdc_rearm, bias_pd, lock, cal_fail, sdo};
  assign out_enables = {en_slow, en_fast};

  // Debug word
  localparam int signed ErrorLimit = 2047;

  logic signed [17:0] error_ps;
  logic        [20:0] integral_sum;
  logic        [7:0]  integral_code;
  logic signed [11:0] debug_error;
  logic        [7:0]  debug_integrator;
  logic        [3:0]  debug_state;

  assign error_ps           = (core.error_now + 18'sd8) >>> 4;

  // Integral share of the code
  // The modulator's sum without the proportional term, so fine less this word
  // is the proportional term's share of the code in the same cycle.
  assign integral_sum  = 21'(core.u_filter.integrator_now) + 21'(core.u_filter.residue_q[12:1])
                       + 21'(core.u_filter.dither_carry);
  assign integral_code = core.u_filter.preset ? core.u_filter.preset_code
                       : integral_sum[20] ? 8'd255 : integral_sum[19:12];

  always_ff @(posedge in_bits[28]) begin
    if (core.result_used) begin
      debug_error <= error_ps > 18'(ErrorLimit) ? 12'(ErrorLimit)
                   : error_ps < -18'(ErrorLimit) ? -12'(ErrorLimit) : 12'(error_ps);
    end
    debug_integrator <= integral_code;
    debug_state      <= {1'b0, core.u_sequencer.state_d};
  end

  assign out_debug = {debug_error, debug_integrator, debug_state};

endmodule
