`timescale 1ns / 1ps
`default_nettype none

module guevo_reset_test;

  localparam realtime RefHalf   = 125.0;
  localparam realtime ResetTime = 2000.0;
  localparam realtime Sample    = 50.0;
  localparam int      Benches   = 4;
  localparam int      StepCycles = 36;

  // Bench i runs with en = i[0] and with its clocks running when i[1] is 1.
  localparam logic [Benches-1:0] EnHigh        = 4'b1010;
  localparam logic [Benches-1:0] ClocksRunning = 4'b1100;

  int failures = 0;
  int unknowns = 0;

  // BENCHES

  logic                 ref_free  = 1'b0;
  logic [Benches-1:0]   rst_n;                 // unknown until the first reset
  logic [Benches-1:0]   en        = '0;
  logic [Benches-1:0]   clocks_on = '0;
  logic [Benches-1:0]   cal_start = '0;
  logic [Benches-1:0]   armed     = '0;
  logic [6*Benches-1:0] trims;
  logic [Benches-1:0]   dones;
  logic [Benches-1:0]   searching;
  real                  vdd       = 1.8;
  real                  temp      = 27.0;

  always #(RefHalf) ref_free = ~ref_free;

  for (genvar index = 0; index < Benches; index++) begin : bench
    logic       ref_clk, clk32;
    logic [5:0] trim;
    logic       cal_done;

    assign ref_clk = ref_free & clocks_on[index];

    guevo_osc #(.CORNER("tt"), .SCALE(1.0)) ring (
      .en(en[index] & clocks_on[index]), .trim(trim), .vdd(vdd), .temp(temp), .clk32(clk32)
    );

    guevo_cal dut (
      .ref_clk  (ref_clk),
      .clk32    (clk32),
      .rst_n    (rst_n[index]),
      .en       (en[index]),
      .cal_start(cal_start[index]),
      .trim_hold(1'b0),
      .track    (1'b0),
      .trim     (trim),
      .cal_done (cal_done)
    );

    assign trims[6*index +: 6] = trim;
    assign dones[index]        = cal_done;
    assign searching[index]    = dut.searching;

    // An unknown output at any time after the first reset counts too. The
    // check waits 10 ps, for the outputs to settle within their time step.
    always @(trim or cal_done) begin
      #0.01;
      if (armed[index] && ($isunknown(trim) || $isunknown(cal_done))) unknowns++;
    end
  end

  // CHECKS

  int    samples[Benches];
  int    wrong_samples[Benches];
  int    unknown_outputs[Benches];
  string previous[Benches];

  // Each output gets its own $isunknown, because Icarus 13 can flag a known
  // concatenation.
  task automatic sample_outputs();
    logic [5:0] code;
    logic       done;
    for (int i = 0; i < Benches; i++) begin
      code = trims[6*i +: 6];
      done = dones[i];
      samples[i]++;
      if ($isunknown(code)) unknown_outputs[i]++;
      if ($isunknown(done)) unknown_outputs[i]++;
      if (!$isunknown(code) && !$isunknown(done) && (code != 6'd32 || done != 1'b0)) wrong_samples[i]++;
    end
  endtask

  // Stop or start gated clocks only while ref_clk is low.
  task automatic set_clocks(input logic [Benches-1:0] running);
    @(negedge ref_free);
    #10 clocks_on = running;
  endtask

  // Asserts rst_n between ref_clk edges, samples every output during the
  // reset and prints one line a bench.
  task automatic hold_reset(input string phase);
    for (int i = 0; i < Benches; i++) begin
      samples[i]         = 0;
      wrong_samples[i]   = 0;
      unknown_outputs[i] = 0;
      previous[i]        = $sformatf(" (code %0d, cal_done %0b before)", trims[6*i +: 6], dones[i]);
    end
    @(posedge ref_free);
    #37 rst_n = '0;
    armed = '1;
    #1 sample_outputs();
    repeat ($rtoi(ResetTime / Sample)) #(Sample) sample_outputs();

    for (int i = 0; i < Benches; i++) begin
      unknowns += unknown_outputs[i];
      failures += wrong_samples[i];
      $display("%s reset %s, en %s, clocks %s: %0d samples, %0d unknown outputs, %0d not code 32 with cal_done low%s",
               (unknown_outputs[i] == 0 && wrong_samples[i] == 0) ? "PASS" : "FAIL", phase,
               EnHigh[i] ? "high" : "low", ClocksRunning[i] ? "running" : "stopped",
               samples[i], unknown_outputs[i], wrong_samples[i], previous[i]);
    end
  endtask

  // SEQUENCE

  task automatic run();
    // power-on, registers unknown
    en        = EnHigh;
    clocks_on = ClocksRunning;
    hold_reset("at power-on");

    // during a search, interrupted in its third step
    rst_n     = '1;
    en        = '1;
    set_clocks('1);
    repeat (4) @(posedge ref_free);
    #40 cal_start = '1;
    repeat (3 + 2 * StepCycles + 10) @(posedge ref_free);
    if (searching !== '1) begin
      failures++;
      $display("FAIL reset test: the searches did not start");
    end
    en = EnHigh;
    set_clocks(ClocksRunning);
    hold_reset("during a search");
    cal_start = '0;

    // after a completed search
    rst_n = '1;
    en    = '1;
    set_clocks('1);
    repeat (4) @(posedge ref_free);
    #40 cal_start = '1;
    repeat (3 + 7 * StepCycles + 4) @(posedge ref_free);
    cal_start = '0;
    if (dones !== '1) begin
      failures++;
      $display("FAIL reset test: the searches did not complete");
    end
    en = EnHigh;
    set_clocks(ClocksRunning);
    hold_reset("after a search");

    // leave every bench out of reset and quiet
    rst_n = '1;
    en    = '0;
    set_clocks('0);
  endtask

endmodule

`default_nettype wire
