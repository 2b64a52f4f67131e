`timescale 1ns / 1ps

module tb_guevo_cal;

  localparam realtime RefHalf    = 125.0;
  localparam realtime SearchTime = 60000.0;   // cal_start to cal_done limit
  localparam realtime Watchdog   = 70000.0;

  logic       ref_clk   = 1'b0;
  logic       clk32     = 1'b0;
  logic       rst_n;
  logic       en        = 1'b0;
  logic       cal_start = 1'b0;
  logic       trim_hold = 1'b0;
  logic [5:0] trim;
  logic       cal_done;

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

  // CLOCKS

  bit ref_running = 1'b1;

  always #(RefHalf) if (ref_running) ref_clk = ~ref_clk;

  // The ring follows trim: f = 32 MHz (80 + code) / (80 + center), so the
  // search settles on the largest code at or below center.
  typedef enum {Tracking, Fixed, Stopped} ring_mode_t;

  ring_mode_t ring_mode  = Tracking;
  real        ring_center = 28.0;
  real        ring_fixed  = 32.0;   // MHz

  // center that puts the ring at mhz on the given code
  function automatic real center_for(input real mhz, input int code);
    return 32.0 * (80.0 + code) / mhz - 80.0;
  endfunction

  function automatic real ring_mhz();
    if (ring_mode == Fixed) return ring_fixed;
    return 32.0 * (80.0 + trim) / (80.0 + ring_center);
  endfunction

  always begin
    if (ring_mode == Stopped || en !== 1'b1) begin
      clk32 = 1'b0;
      @(ring_mode or en);
    end else begin
      #(500.0 / ring_mhz()) clk32 = ~clk32;
    end
  end

  // CHECKS

  int failures       = 0;
  int reset_unknowns = 0;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    end
  endtask

  // Outputs must be known from the first reset onwards.
  bit reset_seen = 1'b0;

  always @(trim or cal_done or reset_seen)
    if (reset_seen && ($isunknown(trim) || $isunknown(cal_done))) begin
      reset_unknowns++;
      $display("FAIL at %0.3f us: unknown output", $realtime / 1000.0);
    end

  // SEARCH MONITOR

  int      searches = 0;
  int      count_min, count_max, last_count;
  logic [5:0] last_decided;
  realtime done_rise;

  always @(posedge dut.searching) begin
    searches++;
    count_min = 1023;
    count_max = 0;
  end

  always @(posedge ref_clk)
    if (dut.decide) begin
      if (dut.count < count_min) count_min = dut.count;
      if (dut.count > count_max) count_max = dut.count;
      if (dut.finish) begin
        last_count   = dut.count;
        last_decided = dut.decided;
      end
    end

  always @(posedge cal_done) done_rise = $realtime;

  // trim must show the trial code exactly while the search flag is up
  always @(trim or dut.show_trial or dut.trial or dut.held)
    #0.001 if (reset_seen && trim !== (dut.show_trial ? dut.trial : dut.held)) begin
      failures++;
      $display("FAIL at %0.3f us: trim does not follow the search flag", $realtime / 1000.0);
    end

  // SEQUENCES

  realtime started;
  bit      ended;

  task automatic align();
    @(posedge ref_clk);
    #40;
  endtask

  // Raise cal_start and wait for the search to end, or for the watchdog.
  task automatic search();
    align();
    cal_start = 1'b1;
    started   = $realtime;
    ended     = 1'b0;
    fork : watch
      begin
        wait (dut.searching);
        @(negedge dut.searching);
        ended = 1'b1;
      end
      #(Watchdog);
    join_any
    disable watch;
    #500;
    cal_start = 1'b0;
    #500;
  endtask

  task automatic wake();
    en = 1'b1;
    repeat (8) @(posedge ref_clk);
  endtask

  task automatic sleep();
    en = 1'b0;
    repeat (8) @(posedge ref_clk);
  endtask

  logic [5:0] held_before;
  logic       done_before;
  int         searches_before;
  int         together = 0;
  realtime    store_delay;
  realtime    edge_offsets[4] = '{-250.001, -249.999, -0.001, 0.001};
  int         kept_old   = 0;
  int         stored_new = 0;

  // Start a search from 31 towards 32 and drop en near its storing edge.
  task automatic en_fall_at(input realtime offset);
    ring_center = 31.5;
    if (trim != 6'd31) search();
    ring_center = 32.5;
    align();
    cal_start = 1'b1;
    #(store_delay + offset);
    en = 1'b0;
    #1000;
    check(trim == 6'd31 || trim == 6'd32,
          $sformatf("en falling %0.3f ns from the storing edge leaves code %0d", offset, trim));
    check(cal_done == 1'b1, $sformatf("cal_done stays up with en falling at %0.3f ns", offset));
    if (trim == 6'd31) kept_old++;
    if (trim == 6'd32) stored_new++;
    cal_start = 1'b0;
    wake();
  endtask

  initial begin

    // RESET

    rst_n = 1'b0;
    #1;
    reset_seen = 1'b1;
    check(!$isunknown(trim) && !$isunknown(cal_done), "outputs unknown in reset");
    check(trim == 6'd32 && cal_done == 1'b0, "reset gives code 32 and cal_done low");
    #1000;
    rst_n = 1'b1;
    #1000;

    // NORMAL SEARCH

    wake();
    search();
    check(ended, "normal search ends");
    check(trim == 6'd28 || trim == 6'd27, $sformatf("normal search settles on 27 or 28 (got %0d)", trim));
    check(cal_done == 1'b1, "normal search raises cal_done");
    check(done_rise - started <= SearchTime,
          $sformatf("cal_done within 60 us (took %0.2f us)", (done_rise - started) / 1000.0));
    $display("normal: code %0d, cal_done %0b, %0.2f us, counts %0d to %0d",
             trim, cal_done, (done_rise - started) / 1000.0, count_min, count_max);

    // CODE 0 ABOVE TARGET

    // The sixth step counts code 1, so a seventh counts code 0 before it is
    // judged. Code 0 at +1% passes, at +5% it is stored with cal_done low.
    ring_center = center_for(32.32, 0);   // count 258 or 259 at code 0
    search();
    check(ended && last_decided == 6'd0 && last_count >= 258 && last_count <= 259,
          $sformatf("code 0 at +1%% ends at code 0 counting 258 to 259 (got %0d)", last_count));
    check(trim == 6'd0 && cal_done == 1'b1, "code 0 at +1% passes");
    check(done_rise - started <= SearchTime + 9000.0, "code 0 search ends after its seventh step");
    $display("code 0 at +1%%: code %0d, cal_done %0b, last count %0d", trim, cal_done, last_count);
    ring_center = center_for(33.6, 0);    // count 268 or 269 at code 0
    search();
    check(ended && last_decided == 6'd0 && last_count >= 268 && last_count <= 269,
          $sformatf("code 0 at +5%% ends at code 0 counting 268 to 269 (got %0d)", last_count));
    check(trim == 6'd0 && cal_done == 1'b0, "code 0 at +5% is stored with cal_done low");
    $display("code 0 at +5%%: code %0d, cal_done %0b, last count %0d", trim, cal_done, last_count);

    // CLK32 STOPPED

    ring_mode = Stopped;
    search();
    check(ended, "search with a stopped ring ends");
    check(trim == 6'd0 && cal_done == 1'b0, "stopped ring keeps the held code with cal_done low");
    check(count_max == 0, "stopped ring reads no stale count");
    $display("clk32 stopped: code %0d, cal_done %0b, counts %0d to %0d", trim, cal_done, count_min, count_max);

    // CLK32 STOPS MID-SEARCH

    // The ring dies inside the first window, so the counter holds a partial
    // count that only the asynchronous clear removes.
    ring_mode   = Tracking;
    ring_center = 28.0;
    held_before = trim;
    fork
      search();
      begin
        #5000;
        ring_mode = Stopped;
      end
    join
    check(ended && count_min == 0, "a ring that stops mid-search reads 0 afterwards");
    check(trim == held_before && cal_done == 1'b0, "a ring that stops mid-search fails the search");
    $display("clk32 stops mid-search: code %0d, cal_done %0b, counts %0d to %0d", trim, cal_done, count_min, count_max);

    // CLK32 AT 4 MHZ

    ring_mode  = Fixed;
    ring_fixed = 4.0;
    search();
    check(ended && trim == 6'd63 && cal_done == 1'b0, "4 MHz ring ends at code 63 with cal_done low");
    check(count_min >= 30 && count_max <= 33, $sformatf("4 MHz ring reads 30 to 33 (got %0d to %0d)", count_min, count_max));
    $display("clk32 at 4 MHz: code %0d, cal_done %0b, counts %0d to %0d", trim, cal_done, count_min, count_max);

    // COUNT THRESHOLDS

    ring_fixed = 32.0;   // 256 in every window, so every bit is kept
    search();
    check(ended && count_min == 256 && count_max == 256, $sformatf("32 MHz reads 256 (got %0d to %0d)", count_min, count_max));
    check(trim == 6'd63 && cal_done == 1'b1, "a count of 256 keeps the bit");
    ring_fixed = 32.6;   // 260 or 261, the last count that still passes
    search();
    check(ended && last_decided == 6'd0 && count_min >= 260 && count_max <= 261,
          $sformatf("32.6 MHz reads 260 to 261 (got %0d to %0d)", count_min, count_max));
    check(trim == 6'd0 && cal_done == 1'b1, "a last count of 261 at code 0 passes");
    ring_fixed = 33.2;   // 265 or 266
    search();
    check(ended && last_decided == 6'd0 && count_min >= 265 && count_max <= 266,
          $sformatf("33.2 MHz reads 265 to 266 (got %0d to %0d)", count_min, count_max));
    check(trim == 6'd0 && cal_done == 1'b0, "a last count of 265 at code 0 is stored with cal_done low");
    ring_fixed = 31.3;   // 250 or 251, the lowest count that still passes
    search();
    check(ended && last_decided == 6'd63 && count_min >= 250 && count_max <= 251,
          $sformatf("31.3 MHz reads 250 to 251 (got %0d to %0d)", count_min, count_max));
    check(trim == 6'd63 && cal_done == 1'b1, "a count of 250 at code 63 passes");
    ring_fixed = 30.9;   // 247 or 248
    search();
    check(ended && last_decided == 6'd63 && count_max <= 248,
          $sformatf("30.9 MHz reads at most 248 (got %0d to %0d)", count_min, count_max));
    check(trim == 6'd63 && cal_done == 1'b0, "a count of 248 at code 63 is stored with cal_done low");
    $display("thresholds: 32.0 MHz keeps every bit, 32.6 MHz passes at code 0, 33.2 MHz fails, 31.3 MHz passes at code 63, 30.9 MHz fails");

    // COUNTER SATURATION

    ring_fixed  = 200.0;
    search();
    check(ended && last_count == 1023 && last_decided == 6'd0, "200 MHz ring saturates at 1023");
    check(trim == 6'd0 && cal_done == 1'b0, "saturated search stores code 0 with cal_done low");
    $display("clk32 at 200 MHz: code %0d, cal_done %0b, last count %0d", trim, cal_done, last_count);

    // FAILED SEARCH, F(0) = 33 MHZ

    rst_n = 1'b0;
    #100 rst_n = 1'b1;
    ring_mode   = Tracking;
    ring_center = center_for(33.0, 0);
    wake();
    search();
    check(ended && last_decided == 6'd0 && last_count > 262,
          $sformatf("33 MHz ring ends at code 0 above 262 (got %0d)", last_count));
    check(trim == 6'd0 && cal_done == 1'b0, "33 MHz at code 0 is stored with cal_done low");
    $display("f(0) = 33 MHz: last count %0d, code %0d, cal_done %0b", last_count, trim, cal_done);

    // EN AND CAL_START TOGETHER

    ring_center = 28.0;
    for (int offset = -250; offset <= 250; offset += 25) begin
      sleep();
      searches_before = searches;
      align();
      if (offset < 0) begin
        cal_start = 1'b1;
        #(-offset);
        en = 1'b1;
      end else begin
        en = 1'b1;
        #(offset);
        cal_start = 1'b1;
      end
      #2000;
      check(searches == searches_before + 1 && dut.searching,
            $sformatf("en and cal_start %0d ns apart start a search", offset));
      if (searches == searches_before + 1) together++;
      cal_start = 1'b0;
    end
    sleep();
    #20000;
    check(!dut.searching, "en low ends the search");
    $display("en and cal_start together: %0d of 21 offsets started a search", together);

    // EN FALLS MID-WINDOW WITH REF_CLK STOPPED

    wake();
    search();
    held_before = trim;
    done_before = cal_done;
    align();
    cal_start = 1'b1;
    #12000;
    check(dut.searching && dut.window && trim == dut.trial, "search is in a window");
    ref_running = 1'b0;
    #300;
    en = 1'b0;
    #1;
    check(trim == held_before && cal_done == done_before, "en low restores the held code at once");
    #1000;
    en = 1'b1;
    #1000;
    check(trim == held_before && cal_done == done_before, "held code stays after en returns");
    ref_running = 1'b1;
    #(Watchdog);
    check(!dut.searching && trim == held_before && cal_done == done_before,
          "interrupted search stores nothing once ref_clk runs again");
    cal_start = 1'b0;
    $display("en low with ref_clk stopped: code %0d, cal_done %0b", trim, cal_done);

    // CAL_START WHILE TRIM_HOLD IS HIGH

    #1000;
    searches_before = searches;
    trim_hold = 1'b1;
    #2000;
    cal_start = 1'b1;
    #2000;
    trim_hold = 1'b0;
    #(Watchdog);
    cal_start = 1'b0;
    #2000;
    check(searches == searches_before && trim == held_before && cal_done == done_before,
          "cal_start under trim_hold is discarded");
    $display("cal_start under trim_hold: %0d searches", searches - searches_before);

    // TRIM_HOLD ABORTS A SEARCH

    align();
    cal_start = 1'b1;
    #20000;
    check(dut.searching && cal_done == 1'b0, "search runs before trim_hold");
    trim_hold = 1'b1;
    #1000;
    check(!dut.searching && trim == held_before && cal_done == done_before,
          "trim_hold aborts and restores the held code and cal_done");
    #(Watchdog);
    check(trim == held_before && cal_done == done_before, "aborted search stores nothing");
    trim_hold = 1'b0;
    #2000;
    cal_start = 1'b0;
    check(!dut.searching, "trim_hold falling does not restart the search");
    $display("trim_hold abort: code %0d, cal_done %0b", trim, cal_done);

    // RESET AFTER A SEARCH

    rst_n = 1'b0;
    #1;
    check(trim == 6'd32 && cal_done == 1'b0, "rst_n gives code 32 and cal_done low");
    #100;
    rst_n = 1'b1;

    // EN FALLING NEAR THE STORING EDGE

    // A reference run from 31 to 32 gives the delay from cal_start to the
    // storing edge. en then falls from two periods before that edge to one
    // after it, which covers the edge where commit samples en.
    ring_center = 31.5;
    search();
    check(trim == 6'd31 && cal_done == 1'b1, "search settles on 31");
    ring_center = 32.5;
    search();
    check(trim == 6'd32 && cal_done == 1'b1, "search settles on 32");
    store_delay = done_rise - started;

    for (int step = -100; step <= 50; step++) en_fall_at(5.0 * step);
    for (int step = -8; step <= 8; step++) begin
      en_fall_at(0.25 * step - 2.0 * RefHalf);
      en_fall_at(0.25 * step);
    end
    foreach (edge_offsets[i]) en_fall_at(edge_offsets[i]);
    $display("en near the storing edge: %0d offsets, %0d kept 31, %0d stored 32",
             kept_old + stored_new, kept_old, stored_new);

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    if (failures != 0 || reset_unknowns != 0) $fatal(1, "guevo_cal bench failed");
    $finish;
  end

endmodule
