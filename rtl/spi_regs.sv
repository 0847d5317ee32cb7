// Serial register block, clocked by its own port so it still answers while the
// DCO and with it div_clk are stopped. A frame is 24 bits, MSB first, sampled
// on rising sclk: a write flag, a 7-bit address and 16 data bits. Read data
// leaves on sdo from the falling edge after the address.
module spi_regs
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
  parameter logic signed [15:0] OffsetTrimReset = -16'sd67
) (
  input  logic                 rst_n,
  input  logic                 sclk,
  input  logic                 cs_n,
  input  logic                 sdi,
  output logic                 sdo,

  output logic                 bias_pd,
  output logic                 warm_start,
  output logic                 offset_manual,
  output logic [5:0]           band,
  output logic [7:0]           fine,
  output logic [14:0]          en_slow,
  output logic [14:0]          en_fast,
  output logic [TimeWidth-1:0] slow_period,
  output logic [StepWidth-1:0] step,
  output logic [9:0]           fine_gain,
  output logic [15:0]          offset,
  output logic signed [15:0]   offset_trim,

  input  logic                 lock,
  input  logic                 cal_fail,
  input  pll_state_e           state,
  input  logic [5:0]           band_used,
  input  logic [7:0]           fine_used,
  input  logic [14:0]          en_slow_used,
  input  logic [14:0]          en_fast_used,
  input  logic [TimeWidth-1:0] slow_period_used,
  input  logic [StepWidth-1:0] step_used,
  input  logic [15:0]          offset_used,
  input  logic [15:0]          integrator_used,
  input  logic [15:0]          error_used
);

  // Register map
  localparam logic [6:0] AddrControl    = 7'h00;
  localparam logic [6:0] AddrBand       = 7'h01;
  localparam logic [6:0] AddrFine       = 7'h02;
  localparam logic [6:0] AddrEnSlow     = 7'h03;
  localparam logic [6:0] AddrEnFast     = 7'h04;
  localparam logic [6:0] AddrSlowPeriod = 7'h05;
  localparam logic [6:0] AddrStep       = 7'h06;
  localparam logic [6:0] AddrFineGain   = 7'h07;
  localparam logic [6:0] AddrOffset     = 7'h08;
  localparam logic [6:0] AddrOffsetTrim = 7'h09;
  localparam logic [6:0] AddrStatus     = 7'h10;
  localparam logic [6:0] AddrCodes      = 7'h11;
  localparam logic [6:0] AddrEnSlowUsed = 7'h12;
  localparam logic [6:0] AddrEnFastUsed = 7'h13;
  localparam logic [6:0] AddrPeriodUsed = 7'h14;
  localparam logic [6:0] AddrStepUsed   = 7'h15;
  localparam logic [6:0] AddrOffsetUsed = 7'h16;
  localparam logic [6:0] AddrIntegrator = 7'h17;
  localparam logic [6:0] AddrError      = 7'h18;

  logic        frame_q, seen_q, first;
  logic [4:0]  bit_count_q;
  logic [22:0] shift_q;
  logic [15:0] read_q;
  logic [23:0] word;
  logic [6:0]  address;
  logic        write;
  logic [15:0] read_data;

  logic        bias_pd_q, warm_start_q, offset_manual_q;
  logic [5:0]  band_q;
  logic [7:0]  fine_q;
  logic [14:0] en_slow_q, en_fast_q;
  logic [TimeWidth-1:0] slow_period_q;
  logic [StepWidth-1:0] step_q;
  logic [9:0]  fine_gain_q;
  logic [15:0] offset_q;
  logic signed [15:0] offset_trim_q;

  // Frame start
  // A falling cs_n toggles frame_q, and the first sclk edge that sees the toggle
  // restarts the bit count. This avoids cs_n as an asynchronous reset, which
  // would sit asserted from power-up while the port idles.
  always_ff @(negedge cs_n or negedge rst_n) begin
    if (!rst_n) begin
      frame_q <= 1'b0;
    end else begin
      frame_q <= ~frame_q;
    end
  end

  assign first   = frame_q != seen_q;
  assign word    = {first ? 23'd0 : shift_q, sdi};
  assign address = bit_count_q == 5'd23 ? word[22:16] : shift_q[6:0];
  assign write   = bit_count_q == 5'd23 && !first && word[23];

  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n) begin
      seen_q      <= 1'b0;
      bit_count_q <= '0;
      shift_q     <= '0;
    end else if (!cs_n) begin
      seen_q  <= frame_q;
      shift_q <= word[22:0];
      if (first) begin
        bit_count_q <= 5'd1;
      end else if (bit_count_q != 5'd24) begin
        bit_count_q <= bit_count_q + 5'd1;
      end
    end
  end

  // Registers
  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n) begin
      bias_pd_q       <= BiasPdReset;
      warm_start_q    <= WarmStartReset;
      offset_manual_q <= OffsetManualReset;
      band_q          <= BandReset;
      fine_q          <= FineReset;
      en_slow_q       <= EnSlowReset;
      en_fast_q       <= EnFastReset;
      slow_period_q   <= SlowPeriodReset;
      step_q          <= StepReset;
      fine_gain_q     <= FineGainReset;
      offset_q        <= OffsetReset;
      offset_trim_q   <= OffsetTrimReset;
    end else if (write && !cs_n) begin
      case (address)
        AddrControl:    {offset_manual_q, warm_start_q, bias_pd_q} <= word[2:0];
        AddrBand:       band_q        <= word[5:0];
        AddrFine:       fine_q        <= word[7:0];
        AddrEnSlow:     en_slow_q     <= word[14:0];
        AddrEnFast:     en_fast_q     <= word[14:0];
        AddrSlowPeriod: slow_period_q <= word[TimeWidth-1:0];
        AddrStep:       step_q        <= word[StepWidth-1:0];
        AddrFineGain:   fine_gain_q   <= word[9:0];
        AddrOffset:     offset_q      <= word[15:0];
        AddrOffsetTrim: offset_trim_q <= word[15:0];
        default: ;
      endcase
    end
  end

  // Read back
  // Status and codes in use come from div_clk flops and are read with no
  // synchroniser, so a read taken while they move can be off by one update.
  always_comb begin
    case (address)
      AddrControl:    read_data = {13'd0, offset_manual_q, warm_start_q, bias_pd_q};
      AddrBand:       read_data = {10'd0, band_q};
      AddrFine:       read_data = {8'd0, fine_q};
      AddrEnSlow:     read_data = {1'b0, en_slow_q};
      AddrEnFast:     read_data = {1'b0, en_fast_q};
      AddrSlowPeriod: read_data = 16'(slow_period_q);
      AddrStep:       read_data = 16'(step_q);
      AddrFineGain:   read_data = 16'(fine_gain_q);
      AddrOffset:     read_data = offset_q;
      AddrOffsetTrim: read_data = offset_trim_q;
      AddrStatus:     read_data = {9'd0, state, 2'd0, cal_fail, lock};
      AddrCodes:      read_data = {fine_used, 2'd0, band_used};
      AddrEnSlowUsed: read_data = {1'b0, en_slow_used};
      AddrEnFastUsed: read_data = {1'b0, en_fast_used};
      AddrPeriodUsed: read_data = 16'(slow_period_used);
      AddrStepUsed:   read_data = 16'(step_used);
      AddrOffsetUsed: read_data = offset_used;
      AddrIntegrator: read_data = integrator_used;
      AddrError:      read_data = error_used;
      default:        read_data = '0;
    endcase
  end

  always_ff @(negedge sclk or negedge rst_n) begin
    if (!rst_n) begin
      read_q <= '0;
    end else if (bit_count_q == 5'd8 && !first) begin
      read_q <= shift_q[7] ? '0 : read_data;
    end else begin
      read_q <= {read_q[14:0], 1'b0};
    end
  end

  assign sdo = !cs_n && read_q[15];

  assign bias_pd       = bias_pd_q;
  assign warm_start    = warm_start_q;
  assign offset_manual = offset_manual_q;
  assign band          = band_q;
  assign fine          = fine_q;
  assign en_slow       = en_slow_q;
  assign en_fast       = en_fast_q;
  assign slow_period   = slow_period_q;
  assign step          = step_q;
  assign fine_gain     = fine_gain_q;
  assign offset        = offset_q;
  assign offset_trim   = offset_trim_q;

endmodule
