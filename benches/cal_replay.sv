// Ring calibration replayed on the transistor rings' periods and first-edge latencies.
// Each window looks up its enable words in the table given by +table=FILE, counts
// the rising edges that a window of its own length holds, and stops with a "need"
// line when the words are not there yet, so the TDC bench can simulate that pair
// and run the replay again.
`timescale 1ns / 1ps
module cal_replay;
  import pll_pkg::*;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic [14:0] slow_default = 15'h1CE7;
  logic [14:0] fast_default = 15'h1CEF;
  logic        done = 1'b0;
  logic [9:0]  coarse = '0, fine_count = '0;
  logic [9:0]  coarse_q, fine_count_q;
  logic        result_valid, tdc_mode, tdc_rearm, cal_done, fail;
  logic [14:0] en_slow, en_fast, slow_chosen, fast_chosen;
  logic [TimeWidth-1:0] slow_period;
  logic [StepWidth-1:0] step;

  always #4 clk = ~clk;

  tdc_capture u_capture (
    .clk         (clk),
    .rst_n       (rst_n),
    .done        (done),
    .coarse      (coarse),
    .fine_count  (fine_count),
    .rising      (1'b0),
    .saturated   (1'b0),
    .slow_level  (1'b0),
    .coarse_q    (coarse_q),
    .fine_count_q(fine_count_q),
    .rising_q    (),
    .saturated_q (),
    .slow_level_q(),
    .valid       (result_valid)
  );

  ring_cal dut (
    .clk         (clk),
    .rst_n       (rst_n),
    .start       (start),
    .slow_default(slow_default),
    .fast_default(fast_default),
    .result_valid(result_valid),
    .slow_count  (coarse_q),
    .fast_count  (fine_count_q),
    .tdc_mode    (tdc_mode),
    .tdc_rearm   (tdc_rearm),
    .en_slow     (en_slow),
    .en_fast     (en_fast),
    .slow_chosen (slow_chosen),
    .fast_chosen (fast_chosen),
    .done        (cal_done),
    .fail        (fail),
    .slow_period (slow_period),
    .step        (step)
  );

  // Ring table in fs, keyed by both enable words
  localparam int Entries = 256;
  logic [14:0] table_slow [Entries];
  logic [14:0] table_fast [Entries];
  int          slow_periods [Entries], slow_latencies [Entries];
  int          fast_periods [Entries], fast_latencies [Entries];
  int          entries = 0;
  int          windows = 0;
  realtime     window_start;

  // Rising edges in a window, the first one latency after it opens
  function automatic int edges_in(input int window_fs, input int period_fs, input int latency_fs);
    if (window_fs < latency_fs) return 0;
    return (window_fs - latency_fs) / period_fs + 1;
  endfunction

  function automatic int lookup(input logic [14:0] slow_word, input logic [14:0] fast_word);
    for (int index = 0; index < entries; index++) begin
      if (table_slow[index] == slow_word && table_fast[index] == fast_word) return index;
    end
    return -1;
  endfunction

  initial begin
    string path;
    int     handle, found;
    integer slow_period, slow_latency, fast_period, fast_latency;
    bit [14:0] slow_word, fast_word;
    if (!$value$plusargs("table=%s", path)) begin
      $display("ERROR no +table=FILE");
      $fatal(1);
    end
    if ($value$plusargs("slow_default=%h", slow_word)) slow_default = slow_word;
    if ($value$plusargs("fast_default=%h", fast_word)) fast_default = fast_word;
    handle = $fopen(path, "r");
    if (handle == 0) begin
      $display("ERROR cannot open %s", path);
      $fatal(1);
    end
    while (!$feof(handle)) begin
      found = $fscanf(handle, "%h %h %d %d %d %d\n", slow_word, fast_word,
                      slow_period, slow_latency, fast_period, fast_latency);
      if (found == 6 && ($isunknown({slow_word, fast_word, slow_period, slow_latency, fast_period, fast_latency})
                         || slow_period <= 0 || fast_period <= 0 || slow_latency < 0 || fast_latency < 0)) begin
        $display("ERROR garbled line in %s", path);
        $fatal(1);
      end else if (found == 6 && entries < Entries) begin
        table_slow[entries]     = slow_word;
        table_fast[entries]     = fast_word;
        slow_periods[entries]   = slow_period;
        slow_latencies[entries] = slow_latency;
        fast_periods[entries]   = fast_period;
        fast_latencies[entries] = fast_latency;
        entries++;
      end else if (found == 6) begin
        $display("ERROR more than %0d entries in %s", Entries, path);
        $fatal(1);
      end else if (found > 0) begin
        $display("ERROR garbled line in %s", path);
        $fatal(1);
      end else begin
        break;
      end
    end
    $fclose(handle);
  end

  // The counts land after the window closes, as the TDC reports them
  always @(posedge tdc_mode) window_start = $realtime;

  always @(negedge tdc_mode) begin
    int     entry, slow_edges, fast_edges;
    int     window_fs;
    if (rst_n) begin
      windows++;
      entry = lookup(en_slow, en_fast);
      if (entry < 0) begin
        if (dut.sizing_q) $display("need %h %h count", en_slow, en_fast);
        else if (dut.final_q) $display("need %h %h chosen", en_slow, en_fast);
        else $display("need %h %h toggles of %h %h", en_slow, en_fast, dut.slow_base_q, dut.fast_base_q);
        $finish;
      end
      window_fs  = int'(($realtime - window_start) * 1.0e6);
      slow_edges = edges_in(window_fs, slow_periods[entry], slow_latencies[entry]);
      fast_edges = edges_in(window_fs, fast_periods[entry], fast_latencies[entry]);
      if (slow_edges >= 1023 || fast_edges >= 1023) begin
        $display("ERROR %0d and %0d edges in a window overflow the 10-bit counters", slow_edges, fast_edges);
        $fatal(1);
      end
      #0.6;
      coarse     = 10'(slow_edges);
      fine_count = 10'(fast_edges);
      #0.1;
      done = ~done;
    end
  end

  initial begin
    int cycles;
    #1 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    @(posedge clk);
    start = 1'b1;
    @(posedge clk);
    start = 1'b0;
    cycles = 0;
    while (!cal_done && cycles < 2000) begin
      @(posedge clk);
      cycles++;
    end
    if (!cal_done) begin
      $display("ERROR calibration did not end in %0d cycles", cycles);
      $fatal(1);
    end
    #1;
    $display("chosen %h %h", slow_chosen, fast_chosen);
    $display("stored %0d %0d", slow_period, step);
    $display("fail %0d", fail);
    $display("windows %0d cycles %0d", windows, cycles);
    $finish;
  end

endmodule
