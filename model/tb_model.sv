// Model testbench: reference edges from a plan file, reset, summary at the end.
`timescale 1ns / 1fs
module tb_model;

  localparam real RefPeriodNs = 8.0;

  logic ref_clk = 1'b0;
  logic rst_n   = 1'b1;
  logic sclk    = 1'b0;
  logic cs_n    = 1'b1;
  logic sdi     = 1'b0;
  logic div_clk, sdo, lock, cal_fail;
  logic [5:0] band;
  logic [7:0] fine;

  pll_model model (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .sclk    (sclk),
    .cs_n    (cs_n),
    .sdi     (sdi),
    .sdo     (sdo),
    .div_clk (div_clk),
    .band    (band),
    .fine    (fine),
    .lock    (lock),
    .cal_fail(cal_fail)
  );

  initial begin
    #1 rst_n = 1'b0;
    #20 rst_n = 1'b1;
  end

  // Reference plan
  // idle NS        no edge for NS, later edges move by NS
  // run N          N edges a reference period apart
  // step PS        move every later edge by PS
  // mod P A N      N edges, each moved by A sin(2 pi k / P) ps more
  // spi ADDR DATA  one register write at 50 MHz, decimal address and data
  // integrator C   set the loop filter's integrator to code C between div_clk edges
  // drift X F      move the DCO's 1/f^2 by X ns^2 and scale its fine bank by F
  // ramp X F N     N edges while the drift moves linearly to X and F
  // mark LABEL     print the time under LABEL
  // end            stop the run
  realtime next_edge = 0.0;
  real     offset_ns = 0.0;

  task automatic spi_write(input int address, input int data);
    logic [23:0] frame;
    frame = {1'b1, 7'(address), 16'(data)};
    // writes wait for the end of the reset pulse above
    if ($realtime < 30.0) #(30.0 - $realtime);
    cs_n = 1'b0;
    #10;
    for (int position = 23; position >= 0; position--) begin
      sdi = frame[position];
      #10 sclk = 1'b1;
      #10 sclk = 1'b0;
    end
    #10 cs_n = 1'b1;
    #10;
  endtask

  task automatic edge_at(input real extra_ns);
    #(next_edge + offset_ns + extra_ns - $realtime);
    ref_clk = 1'b1;
    #(RefPeriodNs / 2.0);
    ref_clk = 1'b0;
    next_edge += RefPeriodNs;
  endtask

  initial begin
    string plan_path, word, label;
    int    plan, fields, count, period;
    real   value, amplitude, ramp_from_x0, ramp_from_factor;
    if (!$value$plusargs("ref_plan=%s", plan_path)) $fatal(1, "tb_model: no +ref_plan=FILE");
    plan = $fopen(plan_path, "r");
    if (plan == 0) $fatal(1, "tb_model: cannot open %s", plan_path);
    forever begin
      fields = $fscanf(plan, "%s", word);
      if (fields != 1 || word == "end") break;
      if (word == "idle") begin
        if ($fscanf(plan, "%f", value) != 1) $fatal(1, "tb_model: idle needs a time");
        next_edge += value;
      end else if (word == "run") begin
        if ($fscanf(plan, "%d", count) != 1) $fatal(1, "tb_model: run needs a count");
        repeat (count) edge_at(0.0);
      end else if (word == "step") begin
        if ($fscanf(plan, "%f", value) != 1) $fatal(1, "tb_model: step needs a size");
        offset_ns += value / 1000.0;
      end else if (word == "mod") begin
        if ($fscanf(plan, "%d %f %d", period, amplitude, count) != 3) $fatal(1, "tb_model: mod needs P A N");
        for (int k = 0; k < count; k++) edge_at(amplitude / 1000.0 * $sin(2.0 * 3.141592653589793 * k / period));
      end else if (word == "spi") begin
        if ($fscanf(plan, "%d %d", count, period) != 2) $fatal(1, "tb_model: spi needs an address and data");
        spi_write(count, period);
        next_edge = $realtime;
      end else if (word == "integrator") begin
        // The loop bench starts a step run in the transistor loop's state this way. The
        // pending integral step is kept, as it would be in the loop being copied.
        if ($fscanf(plan, "%d", count) != 1 || count < 0 || count > 255)
          $fatal(1, "tb_model: integrator needs a code from 0 to 255");
        model.dut.u_filter.integrator_q = 20'(count) << 12;
      end else if (word == "drift") begin
        if ($fscanf(plan, "%f %f", value, amplitude) != 2 || amplitude <= 0.0)
          $fatal(1, "tb_model: drift needs a shift and a positive fine factor");
        model.drift_x0          = value;
        model.drift_fine_factor = amplitude;
      end else if (word == "ramp") begin
        if ($fscanf(plan, "%f %f %d", value, amplitude, count) != 3 || amplitude <= 0.0 || count < 1)
          $fatal(1, "tb_model: ramp needs a shift, a positive fine factor and a count");
        ramp_from_x0     = model.drift_x0;
        ramp_from_factor = model.drift_fine_factor;
        for (int k = 1; k <= count; k++) begin
          model.drift_x0          = ramp_from_x0 + (value - ramp_from_x0) * k / count;
          model.drift_fine_factor = ramp_from_factor + (amplitude - ramp_from_factor) * k / count;
          edge_at(0.0);
        end
      end else if (word == "mark") begin
        if ($fscanf(plan, "%s", label) != 1) $fatal(1, "tb_model: mark needs a label");
        $display("mark %s %0.6f", label, next_edge + offset_ns);
      end else begin
        $fatal(1, "tb_model: unknown plan word '%s'", word);
      end
    end
    // The loop gains and calibration are read inside the logic, for the bench's loop figures.
    $display("logic kp %0d ki %0d fine_gain %0d slow_period %0d step %0d state %0d lock %0d cal_fail %0d ts_ps %0.3f tf_ps %0.3f en_slow %0d en_fast %0d timeouts %0d",
             model.dut.kp, model.dut.ki, model.dut.fine_gain_used, model.dut.slow_period_used,
             model.dut.step_used, model.dut.state, lock, cal_fail, 1000.0 * model.ts_ns, 1000.0 * model.tf_ns,
             model.dut.en_slow, model.dut.en_fast, model.timeouts);
    $display("end %0.6f", $realtime);
    $finish;
  end

endmodule
