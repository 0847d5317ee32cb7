// Band search against a divided clock that drifts by band, read through a TDC
// whose stored Ts is off from the ring's, without and with the TDC's time-out,
// and one window driven reading by reading.
`timescale 1ns / 1ps
module tb_band;
  import pll_pkg::*;

  logic                         clk = 1'b0;
  logic                         rst_n = 1'b1;
  logic                         start = 1'b0;
  logic signed [ErrorWidth-1:0] error = '0;
  logic                         error_valid = 1'b0;
  logic                         error_timeout = 1'b0;
  logic                         error_saturated = 1'b0;
  logic                         placing = 1'b0;
  logic                         place;
  logic [5:0]                   band;
  logic                         done;

  int passed = 0;
  int failed = 0;

  always #4 clk = ~clk;

  band_search dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .start      (start),
    .abort      (1'b0),
    .error      (error),
    .error_valid(error_valid),
    .error_saturated(error_saturated),
    .error_timeout(error_timeout),
    .placing    (placing),
    .place      (place),
    .band       (band),
    .done       (done)
  );

  `include "check.svh"

  // Divided clock and TDC
  // Stop moves by DriftPerBand ps a cycle for each band below the right one,
  // which lies between bands 31 and 32, nearer 31. The TDC reads Stop minus
  // Start times ratio, the reset Ts over the ring's, less the lock offset, and
  // the result reaches the logic two cycles later.
  localparam real DriftPerBand = 30.0;
  localparam real RightBand    = 31.3;
  localparam real LockOffset   = 289.0;

  // With the time-out on, a Stop more than TimeoutPs after Start reads as one
  // fixed error with error_timeout. A placement asked for takes PlaceCycles
  // cycles with placing high and leaves Stop 2 ns after Start three cycles
  // before it ends, as the sequencer's swallows and its wait for a measured
  // reading would.
  localparam real TimeoutPs     = 5130.0;
  localparam real TimeoutReadPs = -3200.0;
  localparam int  PlaceCycles   = 12;
  localparam real PlacedPs      = 2000.0;

  real stop_ps, ratio;
  real readings [3];
  bit  timed_out [3];
  bit  zone_on = 1'b0;
  bit  directed = 1'b0;
  int  placements = 0, place_left = 0;

  function automatic real wrap(input real value, input real span);
    return value - span * $floor(value / span + 0.5);
  endfunction

  always @(posedge clk) if (!directed) begin
    stop_ps = stop_ps + DriftPerBand * (RightBand - real'(band));
    stop_ps = stop_ps - 8000.0 * $floor(stop_ps / 8000.0);
    if (place) begin
      placements++;
      place_left = PlaceCycles;
    end
    if (place_left > 0) begin
      place_left--;
      if (place_left == 3) stop_ps = PlacedPs;
    end
    placing <= place_left > 0;
    readings[2]  = readings[1];
    readings[1]  = readings[0];
    timed_out[2] = timed_out[1];
    timed_out[1] = timed_out[0];
    timed_out[0] = zone_on && stop_ps > TimeoutPs;
    readings[0]  = timed_out[0] ? TimeoutReadPs : wrap(ratio * stop_ps - LockOffset, 8000.0);
    error         <= ErrorWidth'($rtoi(16.0 * readings[2]));
    error_timeout <= timed_out[2];
    error_valid   <= 1'b1;
  end

  // Cases: Ts ratio at the fast, typical and slow corners, 16 start phases each
  localparam int Ratios = 3;
  real ratios [Ratios] = '{1.37, 1.0, 0.69};
  int  cycles;

  task automatic search_all(input string zone_name, input int limit);
    for (int index = 0; index < Ratios; index++) begin
      for (int phase = 0; phase < 16; phase++) begin
        ratio   = ratios[index];
        stop_ps = 8000.0 * (real'(phase) + 0.37) / 16.0;
        @(posedge clk);
        start = 1'b1;
        @(posedge clk);
        start = 1'b0;
        cycles = 0;
        while (!done && cycles < limit) begin
          @(posedge clk);
          cycles++;
        end
        check(done && band == 6'd31, $sformatf("%sTs ratio %0.2f, start %0.0f ps: band %0d after %0d cycles",
                                                 zone_name, ratios[index], 8000.0 * (real'(phase) + 0.37) / 16.0,
                                                 band, cycles));
        repeat (4) @(posedge clk);
      end
    end
  endtask

  task automatic one_window(input bit saturated_pair);
    int  asked, cycle;
    bit  moved;
    rst_n = 1'b0;
    #20 rst_n = 1'b1;
    placing         = 1'b0;
    error_valid     = 1'b1;
    error_timeout   = 1'b1;
    error_saturated = 1'b1;
    error           = ErrorWidth'($rtoi(16.0 * TimeoutReadPs));
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    asked = 0;
    moved = 1'b0;
    // two settling cycles, then the window
    for (cycle = 0; cycle < 40; cycle++) begin
      if (cycle == 24 || cycle == 25) begin
        error_timeout   = 1'b0;
        error_saturated = saturated_pair;
        error           = ErrorWidth'($rtoi(16.0 * -63.75));
      end else begin
        error_timeout   = 1'b1;
        error_saturated = 1'b1;
        error           = ErrorWidth'($rtoi(16.0 * TimeoutReadPs));
      end
      @(posedge clk);
      if (place) asked++;
      @(negedge clk);
      if (band != 6'b100000) moved = 1'b1;
    end
    if (saturated_pair) begin
      check(asked > 0 && !moved, $sformatf("saturated pair in one zone: %0d placements asked, band %0d", asked, band));
    end else begin
      check(asked == 0 && moved, $sformatf("unsaturated pair: %0d placements asked, band %0d", asked, band));
    end
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    search_all("", 200);

    // A window whose phase sits in the time-out zone asks for a placement
    // and runs again, each costing a window and the placement.
    zone_on = 1'b1;
    search_all("time-out zone, ", 400);
    $display("time-out zone: %0d placements over %0d searches", placements, 16 * Ratios);
    check(placements > 0, $sformatf("time-out zone: %0d placements asked for", placements));

    // One window of time-out readings with two more readings at its end: two
    // saturated ones in the same zone give no measured drift, so the window
    // runs to its longest and asks for a placement with bit 5 undecided; two
    // unsaturated ones with the same values decide the bit.
    directed = 1'b1;
    one_window(1'b1);
    one_window(1'b0);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

endmodule
