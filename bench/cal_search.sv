// Whole trim search of the product logic on the real-number ring model.

`default_nettype none
`timescale 1ns / 1ps

`ifndef CORNER
`define CORNER "tt"
`endif

module cal_search;

  localparam realtime RefHalf  = 125.0;    // 4 MHz ref_clk
  localparam realtime StartAt  = 1000.0;
  localparam realtime Watchdog = 80000.0;  // from cal_start
  localparam int      Step     = 36;       // ref cycles in a step

  logic       ref_clk   = 1'b0;
  logic       rst_n;
  logic       en        = 1'b0;
  logic       cal_start = 1'b0;
  logic       trim_hold = 1'b0;
  logic       clk32;
  logic [5:0] trim;
  logic       cal_done;
  real        vdd       = 1.8;
  real        temp      = 27.0;

  // Icarus 13 cannot pass a string parameter on through an override, so the
  // corner comes in as a macro.
  guevo_osc #(.CORNER(`CORNER)) ring (
    .en   (en),
    .trim (trim),
    .vdd  (vdd),
    .temp (temp),
    .clk32(clk32)
  );

  guevo_cal dut (
    .ref_clk  (ref_clk),
    .clk32    (clk32),
    .rst_n    (rst_n),
    .en       (en),
    .cal_start(cal_start),
    .trim_hold(trim_hold),
    .track    (1'b0),
    .trim     (trim),
    .cal_done (cal_done)
  );

  always #(RefHalf) ref_clk = ~ref_clk;

  function automatic int gray_to_binary(input logic [9:0] gray);
    logic [9:0] value;
    value[9] = gray[9];
    for (int i = 8; i >= 0; i--) value[i] = value[i + 1] ^ gray[i];
    return value;
  endfunction

  // STEP LOG

  // Each decision is read from the registers on both sides of the deciding
  // edge: the count that the logic read back, and whether the probed bit
  // survived in the trial or the held code.
  int         steps = 0;
  logic [5:0] code, probe;
  int         count;
  bit         last, kept;

  always @(posedge ref_clk)
    if (dut.searching && dut.tick == Step) begin
      code  = dut.trial;
      probe = dut.probe;
      count = gray_to_binary(dut.gray_sync);
      #1;
      steps++;
      last = !dut.searching;
      kept = last ? (dut.held & probe) != 0 : (dut.trial & probe) != 0;
      if (probe == 0)  $display("search step %0d code %0d count %0d bottom", steps, code, count);
      else if (kept)   $display("search step %0d code %0d count %0d kept", steps, code, count);
      else             $display("search step %0d code %0d count %0d dropped", steps, code, count);

      // The transistor run takes over here, at the start of the sixth step.
      if (steps == 5)
        $display("search preset bits %0d best_count %0d trial %0d", dut.trial[5:1], dut.best_count, dut.trial);
    end

  // RUN

  realtime started;

  initial begin
    if ($value$plusargs("vdd=%f", vdd) == 0 || $value$plusargs("temp=%f", temp) == 0) begin
      $display("search error: +vdd and +temp are required");
      $finish;
    end
    $display("search corner %s vdd %0.3f temp %0.1f", `CORNER, vdd, temp);
    for (int code = 0; code < 64; code++)
      $display("search model code %0d mhz %0.6f", code, ring.frequency(code, vdd, temp) / 1e6);

    rst_n = 1'b0;
    #50 rst_n = 1'b1;
    #50 en = 1'b1;
    #(StartAt - 100.0) cal_start = 1'b1;
    started = $realtime;

    fork
      @(posedge cal_done);
      #(Watchdog);
    join_any

    if (cal_done !== 1'b1) begin
      $display("search error: no cal_done within %0.1f us of cal_start, code %0d", Watchdog / 1000.0, trim);
    end else begin
      $display("search done_us %0.4f", ($realtime - started) / 1000.0);
      $display("search code %0d model_mhz %0.5f", trim, ring.frequency(trim, vdd, temp) / 1e6);
    end
    $finish;
  end

endmodule

`default_nettype wire
