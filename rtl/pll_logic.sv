// Digital core of the PLL, clocked by the divided DCO clock.
module pll_logic
  import pll_pkg::*;
#(
  parameter logic        BiasPdReset       = 1'b0,
  parameter logic        WarmStartReset    = 1'b0,
  parameter logic        OffsetManualReset = 1'b0,
  parameter logic [5:0]  BandReset         = 6'd32,
  parameter logic [7:0]  FineReset         = 8'd128,
  parameter logic [14:0] EnSlowReset       = 15'h1CE7,
  parameter logic [14:0] EnFastReset       = 15'h1CEF,
  parameter logic [13:0] SlowPeriodReset   = 14'd3840,
  parameter logic [9:0]  StepReset         = 10'd120,
  parameter logic [9:0]  FineGainReset     = 10'd230,
  parameter logic [15:0] OffsetReset       = 16'd4680,
  parameter logic signed [15:0] OffsetTrimReset = -16'sd136, // static offset of the TDC at tt, -8.5 ps
  parameter int unsigned BiasCycles        = 64,
  parameter int unsigned AlignSkip         = 3,
  parameter int unsigned KpTrack           = 6631,
  parameter int unsigned KiTrack           = 168
) (
  input  logic        div_clk,
  input  logic        rst_n,
  input  logic        done,
  input  logic [9:0]  coarse,
  input  logic        slow_level,
  input  logic [9:0]  fine_count,
  input  logic        \edge ,
  input  logic        sat,
  input  logic        sclk,
  input  logic        cs_n,
  input  logic        sdi,
  output logic [5:0]  band,
  output logic [7:0]  fine,
  output logic        swallow,
  output logic [14:0] en_slow,
  output logic [14:0] en_fast,
  output logic        tdc_mode,
  output logic        tdc_rearm,
  output logic        bias_pd,
  output logic        lock,
  output logic        cal_fail,
  output logic        sdo
);

  logic clk;
  logic rst_sync_n;

  // Reset, asserted asynchronously and released on div_clk
  logic [1:0] reset_q;

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_q <= '0;
    end else begin
      reset_q <= {reset_q[0], 1'b1};
    end
  end

  assign clk        = div_clk;
  assign rst_sync_n = reset_q[1];

  // Registers
  logic                 warm_start, offset_manual;
  logic [5:0]           band_stored;
  logic [7:0]           fine_stored;
  logic [14:0]          en_slow_stored, en_fast_stored;
  logic [TimeWidth-1:0] slow_period_stored;
  logic [StepWidth-1:0] step_stored;
  logic [9:0]           fine_gain_stored;
  logic [15:0]          offset_stored;
  logic signed [15:0]   offset_trim;

  pll_state_e           state;
  // The four lowest integrator bits are not read back
  // verilator lint_off UNUSEDSIGNAL
  logic [19:0]          integrator;
  // verilator lint_on UNUSEDSIGNAL
  logic signed [ErrorWidth-1:0] error;
  logic [15:0]          offset;
  logic [5:0]           band_used;
  logic [14:0]          en_slow_used, en_fast_used;
  logic [TimeWidth-1:0] slow_period_used;
  logic [StepWidth-1:0] step_used;
  logic [9:0]           fine_gain_used;

  spi_regs #(
    .BiasPdReset      (BiasPdReset),
    .WarmStartReset   (WarmStartReset),
    .OffsetManualReset(OffsetManualReset),
    .BandReset        (BandReset),
    .FineReset        (FineReset),
    .EnSlowReset      (EnSlowReset),
    .EnFastReset      (EnFastReset),
    .SlowPeriodReset  (SlowPeriodReset),
    .StepReset        (StepReset),
    .FineGainReset    (FineGainReset),
    .OffsetReset      (OffsetReset),
    .OffsetTrimReset  (OffsetTrimReset)
  ) u_regs (
    .rst_n           (rst_n),
    .sclk            (sclk),
    .cs_n            (cs_n),
    .sdi             (sdi),
    .sdo             (sdo),
    .bias_pd         (bias_pd),
    .warm_start      (warm_start),
    .offset_manual   (offset_manual),
    .band            (band_stored),
    .fine            (fine_stored),
    .en_slow         (en_slow_stored),
    .en_fast         (en_fast_stored),
    .slow_period     (slow_period_stored),
    .step            (step_stored),
    .fine_gain       (fine_gain_stored),
    .offset          (offset_stored),
    .offset_trim     (offset_trim),
    .lock            (lock),
    .cal_fail        (cal_fail),
    .state           (state),
    .band_used       (band),
    .fine_used       (fine),
    .en_slow_used    (en_slow_used),
    .en_fast_used    (en_fast_used),
    .slow_period_used(slow_period_used),
    .step_used       (step_used),
    .offset_used     (offset),
    .integrator_used (integrator[19:4]),
    .error_used      (error[ErrorWidth-1:2])
  );

  // TDC result
  logic [9:0] coarse_q, fine_count_q;
  logic       rising_q, saturated_q, slow_level_q, result_valid;

  tdc_capture u_capture (
    .clk         (clk),
    .rst_n       (rst_sync_n),
    .done        (done),
    .coarse      (coarse),
    .fine_count  (fine_count),
    .rising      (\edge ),
    .saturated   (sat),
    .slow_level  (slow_level),
    .coarse_q    (coarse_q),
    .fine_count_q(fine_count_q),
    .rising_q    (rising_q),
    .saturated_q (saturated_q),
    .slow_level_q(slow_level_q),
    .valid       (result_valid)
  );

  // Phase error
  logic                         result_used;
  logic [6:0]                   coarse_used;
  logic [3:0]                   fine_used;
  logic                         rising_used, saturated_used;
  logic [5:0]                   coarse_raw;
  logic                         coarse_up, coarse_down;
  logic [3:0]                   near_count;
  logic signed [ErrorWidth-1:0] error_now;
  logic                         error_valid, error_saturated, error_timeout, timed_out;

  tdc_decode u_decode (
    .coarse       (coarse_q),
    .fine_count   (fine_count_q),
    .rising       (rising_q),
    .saturated    (saturated_q),
    .slow_level   (slow_level_q),
    .slow_period  (slow_period_used),
    .step         (step_used),
    .near_count   (near_count),
    .offset_manual(offset_manual),
    .offset_value (offset_stored),
    .offset_trim  (offset_trim),
    .offset       (offset),
    .coarse_used  (coarse_used),
    .fine_used    (fine_used),
    .rising_used  (rising_used),
    .saturated_used(saturated_used),
    .coarse_raw   (coarse_raw),
    .coarse_up    (coarse_up),
    .coarse_down  (coarse_down),
    .timed_out    (timed_out),
    .error        (error_now)
  );

  assign result_used = result_valid && state != StCal;

  // The error is registered for everything but the loop filter, which takes
  // the counts directly to keep its two-cycle latency.
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      error           <= '0;
      error_saturated <= 1'b0;
      error_timeout   <= 1'b0;
      error_valid     <= 1'b0;
    end else begin
      // A count past the cap without sat cannot come from a conversion (it is a
      // late calibration count), so it is flagged like a saturated reading.
      if (result_used) begin
        error           <= error_now;
        error_saturated <= (saturated_q || fine_count_q > 10'd12) && !(rising_used && !rising_q);
        error_timeout   <= timed_out;
      end
      error_valid <= result_used;
    end
  end

  // Reference loss
  // In CAL the TDC counts the rings and takes no reference edge, so the monitor
  // starts counting quiet cycles again when GAIN begins.
  logic ref_lost, monitor_hold;

  assign monitor_hold = tdc_rearm || state == StCal;

  ref_monitor u_ref_monitor (
    .clk  (clk),
    .rst_n(rst_sync_n),
    .done (done),
    .rearm(monitor_hold),
    .lost (ref_lost)
  );

  // Band search
  logic       band_start, band_abort, band_done;
  logic [5:0] band_trial;
  logic       placing, band_place, gain_place;

  // Gated clocks
  // Band search, calibration, the gain step, the gain scaling and the loop
  // terms hold still in TRACK, so each runs on a clock that only ticks while
  // it is busy or being started. This takes most of the flops off div_clk.
  logic band_active, cal_active, gain_active, gains_active, terms_active;
  logic band_clk, cal_clk, gain_clk, gains_clk, terms_clk;

  clock_gate u_band_gate  (.clk(clk), .enable(band_active),  .gated_clk(band_clk));
  clock_gate u_cal_gate   (.clk(clk), .enable(cal_active),   .gated_clk(cal_clk));
  clock_gate u_gain_gate  (.clk(clk), .enable(gain_active),  .gated_clk(gain_clk));
  clock_gate u_gains_gate (.clk(clk), .enable(gains_active), .gated_clk(gains_clk));
  clock_gate u_terms_gate (.clk(clk), .enable(terms_active), .gated_clk(terms_clk));

  band_search u_band_search (
    .clk        (band_clk),
    .rst_n      (rst_sync_n),
    .start      (band_start),
    .abort      (band_abort),
    .error      (error),
    .error_valid(error_valid),
    .error_saturated(error_saturated),
    .error_timeout(error_timeout),
    .placing    (placing),
    .place      (band_place),
    .band       (band_trial),
    .done       (band_done),
    .active     (band_active)
  );

  // Ring calibration
  logic                 cal_start, cal_done, cal_mode, cal_rearm;
  logic [14:0]          cal_en_slow, cal_en_fast, cal_slow_chosen, cal_fast_chosen;
  logic [TimeWidth-1:0] cal_slow_period;
  logic [StepWidth-1:0] cal_step;

  ring_cal u_ring_cal (
    .clk         (cal_clk),
    .rst_n       (rst_sync_n),
    .start       (cal_start),
    .slow_default(en_slow_used),
    .fast_default(en_fast_used),
    .result_valid(result_valid),
    .slow_count  (coarse_q),
    .fast_count  (fine_count_q),
    .tdc_mode    (cal_mode),
    .tdc_rearm   (cal_rearm),
    .en_slow     (cal_en_slow),
    .en_fast     (cal_en_fast),
    .slow_chosen (cal_slow_chosen),
    .fast_chosen (cal_fast_chosen),
    .done        (cal_done),
    .fail        (cal_fail),
    .slow_period (cal_slow_period),
    .step        (cal_step),
    .active      (cal_active)
  );

  // Fine gain and frequency
  logic       gain_start, gain_abort, gain_done, gain_code_load;
  logic [7:0] gain_code;
  logic [9:0] gain_found;

  fine_gain_cal u_fine_gain (
    .clk             (gain_clk),
    .rst_n           (rst_sync_n),
    .start           (gain_start),
    .abort           (gain_abort),
    .error           (error),
    .error_valid     (error_valid),
    .error_saturated (error_saturated),
    .error_timeout   (error_timeout),
    .placing         (placing),
    .place           (gain_place),
    .fine_gain_stored(fine_gain_used),
    .code_stored     (fine_stored),
    .code_load       (gain_code_load),
    .code            (gain_code),
    .done            (gain_done),
    .active          (gain_active),
    .fine_gain       (gain_found)
  );

  // Loop gains and coefficients
  logic        gains_start, gains_ready, gains_normalised, terms_ready, terms_built;
  logic [15:0] kp;
  logic [11:0] ki;
  logic [6:0]  wrap_count;
  logic [Terms-1:0][CoefWidth-1:0] fine_terms, integral_terms;

  gain_normalizer #(
    .KpNominal      (KpTrack),
    .KiNominal      (KiTrack),
    .FineGainNominal(230)
  ) u_gains (
    .clk      (gains_clk),
    .rst_n    (rst_sync_n),
    .start    (gains_start),
    .fine_gain(fine_gain_used),
    .ready    (gains_normalised),
    .kp       (kp),
    .ki       (ki),
    .active   (gains_active)
  );

  loop_terms u_terms (
    .clk           (terms_clk),
    .rst_n         (rst_sync_n),
    .slow_period   (slow_period_used),
    .step          (step_used),
    .offset        (offset),
    .kp            (kp),
    .ki            (ki),
    .ready         (terms_ready),
    .built         (terms_built),
    .near_count    (near_count),
    .wrap_count    (wrap_count),
    .fine_terms    (fine_terms),
    .integral_terms(integral_terms),
    .active        (terms_active)
  );

  assign gains_ready = gains_normalised && terms_ready;

  // Sequencer
  logic       integrator_preset, filter_run, filter_acquire, filter_sign_only;
  logic       fine_railed;
  logic       seq_rearm;
  logic [7:0] integrator_code;

  pll_sequencer #(
    .BiasCycles(BiasCycles),
    .AlignSkip (AlignSkip)
  ) u_sequencer (
    .clk               (clk),
    .rst_n             (rst_sync_n),
    .warm_start        (warm_start),
    .band_stored       (band_stored),
    .fine_stored       (fine_stored),
    .en_slow_stored    (en_slow_stored),
    .en_fast_stored    (en_fast_stored),
    .slow_period_stored(slow_period_stored),
    .step_stored       (step_stored),
    .fine_gain_stored  (fine_gain_stored),
    .error             (error),
    .error_valid       (error_valid),
    .fine_railed       (fine_railed),
    .error_timeout     (error_timeout),
    .ref_lost          (ref_lost),
    .place_request     (band_place || gain_place),
    .placing           (placing),
    .band_start        (band_start),
    .band_done         (band_done),
    .band_abort        (band_abort),
    .band_found        (band_trial),
    .cal_start         (cal_start),
    .cal_done          (cal_done),
    .en_slow_found     (cal_slow_chosen),
    .en_fast_found     (cal_fast_chosen),
    .slow_period_found (cal_slow_period),
    .step_found        (cal_step),
    .gain_start        (gain_start),
    .gain_done         (gain_done),
    .gain_abort        (gain_abort),
    .fine_gain_found   (gain_found),
    .gains_start       (gains_start),
    .gains_ready       (gains_ready),
    .state             (state),
    .band              (band_used),
    .en_slow           (en_slow_used),
    .en_fast           (en_fast_used),
    .slow_period       (slow_period_used),
    .step              (step_used),
    .fine_gain         (fine_gain_used),
    .integrator_preset (integrator_preset),
    .integrator_code   (integrator_code),
    .filter_run        (filter_run),
    .filter_acquire    (filter_acquire),
    .filter_sign_only  (filter_sign_only),
    .swallow           (swallow),
    .tdc_rearm         (seq_rearm)
  );

  // Loop filter
  logic [7:0] filter_fine;

  logic       falling, wrap, filter_preset;
  logic [7:0] filter_preset_code;

  assign falling            = !rising_used;
  // The wrap compare runs beside the decode's one-count correction, against
  // limits moved by that count, rather than after it.
  logic [7:0] wrap_up_limit, wrap_down_limit;

  assign wrap_up_limit   = wrap_count == '0 ? '0 : 8'(wrap_count) - 8'd1;
  assign wrap_down_limit = 8'(wrap_count) + 8'd1;
  // A time-out reading is always wrapped, as in the decode
  assign wrap            = timed_out
                         || (coarse_up   ? 8'(coarse_raw) >= wrap_up_limit
                           : coarse_down ? 8'(coarse_raw) >= wrap_down_limit
                                         : 8'(coarse_raw) >= 8'(wrap_count));
  assign filter_preset      = integrator_preset || gain_code_load;
  // Integrator at an end of the fine range, where its clamp holds it
  assign fine_railed        = integrator == '0 || integrator == 20'(255 << 12);
  assign filter_preset_code = gain_code_load ? gain_code : integrator_code;

  loop_filter u_filter (
    .clk           (clk),
    .rst_n         (rst_sync_n),
    .coarse        (coarse_raw),
    .coarse_up     (coarse_up),
    .coarse_down   (coarse_down),
    .fine_count    (fine_used),
    .falling       (falling),
    .saturated     (saturated_used),
    .wrap          (wrap),
    .fine_terms    (fine_terms),
    .integral_terms(integral_terms),
    .error_valid   (result_used),
    .run           (filter_run),
    .acquire       (filter_acquire),
    .sign_only     (filter_sign_only),
    .preset        (filter_preset),
    .preset_code   (filter_preset_code),
    .fine          (filter_fine),
    .integrator    (integrator)
  );


  // Lock
  logic lock_enable;

  assign lock_enable = state == StTrack && !ref_lost;

  lock_detect u_lock (
    .clk        (clk),
    .rst_n      (rst_sync_n),
    .enable     (lock_enable),
    .error      (error),
    .error_valid(error_valid),
    .lock       (lock)
  );

  // Outputs to the analog blocks
  // The stored codes drive the DCO and rings while the bias settles.
  always_comb begin
    band    = band_used;
    fine    = filter_fine;
    en_slow = en_slow_used;
    en_fast = en_fast_used;
    case (state)
      StBias: begin
        band    = band_stored;
        fine    = fine_stored;
        en_slow = en_slow_stored;
        en_fast = en_fast_stored;
      end
      StBand: band = band_trial;
      StCal: begin
        en_slow = cal_en_slow;
        en_fast = cal_en_fast;
      end
      default: ;
    endcase
  end

  assign tdc_mode  = state == StCal && cal_mode;
  assign tdc_rearm = seq_rearm || (state == StCal && cal_rearm);

`ifndef SYNTHESIS
  // Conversion results stay inside the fine window, and the TDC's cap stops a
  // saturated count at 12. A time-out reading is saturated with no fine count,
  // because its Stop never started the fast ring.
  always @(posedge clk) begin
    if (result_valid && state != StCal) begin
      assert (saturated_q || fine_count_q <= 10'd12) else $error("unsaturated count beyond the 12-count window");
      assert (!saturated_q || fine_count_q >= 10'd12 || fine_count_q == 10'd0)
        else $error("saturated result below 12 counts that is not a time-out");
    end
    // A rebuild during TRACK (a new offset) keeps the committed terms in use
    if (filter_run) begin
      assert (terms_built) else $error("loop filter running before the first set of terms");
    end
  end
`endif

endmodule
