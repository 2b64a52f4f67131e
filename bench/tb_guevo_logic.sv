`timescale 1ns / 1ps
`default_nettype none

module tb_guevo_logic;

  // TIMING

  localparam realtime RefHalf      = 125.0;
  localparam realtime RefPeriod    = 2.0 * RefHalf;
  localparam int      WindowCycles = 32;
  localparam int      StepCycles   = 36;
  localparam int      StartCycles  = 3;     // two flops on cal_start, then the serving edge
  localparam int      EnableCycles = 4;     // two flops on en, commit, then the serving edge
  localparam int      Watchdog     = 400;   // ref cycles
  localparam realtime DoneLimit    = 60000.0;

  // TARGET

  localparam real RingTarget = 32.0e6;      // Hz
  localparam real Tolerance  = 0.03;
  localparam int  CountMax   = 1023;

  int count_target, count_low, count_high;

  // PORTS

  logic       ref_clk   = 1'b0;
  logic       clk32;
  logic       rst_n;
  logic       en        = 1'b0;
  logic       cal_start = 1'b0;
  logic       trim_hold = 1'b0;
  logic       track     = 1'b0;
  logic [5:0] trim;
  logic       cal_done;

  guevo_cal dut (
    .ref_clk  (ref_clk),
    .clk32    (clk32),
    .rst_n    (rst_n),
    .en       (en),
    .cal_start(cal_start),
    .trim_hold(trim_hold),
    .track    (track),
    .trim     (trim),
    .cal_done (cal_done)
  );

  // REF_CLK

  bit ref_running = 1'b1;
  int ref_edges   = 0;

  realtime ref_edge_time = -1.0;

  always begin
    #(RefHalf);
    if (ref_running) ref_clk = ~ref_clk;
  end

  always @(posedge ref_clk) begin
    ref_edges++;
    ref_edge_time = $realtime;
  end

  // RING MODELS

  localparam int  RingTT = 0, RingSS = 1, RingFF = 2, RingFast = 3, RingSlow = 4, RingZero = 5;
  localparam int  RingTop = 6, RingBottom = 7, RingDrift = 8;
  localparam real FastScale   = 1.5;     // code 0 far above 32 MHz
  localparam real SlowScale   = 0.6;     // code 63 far below 32 MHz
  localparam real ZeroScale   = 1.34;    // code 0 at 32.25 MHz at the ff corner of the committed table
  localparam real TopScale    = 0.7796;  // code 63 at 252 counts at typical
  localparam real BottomScale = 1.3555;  // code 0 at 260.5 counts at typical
  localparam real DriftSlope  = 0.0016;  // 1/K, the held-code drift at typical without the temperature share

  int   ring       = RingTT;
  bit   ring_alive = 1'b1;
  real  vdd        = 1.8;
  real  temp       = 27.0;
  logic [8:0] ring_en;
  logic [8:0] ring_clk;
  logic       drift_clk = 1'b0;

  assign ring_en = (en === 1'b1 && ring_alive) ? 9'b000000001 << ring : 9'b000000000;
  assign clk32   = ring_clk[ring];

  guevo_osc #(.CORNER("tt"), .SCALE(1.0)) ring_tt (
    .en(ring_en[RingTT]), .trim(trim), .vdd(vdd), .temp(temp), .clk32(ring_clk[RingTT])
  );
  guevo_osc #(.CORNER("ss"), .SCALE(1.0)) ring_ss (
    .en(ring_en[RingSS]), .trim(trim), .vdd(vdd), .temp(temp), .clk32(ring_clk[RingSS])
  );
  guevo_osc #(.CORNER("ff"), .SCALE(1.0)) ring_ff (
    .en(ring_en[RingFF]), .trim(trim), .vdd(vdd), .temp(temp), .clk32(ring_clk[RingFF])
  );
  guevo_osc #(.CORNER("tt"), .SCALE(FastScale)) ring_fast (
    .en(ring_en[RingFast]), .trim(trim), .vdd(vdd), .temp(temp), .clk32(ring_clk[RingFast])
  );
  guevo_osc #(.CORNER("tt"), .SCALE(SlowScale)) ring_slow (
    .en(ring_en[RingSlow]), .trim(trim), .vdd(vdd), .temp(temp), .clk32(ring_clk[RingSlow])
  );
  guevo_osc #(.CORNER("ff"), .SCALE(ZeroScale)) ring_zero (
    .en(ring_en[RingZero]), .trim(trim), .vdd(vdd), .temp(temp), .clk32(ring_clk[RingZero])
  );
  guevo_osc #(.CORNER("tt"), .SCALE(TopScale)) ring_top (
    .en(ring_en[RingTop]), .trim(trim), .vdd(vdd), .temp(temp), .clk32(ring_clk[RingTop])
  );
  guevo_osc #(.CORNER("tt"), .SCALE(BottomScale)) ring_bottom (
    .en(ring_en[RingBottom]), .trim(trim), .vdd(vdd), .temp(temp), .clk32(ring_clk[RingBottom])
  );

  // The typical model with the steeper drift of the ring alone, to load the
  // tracking loop harder than the committed table does.
  assign ring_clk[RingDrift] = drift_clk;

  always begin
    if (!ring_en[RingDrift]) begin
      drift_clk = 1'b0;
      @(posedge ring_en[RingDrift]);
    end else begin
      #(0.5e9 / ring_hz(trim)) drift_clk = ~drift_clk;
    end
  end

  function automatic real ring_hz(input logic [5:0] code);
    case (ring)
      RingSS:     return ring_ss.frequency(code, vdd, temp);
      RingFF:     return ring_ff.frequency(code, vdd, temp);
      RingFast:   return ring_fast.frequency(code, vdd, temp);
      RingSlow:   return ring_slow.frequency(code, vdd, temp);
      RingZero:   return ring_zero.frequency(code, vdd, temp);
      RingTop:    return ring_top.frequency(code, vdd, temp);
      RingBottom: return ring_bottom.frequency(code, vdd, temp);
      RingDrift:  return ring_tt.frequency(code, vdd, 27.0) * (1.0 + DriftSlope * (temp - 27.0));
      default:    return ring_tt.frequency(code, vdd, temp);
    endcase
  endfunction

  // REFERENCE SEARCH

  // A window of T holds floor(f T) or ceil(f T) ring cycles, depending on
  // phase. The reference follows every count a window can give, so it is a
  // set of outcomes, with bit 2 * code + cal_done set for each one allowed.
  // The model's half period is rounded to the 1 ps time precision, and the
  // reference rounds it the same way.
  typedef logic [127:0] outcome_t;

  int      stretched_step = -1;   // step whose window a stopped ref_clk lengthens
  realtime stretch        = 0.0;

  function automatic bit in_range(input int count);
    return count >= count_low && count <= count_high;
  endfunction

  function automatic real window_cycles(input logic [5:0] code, input realtime window);
    realtime half;
    half = $floor(0.5e12 / ring_hz(code) + 0.5) / 1000.0;
    return window / (2.0 * half);
  endfunction

  function automatic outcome_t single(input logic [5:0] code, input logic done);
    outcome_t outcomes;
    outcomes = '0;
    outcomes[2 * code + done] = 1'b1;
    return outcomes;
  endfunction

  // Steps 0 to 5 try bits 5 to 0. Step 6 counts code 0 itself, and is run
  // only when every bit was rejected. code_count is the count of code.
  function automatic outcome_t reference(input int step, input logic [5:0] code, input int code_count);
    outcome_t   outcomes;
    logic [5:0] candidate;
    real        cycles;
    int         low, high;

    outcomes = '0;
    if (step == 7 || (step == 6 && code != 6'd0)) begin
      outcomes[2 * code + in_range(code_count)] = 1'b1;
    end else begin
      candidate = (step == 6) ? 6'd0 : code | (6'd32 >> step);
      cycles    = window_cycles(candidate, WindowCycles * RefPeriod + (step == stretched_step ? stretch : 0.0));
      low       = $floor(cycles);
      high      = $ceil(cycles);
      if (high > CountMax) high = CountMax;
      if (low > CountMax)  low  = CountMax;

      for (int count = low; count <= high; count++) begin
        if (step == 6)                  outcomes |= reference(7, candidate, count);
        else if (count <= count_target) outcomes |= reference(step + 1, candidate, count);
        else                            outcomes |= reference(step + 1, code, code_count);
      end
    end
    return outcomes;
  endfunction

  function automatic outcome_t expected_search(input logic [5:0] held_code);
    return ring_alive ? reference(0, 6'd0, 0) : single(held_code, 1'b0);
  endfunction

  function automatic string outcome_text(input outcome_t outcomes);
    string text;
    text = "";
    for (int index = 0; index < 128; index++) begin
      if (outcomes[index]) begin
        if (text != "") text = {text, " or "};
        text = {text, $sformatf("%0d/%0b", index / 2, index % 2)};
      end
    end
    if (text == "") text = "none";
    return text;
  endfunction

  function automatic bit allowed(input outcome_t outcomes);
    return !$isunknown(trim) && !$isunknown(cal_done) && outcomes[2 * trim + cal_done];
  endfunction

  // CASE BOOKKEEPING

  int    failures = 0;
  int    case_failures;
  string case_notes;
  int    glitches;

  // trim may change only at a ref_clk edge, or when en or rst_n falls.
  always @(trim)
    if (rst_n === 1'b1 && en === 1'b1 && $realtime != ref_edge_time) glitches++;

  task automatic open_case();
    case_failures = 0;
    case_notes    = "";
    glitches      = 0;
  endtask

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      case_failures++;
      case_notes = {case_notes, "; ", what};
    end
  endtask

  task automatic close_case(input string name, input string result);
    check(glitches == 0, $sformatf("trim changed %0d times away from a ref_clk edge", glitches));
    failures += case_failures;
    $display("%s %s: %s%s", (case_failures == 0) ? "PASS" : "FAIL", name, result, case_notes);
  endtask

  // SEQUENCES

  int      searches = 0;
  int      start_edge, end_edge;
  realtime start_time, end_time;

  always @(posedge dut.searching) searches++;

  always @(negedge dut.searching) begin
    end_edge = ref_edges;
    end_time = $realtime;
  end

  realtime done_time = -1.0;

  always @(posedge cal_done) done_time = $realtime;

  task automatic align();
    @(posedge ref_clk);
    #40;
  endtask

  task automatic ref_cycles(input int cycles);
    repeat (cycles) @(posedge ref_clk);
  endtask

  task automatic start_search();
    align();
    start_edge = ref_edges;
    start_time = $realtime;
    cal_start  = 1'b1;
  endtask

  // Waits for the search flag to rise and fall again.
  task automatic wait_end(output bit ended);
    ended = 1'b0;
    fork : watch
      begin
        wait (dut.searching === 1'b1);
        @(negedge dut.searching);
        ended = 1'b1;
      end
      ref_cycles(Watchdog);
    join_any
    disable watch;
    #1;
  endtask

  task automatic quiet(input int cycles);
    bit idle;
    idle = 1'b1;
    repeat (cycles) begin
      @(posedge ref_clk);
      if (dut.searching) idle = 1'b0;
    end
    check(idle, "a search ran");
  endtask

  task automatic pulse_reset();
    #7 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    ref_cycles(4);
  endtask

  // Only a counted code 0 takes the seventh step.
  function automatic int search_cycles(input int first_cycles, input logic [5:0] code, input bit dead);
    return first_cycles + ((!dead && code == 6'd0) ? 7 : 6) * StepCycles;
  endfunction

  // A whole search from cal_start, judged against the reference.
  task automatic calibration(input string name, input outcome_t expected, input bit dead);
    bit      ended;
    int      cycles;
    realtime took;

    open_case();
    start_search();
    wait_end(ended);
    cycles = end_edge - start_edge;
    took   = end_time - start_time;
    check(ended, "the search did not end");
    check(allowed(expected), "outcome outside the reference");
    check(cycles == search_cycles(StartCycles, trim, dead),
          $sformatf("expected %0d ref cycles", search_cycles(StartCycles, trim, dead)));
    if (cal_done === 1'b1) check(took <= DoneLimit, "cal_done later than 60 us");
    cal_start = 1'b0;
    close_case(name, $sformatf("code %0d, cal_done %0b after %0d ref cycles (%0.2f us), reference %s",
                               trim, cal_done, cycles, took / 1000.0, outcome_text(expected)));
  endtask

  // CORNERS

  string corner_names[3] = '{"tt", "ss", "ff"};
  real   corner_vdd[3]   = '{1.8, 1.62, 1.98};
  real   corner_temp[3]  = '{27.0, -20.0, 85.0};
  real   end_vdd[2]      = '{1.62, 1.98};
  real   end_temp[2]     = '{-20.0, 85.0};

  task automatic corner_case(input int corner, input real supply, input real celsius);
    ring = corner;
    vdd  = supply;
    temp = celsius;
    ref_cycles(2);
    calibration($sformatf("model %s at %0.2f V, %0.0f C", corner_names[corner], supply, celsius),
                expected_search(trim), 1'b0);
  endtask

  // CASE VARIABLES

  logic [5:0] held_before;
  logic       done_before;
  int         searches_before;
  outcome_t   expected;
  bit         ended;
  int         kept, stored, cycles;
  realtime    storing;
  int         exact_code;
  real        exact_slope;
  realtime    took;
  int         windows_before, moves_before, misses_before, partial, stretched;
  string      how;
  logic [5:0] settled;
  bit         seen;
  real        worst, track_worst, supply_worst, steep_worst;
  real        corner_worst[3];
  string      ramp_path;
  realtime    stops[2] = '{1000.0, 20000.0};

  // TRIM_HOLD AND EN NEAR THE STORING EDGE

  // Reset gives 32 with cal_done low, and the typical ring settles elsewhere
  // with cal_done high, so a split write shows in both outputs.
  task automatic interrupt(input string signal, input realtime at, input realtime boundary);
    outcome_t old, fresh;
    realtime  event_time;

    ring = RingTT;
    vdd  = 1.8;
    temp = 27.0;
    pulse_reset();
    old   = single(trim, cal_done);
    fresh = expected_search(trim);
    open_case();
    start_search();
    event_time = start_time - 40.0 + at;
    #(event_time - $realtime);
    if (signal == "en") en = 1'b0;
    else                trim_hold = 1'b1;
    ref_cycles(StartCycles + 6 * StepCycles + 8);
    cal_start = 1'b0;

    if (signal == "en" && at - boundary < -1.0) check(allowed(old), "stored after en fell");
    if (signal != "en" && at - boundary < -1.0) check(allowed(old), "stored after trim_hold rose");
    if (at - boundary > 1.0) check(allowed(fresh), "not stored whole");
    check(allowed(old) || allowed(fresh), "split write");
    if (allowed(old)) kept++;
    if (allowed(fresh) && !allowed(old)) stored++;

    close_case($sformatf("%s at %0.3f ns from the storing edge", signal,
                         at - (StartCycles + 6 * StepCycles) * RefPeriod),
               $sformatf("code %0d, cal_done %0b, old %s, new %s",
                         trim, cal_done, outcome_text(old), outcome_text(fresh)));
    en        = 1'b1;
    trim_hold = 1'b0;
    ref_cycles(4);
  endtask

  // TRACKING WINDOWS

  // Each tracking window is judged at the edge where its tick count ends.
  // The code and cal_done after that edge must follow the count that the
  // logic read back, and a window that was not counted whole must move
  // nothing. Within a ramp, the count must also agree with the model.
  localparam int      BandLow     = 254;
  localparam int      BandHigh    = 258;
  localparam real     ErrorLimit  = 1.5;       // % after each window
  localparam realtime RampTime    = 10.0e6;    // each way
  localparam realtime SupplyTime  = 2.0e6;     // each way
  localparam realtime RampUpdate  = 1000.0;
  localparam realtime JudgeLimit  = (2 * StepCycles + 8) * RefPeriod;

  int      windows       = 0;
  int      moves         = 0;
  int      rule_misses   = 0;
  int      count_misses  = 0;
  int      split_codes   = 0;
  bit      check_counts  = 1'b0;
  bit      recording     = 1'b0;
  int      ramp_file     = 0;
  string   ramp_name     = "";
  string   ramp_corner   = "";
  realtime ramp_start;
  real     ramp_worst;
  int      last_count;
  bit      last_whole;
  bit      last_stall;
  realtime last_judged;

  function automatic logic [6:0] track_rule(input logic [5:0] code, input logic done, input int count,
                                            input bit whole);
    if (!whole)                              return {code, done};
    if (count > BandHigh && code != 6'd0)    return {code - 6'd1, done};
    if (count < BandLow && code != 6'd63)    return {code + 6'd1, done};
    if (count < count_low || count > count_high) return {code, 1'b0};
    return {code, done};
  endfunction

  always @(posedge ref_clk) begin : judged
    logic [5:0] code_before, code_after;
    logic       done_before, done_after;
    logic [6:0] rule;
    real        cycles, error;

    if (dut.tracking === 1'b1 && dut.tick == StepCycles && dut.follow === 1'b1 && dut.serve === 1'b0) begin
      code_before = dut.held;
      done_before = dut.done;
      last_count  = dut.count;
      last_whole  = dut.whole_sync;
      last_stall  = dut.stall32;
      last_judged = $realtime;
      cycles      = window_cycles(code_before, WindowCycles * RefPeriod);
      #1;
      code_after = dut.held;
      done_after = dut.done;
      rule       = track_rule(code_before, done_before, last_count, last_whole);
      windows++;
      if (code_after != code_before) moves++;
      if ({code_after, done_after} !== rule) begin
        rule_misses++;
        $display("MISS at %0.3f us: code %0d, cal_done %0b, count %0d, whole %0b gave %0d/%0b, rule %0d/%0b",
                 $realtime / 1000.0, code_before, done_before, last_count, last_whole,
                 code_after, done_after, rule[6:1], rule[0]);
      end
      if (check_counts && last_whole && (last_count < $floor(cycles - 0.05) || last_count > $ceil(cycles + 0.05))) begin
        count_misses++;
        $display("MISS at %0.3f us: count %0d at code %0d, the model gives %0.3f cycles",
                 $realtime / 1000.0, last_count, code_before, cycles);
      end
      if (recording) begin
        error = 100.0 * (ring_hz(code_after) / RingTarget - 1.0);
        if ($abs(error) > ramp_worst) ramp_worst = $abs(error);
        if (ramp_file != 0)
          $fdisplay(ramp_file, "%s,%s,%0.3f,%0.3f,%0.4f,%0d,%0d,%0.4f", ramp_name, ramp_corner,
                    ($realtime - ramp_start) / 1000.0, temp, vdd, last_count, code_after, error);
      end
    end
  end

  // Waits for the next judged window, or fails after two windows' time.
  task automatic next_window(output bit seen);
    int judged_before;
    judged_before = windows;
    seen   = 1'b0;
    fork : window_wait
      wait (windows != judged_before);
      #(JudgeLimit);
    join_any
    disable window_wait;
    seen = windows != judged_before;
  endtask

  task automatic wait_windows(input int count, output bit seen);
    seen = 1'b1;
    repeat (count) begin
      bit one;
      next_window(one);
      seen &= one;
    end
  endtask

  // trim may only take the two codes of a move while one is watched.
  logic [5:0] move_from, move_to;
  bit         watch_moves = 1'b0;

  always @(trim)
    if (watch_moves && trim !== move_from && trim !== move_to) split_codes++;

  // A search with track high, which tracking must follow within two edges.
  task automatic search_then_track(input string name);
    calibration(name, expected_search(trim), 1'b0);
    open_case();
    ref_cycles(2);
    #1;
    check(dut.tracking === 1'b1 || cal_done !== 1'b1, "tracking did not resume after the search");
    close_case({name, ", tracking resumes"}, $sformatf("tracking %0b, code %0d, cal_done %0b",
                                                      dut.tracking, trim, cal_done));
  endtask

  // RAMPS

  task automatic ramp(input string kind, input int corner, input real from, input real to, input realtime span);
    int steps;
    steps = $rtoi(span / RampUpdate);
    for (int i = 1; i <= steps; i++) begin
      #(RampUpdate);
      if (kind == "temperature") temp = from + (to - from) * i / steps;
      else                       vdd  = from + (to - from) * i / steps;
    end
  endtask

  task automatic ramp_case(input string kind, input int corner, output real worst);
    int    windows_before, misses_before, moves_before;
    real   low, high;
    string label;

    ring  = corner;
    if (corner == RingDrift) label = "tt";
    else                     label = corner_names[corner];
    if (kind == "temperature" || kind == "steep") begin
      low  = -20.0;
      high = 85.0;
      vdd  = (corner == RingDrift) ? 1.8 : corner_vdd[corner];
      temp = low;
    end else begin
      low  = 1.62;
      high = 1.98;
      vdd  = low;
      temp = corner_temp[corner];
    end
    ref_cycles(2);
    search_then_track($sformatf("model %s at %0.2f V, %0.0f C before the %s ramp", label, vdd, temp, kind));

    open_case();
    windows_before = windows;
    misses_before  = rule_misses + count_misses;
    moves_before   = moves;
    ramp_name      = kind;
    ramp_corner    = label;
    ramp_start     = $realtime;
    ramp_worst     = 0.0;
    check_counts   = 1'b1;
    recording      = 1'b1;
    if (kind != "supply") begin
      ramp("temperature", corner, low, high, RampTime);
      ramp("temperature", corner, high, low, RampTime);
    end else begin
      ramp(kind, corner, low, high, SupplyTime);
      ramp(kind, corner, high, low, SupplyTime);
    end
    recording    = 1'b0;
    check_counts = 1'b0;
    worst        = ramp_worst;

    check(windows - windows_before >= $rtoi(0.9 * (kind != "supply" ? 2.0 * RampTime : 2.0 * SupplyTime)
                                            / (StepCycles * RefPeriod)), "windows missing");
    check(rule_misses + count_misses == misses_before, "a window broke the tracking rule or the model's count");
    check(worst <= ErrorLimit, $sformatf("frequency error %0.3f%% after a window", worst));
    check(cal_done === 1'b1, "cal_done fell");
    close_case($sformatf("%s ramp %0.2f to %0.2f and back, model %s", kind, low, high, label),
               $sformatf("%0d windows, %0d moves, worst error %0.3f%%, code %0d at the end",
                         windows - windows_before, moves - moves_before, worst, trim));
  endtask

  // TRIM_HOLD AND EN AT EVERY PHASE OF A MOVE

  // Every window of the fast or the slow ring moves the code, towards the
  // 31 to 32 carry, where a split write would show as 0 or 63. The signal
  // is applied at offset from the judging edge of a fresh window. trim_hold
  // acts through two flops and en through commit, so the move still lands
  // when trim_hold rises after the second edge before the judging edge, or
  // en falls after the first.
  task automatic interrupt_move(input string signal, input realtime offset, inout int kept, inout int landed);
    realtime    judge_time, boundary;
    logic [5:0] code_before;
    logic       done_before;
    bit         seen;

    ring = (trim >= 6'd32) ? RingFast : RingSlow;
    align();
    trim_hold = 1'b0;
    en        = 1'b1;
    fork : resume_wait
      @(posedge dut.tracking);
      ref_cycles(8);
    join_any
    disable resume_wait;

    open_case();
    check(dut.tracking === 1'b1, "tracking did not resume");
    judge_time  = ref_edge_time + StepCycles * RefPeriod;
    boundary    = judge_time - ((signal == "en") ? 1.0 : 2.0) * RefPeriod;
    code_before = trim;
    done_before = cal_done;
    move_from   = code_before;
    move_to     = (ring == RingFast) ? code_before - 6'd1 : code_before + 6'd1;
    watch_moves = 1'b1;
    #(judge_time + offset - $realtime);
    if (signal == "en") en = 1'b0;
    else                trim_hold = 1'b1;
    #(judge_time + 4.0 * RefPeriod + 10.0 - $realtime);
    watch_moves = 1'b0;

    if (offset < boundary - judge_time - 0.01) check(trim === code_before, $sformatf("moved after %s", signal));
    if (offset > boundary - judge_time + 0.01) check(trim === move_to, "the move did not land whole");
    check(trim === code_before || trim === move_to, "split code");
    check(dut.done === done_before, "cal_done moved");
    check(dut.tracking === 1'b0, "tracking did not stop");
    if (trim === code_before) kept++;
    else if (trim === move_to) landed++;
    close_case($sformatf("%s at %0.3f ns from a judging edge", signal, offset),
               $sformatf("code %0d to %0d, count %0d", code_before, trim, last_count));
  endtask

  // MAIN SEQUENCE

  initial begin

    // A count N puts the ring between N - 1 and N + 1 cycles a window, so
    // cal_done needs both inside the tolerance around the target count.
    count_target = $rtoi(RingTarget * WindowCycles * RefPeriod * 1.0e-9 + 0.5);
    count_low    = $ceil((1.0 - Tolerance) * count_target + 1.0);
    count_high   = $floor((1.0 + Tolerance) * count_target - 1.0);
    $display("counts: keep at most %0d, cal_done from %0d to %0d", count_target, count_low, count_high);

    reset_test.run();

    #3 rst_n = 1'b0;
    #200 rst_n = 1'b1;
    en = 1'b1;
    ref_cycles(8);

    // MODEL AT EACH CORNER

    for (int corner = 0; corner < 3; corner++) begin
      corner_case(corner, corner_vdd[corner], corner_temp[corner]);
      foreach (end_vdd[i]) begin
        foreach (end_temp[j]) begin
          if (end_vdd[i] != corner_vdd[corner] || end_temp[j] != corner_temp[corner])
            corner_case(corner, end_vdd[i], end_temp[j]);
        end
      end
    end

    // RANGE ENDS

    // A scale that no longer puts the end code out of range fails the case,
    // because it would then test nothing.
    ring = RingFast;
    vdd  = 1.8;
    temp = 27.0;
    ref_cycles(2);
    expected = expected_search(trim);
    if (expected != single(6'd0, 1'b0)) begin
      failures++;
      $display("FAIL ring too fast: the scaled model gives %s, not code 0 out of range", outcome_text(expected));
    end
    calibration("ring too fast at code 0 (model tt scaled 1.5)", expected, 1'b0);

    ring = RingSlow;
    ref_cycles(2);
    expected = expected_search(trim);
    if (expected != single(6'd63, 1'b0)) begin
      failures++;
      $display("FAIL ring too slow: the scaled model gives %s, not code 63 out of range", outcome_text(expected));
    end
    calibration("ring too slow at code 63 (model tt scaled 0.6)", expected, 1'b0);

    // COUNT OF EXACTLY 256

    // The code nearest 32 MHz is moved onto it through the temperature input,
    // where the model is linear. Its count is then exactly 256, which must
    // keep the bit.
    ring = RingTT;
    vdd  = 1.8;
    temp = 27.0;
    exact_code = 0;
    for (int code = 1; code < 64; code++) begin
      if ($abs(ring_hz(code) - RingTarget) < $abs(ring_hz(exact_code) - RingTarget)) exact_code = code;
    end
    exact_slope = ring_hz(exact_code);
    temp = 28.0;
    exact_slope = ring_hz(exact_code) - exact_slope;
    temp = 28.0 + (RingTarget - ring_hz(exact_code)) / exact_slope;
    ref_cycles(2);
    expected = expected_search(trim);
    if (window_cycles(exact_code, WindowCycles * RefPeriod) != count_target || expected != single(exact_code, 1'b1)) begin
      failures++;
      $display("FAIL count of exactly 256: the model gives %0.6f cycles at code %0d and %0.3f C, reference %s",
               window_cycles(exact_code, WindowCycles * RefPeriod), exact_code, temp, outcome_text(expected));
    end
    calibration($sformatf("count of exactly 256 at code %0d (model tt at %0.3f C) keeps the bit", exact_code, temp),
                expected, 1'b0);
    temp = 27.0;

    // CODE 0 ALONE IN RANGE

    // Every bit is rejected, so the search counts code 0 in a seventh step and
    // cal_done rises about 63.7 us after cal_start. The datasheet gives this
    // as the one exception to the 60 us calibration time. Code 0 is put at
    // 32.4 MHz through the temperature input, where code 1 counts at least
    // 261 and code 0 itself at most 260. The scale keeps that temperature
    // inside -20 to 85 C; a refitted table that moves it out fails the case.
    ring = RingZero;
    vdd  = 1.98;
    temp = 85.0;
    exact_slope = ring_hz(6'd0);
    temp = 86.0;
    exact_slope = ring_hz(6'd0) - exact_slope;
    temp = 86.0 + (32.4e6 - ring_hz(6'd0)) / exact_slope;
    ref_cycles(2);
    expected = expected_search(trim);
    if (temp < -20.0 || temp > 85.0) begin
      failures++;
      $display("FAIL code 0 alone in range: the scale puts code 0 at 32.4 MHz at %0.1f C, outside -20 to 85 C",
               temp);
    end
    if (expected != single(6'd0, 1'b1)) begin
      failures++;
      $display("FAIL code 0 alone in range: the scaled model gives %s at %0.3f C, not code 0 in range",
               outcome_text(expected), temp);
    end
    open_case();
    done_time = -1.0;
    start_search();
    wait_end(ended);
    cycles = end_edge - start_edge;
    took   = done_time - start_time;
    check(ended, "the search did not end");
    check(allowed(expected), "outcome outside the reference");
    check(cycles == StartCycles + 7 * StepCycles, $sformatf("expected %0d ref cycles", StartCycles + 7 * StepCycles));
    check(cal_done === 1'b1 && done_time == end_time, "cal_done did not rise as the search ended");
    cal_start = 1'b0;
    close_case($sformatf("code 0 alone in range (model ff scaled %0.2f at %0.2f V, %0.3f C) takes seven steps",
                         ZeroScale, vdd, temp),
               $sformatf("code %0d, cal_done %0b after %0d ref cycles, %0.3f MHz at code 0, reference %s",
                         trim, cal_done, cycles, ring_hz(6'd0) / 1e6, outcome_text(expected)));
    $display("seventh_step_done_us = %0.3f", took / 1000.0);
    vdd  = 1.8;
    temp = 27.0;

    // DEAD RING

    ring = RingTT;
    ref_cycles(2);
    calibration("typical ring before the dead-ring cases", expected_search(trim), 1'b0);
    ring_alive = 1'b0;
    ref_cycles(2);
    calibration("dead ring keeps the old code with cal_done low", single(trim, 1'b0), 1'b1);
    ring_alive = 1'b1;

    // The ring stops in the third step, so the first two counts were good.
    fork
      calibration("ring dying in the third step keeps the old code with cal_done low", single(trim, 1'b0), 1'b1);
      begin
        #((StartCycles + 2 * StepCycles + 10) * RefPeriod + 40.0);
        ring_alive = 1'b0;
      end
    join
    ring_alive = 1'b1;

    // CAL_START UNDER EN LOW

    calibration("typical ring before the start-request cases", expected_search(trim), 1'b0);
    en = 1'b0;
    ref_cycles(8);
    searches_before = searches;
    expected = expected_search(trim);
    open_case();
    align();
    cal_start = 1'b1;
    ref_cycles(4);
    cal_start = 1'b0;
    ref_cycles(20);
    check(searches == searches_before, "a search started with en low");
    align();
    start_edge = ref_edges;
    start_time = $realtime;
    en = 1'b1;
    wait_end(ended);
    cycles = end_edge - start_edge;
    check(ended && searches == searches_before + 1, "the request was not served once en rose");
    check(allowed(expected), "outcome outside the reference");
    check(cycles == search_cycles(EnableCycles, trim, 1'b0),
          $sformatf("expected %0d ref cycles from en", search_cycles(EnableCycles, trim, 1'b0)));
    close_case("cal_start under en low is served when en rises",
               $sformatf("code %0d, cal_done %0b after %0d ref cycles from en, reference %s",
                         trim, cal_done, cycles, outcome_text(expected)));

    // CAL_START UNDER TRIM_HOLD

    ring = RingSS;   // a search would now move the code
    held_before = trim;
    done_before = cal_done;
    searches_before = searches;
    open_case();
    trim_hold = 1'b1;
    ref_cycles(4);
    align();
    cal_start = 1'b1;
    ref_cycles(4);
    cal_start = 1'b0;
    ref_cycles(4);
    trim_hold = 1'b0;
    quiet(Watchdog);
    check(searches == searches_before && trim == held_before && cal_done == done_before,
          "the request was kept");
    close_case("cal_start pulse under trim_hold is discarded",
               $sformatf("%0d searches, code %0d, cal_done %0b", searches - searches_before, trim, cal_done));

    open_case();
    trim_hold = 1'b1;
    ref_cycles(4);
    align();
    cal_start = 1'b1;
    ref_cycles(8);
    trim_hold = 1'b0;
    quiet(Watchdog);
    cal_start = 1'b0;
    check(searches == searches_before && trim == held_before && cal_done == done_before,
          "cal_start held past trim_hold started a search");
    close_case("cal_start rising under trim_hold and held after it falls is discarded",
               $sformatf("%0d searches, code %0d, cal_done %0b", searches - searches_before, trim, cal_done));

    open_case();
    en = 1'b0;
    ref_cycles(8);
    align();
    cal_start = 1'b1;
    ref_cycles(4);
    cal_start = 1'b0;
    ref_cycles(4);
    trim_hold = 1'b1;
    ref_cycles(4);
    trim_hold = 1'b0;
    ref_cycles(4);
    en = 1'b1;
    quiet(Watchdog);
    check(searches == searches_before && trim == held_before && cal_done == done_before,
          "a request waiting for en survived trim_hold");
    close_case("request waiting for en is discarded by trim_hold",
               $sformatf("%0d searches, code %0d, cal_done %0b", searches - searches_before, trim, cal_done));

    // TRIM_HOLD DURING A SEARCH

    // trim_hold passes two flops, and the next edge aborts, so it must rise
    // before the edge two cycles ahead of the storing edge to stop the store.
    storing = (StartCycles + 6 * StepCycles) * RefPeriod;
    for (int step = 0; step < 6; step++) begin
      ring = RingTT;
      pulse_reset();
      held_before = trim;
      done_before = cal_done;
      open_case();
      start_search();
      #((StartCycles + step * StepCycles + 5 + 5 * step) * RefPeriod + 20.0);   // a later tick in each step
      trim_hold = 1'b1;
      ref_cycles(3);
      #1;
      check(!dut.searching && trim == held_before && cal_done == done_before,
            "held code and cal_done not back three edges after trim_hold");
      ref_cycles(Watchdog);
      check(trim == held_before && cal_done == done_before, "the aborted search stored");
      trim_hold = 1'b0;
      ref_cycles(8);
      cal_start = 1'b0;
      quiet(8);
      close_case($sformatf("trim_hold rising in step %0d aborts the search", step + 1),
                 $sformatf("code %0d, cal_done %0b, held %0d/%0b", trim, cal_done, held_before, done_before));
    end

    kept   = 0;
    stored = 0;
    for (int step = -16; step <= 8; step++) begin
      interrupt("trim_hold", storing - 2.0 * RefPeriod + 25.0 * step, storing - 2.0 * RefPeriod);
    end
    interrupt("trim_hold", storing - 2.0 * RefPeriod - 0.001, storing - 2.0 * RefPeriod);
    interrupt("trim_hold", storing - 2.0 * RefPeriod + 0.001, storing - 2.0 * RefPeriod);
    $display("trim_hold near the storing edge: %0d kept the old pair, %0d stored the new one", kept, stored);

    // EN FALLING AT THE STORING EDGE

    // commit takes en_sync one edge ahead of the storing edge, so en must
    // fall before that edge to cancel the store.
    kept   = 0;
    stored = 0;
    for (int step = -60; step <= 30; step++) begin
      interrupt("en", storing + 10.0 * step, storing - RefPeriod);
    end
    for (int step = -2; step <= 2; step++) begin
      interrupt("en", storing - RefPeriod + 0.0005 * step, storing - RefPeriod);
      interrupt("en", storing + 0.0005 * step, storing - RefPeriod);
    end
    $display("en near the storing edge: %0d kept the old pair, %0d stored the new one", kept, stored);

    // REF_CLK STOPPING MID-SEARCH

    // ref_clk is the time base. While it is stopped the search holds, so trim
    // keeps its trial code, and it resumes where it stopped. A stop inside a
    // window lengthens that window, and the reference counts it.
    ring = RingTT;
    vdd  = 1.8;
    temp = 27.0;
    for (int stop_case = 0; stop_case < 3; stop_case++) begin
      int         stop_after;
      logic [5:0] trial_shown;
      int         trim_events;

      pulse_reset();
      case (stop_case)
        0: begin
          stop_after     = StartCycles + 2 * StepCycles + 35;   // after the readback of step 3
          stretched_step = -1;
        end
        1: begin
          stop_after     = StartCycles + 1 * StepCycles + 12;   // inside the window of step 2
          stretched_step = 1;
        end
        default: begin
          stop_after     = StartCycles + 5 * StepCycles + 20;   // inside the window of step 6
          stretched_step = 5;
        end
      endcase
      stretch  = 20000.0;
      expected = expected_search(trim);
      open_case();
      start_search();
      ref_cycles(stop_after);
      #60;
      ref_running = 1'b0;
      trial_shown = trim;
      trim_events = glitches;
      #(stretch);
      check(trim === trial_shown && cal_done === 1'b0 && glitches == trim_events,
            "outputs moved while ref_clk was stopped");
      ref_running = 1'b1;
      wait_end(ended);
      cycles = end_edge - start_edge;
      check(ended && allowed(expected), "outcome outside the reference");
      check(cycles == search_cycles(StartCycles, trim, 1'b0), "edge count of the search changed");
      cal_start = 1'b0;
      close_case($sformatf("ref_clk stopped 20 us after %0d ref cycles", stop_after),
                 $sformatf("trial %0d held while stopped, code %0d, cal_done %0b after %0d ref cycles, reference %s",
                           trial_shown, trim, cal_done, cycles, outcome_text(expected)));
    end
    stretched_step = -1;

    // en falls and rises again while ref_clk is stopped. The held pair must
    // come back at once, and a search stopped mid-way must store nothing. One
    // edge before the storing edge commit still holds en from before the stop,
    // so the first edge after it may store the finished result, and the pair
    // must then be exactly that result.
    for (int stop_case = 0; stop_case < 2; stop_case++) begin
      outcome_t old, fresh;
      int       stop_after;
      string    action;

      calibration("typical ring before the stopped-clock en cases", expected_search(trim), 1'b0);
      ring = RingFF;   // a search would now move the code
      ref_cycles(2);
      old   = single(trim, cal_done);
      fresh = expected_search(trim);
      stop_after = (stop_case == 0) ? StartCycles + 3 * StepCycles + 12
                                    : StartCycles + 6 * StepCycles - 1;
      open_case();
      start_search();
      ref_cycles(stop_after);
      #60;
      ref_running = 1'b0;
      #2000;
      en = 1'b0;
      #1;
      check(allowed(old), "held pair not back at once after en fell");
      #2000;
      en = 1'b1;
      #2000;
      check(allowed(old), "held pair lost after en rose");
      ref_running = 1'b1;
      ref_cycles(Watchdog);
      cal_start = 1'b0;
      check(!dut.searching, "the interrupted search resumed");
      if (stop_case == 0) check(allowed(old), "the interrupted search stored");
      else                check(allowed(old) || allowed(fresh), "stored a pair that is neither old nor the search result");
      if (allowed(old)) action = "nothing stored";
      else              action = "search result stored";
      close_case($sformatf("en low while ref_clk is stopped %0d ref cycles into a search", stop_after),
                 $sformatf("code %0d, cal_done %0b, old %s, search result %s, %s", trim, cal_done,
                           outcome_text(old), outcome_text(fresh), action));
      ring = RingTT;
    end

    // BACKGROUND RE-TRIM

    if (!$value$plusargs("ramp_csv=%s", ramp_path)) ramp_path = "track_ramp.csv";
    ramp_file = $fopen(ramp_path, "w");
    if (ramp_file == 0) begin
      failures++;
      $display("FAIL cannot write the ramp record %s", ramp_path);
    end else begin
      $fdisplay(ramp_file, "ramp,corner,time_us,temp_c,vdd_v,count,code,error_pct");
    end

    ring = RingTT;
    vdd  = 1.8;
    temp = 27.0;
    track = 1'b1;
    ref_cycles(4);

    // steady ring
    search_then_track("typical ring before tracking");
    open_case();
    held_before     = trim;
    windows_before  = windows;
    moves_before    = moves;
    misses_before   = rule_misses + count_misses;
    check_counts    = 1'b1;
    wait_windows(2, ended);
    settled = trim;
    wait_windows(20, seen);
    check_counts = 1'b0;
    check(ended && seen, "tracking windows missing");
    check(trim == settled, "the code moved on a steady ring after its second window");
    check(rule_misses + count_misses == misses_before, "a window broke the tracking rule or the model's count");
    close_case("steady typical ring keeps its code while tracking",
               $sformatf("code %0d after the search, %0d after two windows and %0d after 22, %0d moves",
                         held_before, settled, trim, moves - moves_before));

    // temperature and supply
    track_worst = 0.0;
    for (int corner = 0; corner < 3; corner++) begin
      ramp_case("temperature", corner, corner_worst[corner]);
      if (corner_worst[corner] > track_worst) track_worst = corner_worst[corner];
    end
    supply_worst = 0.0;
    for (int corner = 0; corner < 3; corner++) begin
      ramp_case("supply", corner, worst);
      if (worst > supply_worst) supply_worst = worst;
    end
    ramp_case("steep", RingDrift, steep_worst);
    if (ramp_file != 0) $fclose(ramp_file);

    // TRIM_HOLD AND EN DURING A MOVE

    ring = RingTT;
    vdd  = 1.8;
    temp = 27.0;
    search_then_track("typical ring before the interrupted moves");
    kept   = 0;
    stored = 0;
    trim_hold = 1'b1;
    for (int step = -30; step <= 4; step++) interrupt_move("trim_hold", 25.0 * step, kept, stored);
    interrupt_move("trim_hold", -2.0 * RefPeriod - 0.001, kept, stored);
    interrupt_move("trim_hold", -2.0 * RefPeriod + 0.001, kept, stored);
    $display("trim_hold near a tracking move: %0d kept the code, %0d moved it", kept, stored);
    kept   = 0;
    stored = 0;
    for (int step = -30; step <= 4; step++) interrupt_move("en", 25.0 * step, kept, stored);
    interrupt_move("en", -1.0 * RefPeriod - 0.001, kept, stored);
    interrupt_move("en", -1.0 * RefPeriod + 0.001, kept, stored);
    $display("en near a tracking move: %0d kept the code, %0d moved it", kept, stored);
    trim_hold = 1'b0;
    en        = 1'b1;
    open_case();
    check(split_codes == 0, $sformatf("%0d split codes", split_codes));
    close_case("no split code while trim_hold or en interrupt a move", $sformatf("%0d split codes", split_codes));

    // EN FALLING DURING A WINDOW

    // The fast ring moves the code at every judged window, so a window that
    // en cuts short would show.
    ring = RingTT;
    search_then_track("typical ring before en falls while tracking");
    for (int stop_case = 0; stop_case < 3; stop_case++) begin
      ring = RingFast;
      wait (dut.tracking === 1'b1 && dut.tick == 6'd18);
      held_before = trim;
      done_before = cal_done;
      open_case();
      #40;
      if (stop_case > 0) begin
        ref_running = 1'b0;
        #1000;
      end
      en = 1'b0;
      #1;
      ring = RingTT;
      check(trim === held_before && cal_done === done_before, "outputs moved as en fell");
      if (stop_case > 0) begin
        #20000;
        check(trim === held_before && cal_done === done_before, "outputs moved while ref_clk was stopped");
        if (stop_case == 2) en = 1'b1;   // en back before ref_clk
        ref_running = 1'b1;
      end
      ref_cycles(StepCycles + 4);
      #1;
      check(trim === held_before && cal_done === done_before, "the cut window moved the code");
      if (stop_case < 2) check(dut.tracking === 1'b0, "tracking went on with en low");
      en = 1'b1;
      ref_cycles(8);
      #1;
      check(dut.tracking === 1'b1, "tracking did not resume with en high");
      case (stop_case)
        0:       how = "";
        1:       how = " with ref_clk stopped";
        default: how = " with ref_clk stopped, and rises before it restarts";
      endcase
      close_case({"en falls in a tracking window", how},
                 $sformatf("code %0d, cal_done %0b, tracking %0b", trim, cal_done, dut.tracking));
    end

    // REF_CLK STOPPING IN A WINDOW

    // A stop of 1 us adds 32 counts, so an unflagged window would move the
    // settled code down.
    foreach (stops[i]) begin
      wait_windows(2, seen);
      wait (dut.tracking === 1'b1 && dut.tick == 6'd12);
      held_before = trim;
      done_before = cal_done;
      open_case();
      #40;
      ref_running = 1'b0;
      #(stops[i]);
      ref_running = 1'b1;
      next_window(seen);
      stretched = last_count;
      check(seen, "no window judged after the stop");
      check(!last_whole && last_stall, "the window was not flagged");
      check(trim === held_before && cal_done === done_before, "the stretched window moved the code");
      next_window(seen);
      check(seen && last_whole && !last_stall, "the window after the stop was not counted whole");
      check(trim === held_before && cal_done === done_before, "the window after the stop moved the code");
      close_case($sformatf("ref_clk stopped %0.1f us in a tracking window", stops[i] / 1000.0),
                 $sformatf("code %0d, cal_done %0b, stretched count %0d flagged", trim, cal_done, stretched));
    end

    // CLK32 STOPPING

    // A ring that stops halfway counts about 128, which would move the code up.
    wait (dut.tracking === 1'b1 && dut.tick == 6'd18);
    held_before = trim;
    done_before = cal_done;
    open_case();
    #40 ring_alive = 1'b0;
    next_window(seen);
    check(seen && !last_whole, "the cut window was counted whole");
    check(trim === held_before && cal_done === done_before, "the ring stopping in a window moved the code");
    partial = last_count;
    wait_windows(3, seen);
    check(seen && !last_whole, "a dead window was counted whole");
    check(trim === held_before && cal_done === done_before, "a dead ring moved the code");
    wait (dut.tracking === 1'b1 && dut.tick == 6'd1);
    ring_alive = 1'b1;
    wait_windows(2, seen);
    check(seen && last_whole, "the revived ring was not counted");
    close_case("clk32 stopping in a tracking window and staying dead for three more",
               $sformatf("code %0d, cal_done %0b, count %0d in the cut window", trim, cal_done, partial));

    // CAL_START DURING TRACKING

    ring = RingSS;
    vdd  = 1.8;
    temp = 27.0;
    wait (dut.tracking === 1'b1 && dut.tick == 6'd20);
    searches_before = searches;
    search_then_track("cal_start in a tracking window");
    open_case();
    check(searches == searches_before + 1, "not one search");
    wait_windows(2, seen);
    check(seen, "no tracking windows after the search");
    close_case("cal_start during tracking: a full search, then tracking again",
               $sformatf("%0d search, code %0d, cal_done %0b", searches - searches_before, trim, cal_done));

    // END CODES

    // The top ring climbs to 63 and reads 252 there, inside 250 to 262, so
    // cal_done stays high. The slow ring then reads far below. The bottom
    // ring does the same at code 0 with 260.5 counts, then the fast ring.
    ring = RingTT;
    for (int side = 0; side < 2; side++) begin
      int   end_code, in_ring, out_ring;
      real  end_cycles;

      end_code = side == 0 ? 63 : 0;
      in_ring  = side == 0 ? RingTop : RingBottom;
      out_ring = side == 0 ? RingSlow : RingFast;
      ring = RingTT;
      search_then_track($sformatf("typical ring before the climb to code %0d", end_code));
      ring = in_ring;
      end_cycles = window_cycles(end_code, WindowCycles * RefPeriod);
      if ((side == 0 && (end_cycles < count_low + 0.05 || end_cycles > BandLow - 0.05)) ||
          (side == 1 && (end_cycles < BandHigh + 1.05 || end_cycles > count_high - 0.05))) begin
        failures++;
        $display("FAIL code %0d: the scaled model gives %0.3f cycles, outside the band it must test", end_code,
                 end_cycles);
      end
      open_case();
      fork : climb
        wait (trim == end_code);
        ref_cycles(70 * StepCycles);
      join_any
      disable climb;
      check(trim == end_code, "the end code was not reached");
      check_counts = 1'b1;
      wait_windows(6, seen);
      check_counts = 1'b0;
      check(seen && trim == end_code && cal_done === 1'b1 && dut.tracking === 1'b1,
            "the end code in range did not hold with cal_done high");
      close_case($sformatf("code %0d with %0.2f counts holds cal_done high", end_code, end_cycles),
                 $sformatf("code %0d, cal_done %0b, count %0d", trim, cal_done, last_count));

      open_case();
      ring = out_ring;
      wait_windows(2, seen);
      check(trim == end_code && cal_done === 1'b0, "cal_done did not fall");
      check(last_count < count_low || last_count > count_high, "the count was in range");
      ref_cycles(StepCycles + 4);
      check(dut.tracking === 1'b0, "tracking went on with cal_done low");
      check(trim == end_code && cal_done === 1'b0, "the code left the end with cal_done low");
      close_case($sformatf("code %0d with the count out of range drops cal_done", end_code),
                 $sformatf("code %0d, cal_done %0b, count %0d", trim, cal_done, last_count));
    end

    // TRACK LOW AND RESET

    ring = RingTT;
    search_then_track("typical ring before track falls");
    open_case();
    ring  = RingFast;
    held_before = trim;
    track = 1'b0;
    ref_cycles(3 * StepCycles);
    check(trim === held_before && dut.tracking === 1'b0, "tracking went on with track low");
    track = 1'b1;
    wait_windows(1, seen);
    check(seen && trim === held_before - 6'd1, "tracking did not resume with track high");
    close_case("track low stops tracking and high resumes it", $sformatf("code %0d from %0d", trim, held_before));

    open_case();
    pulse_reset();
    ref_cycles(3 * StepCycles);
    check(trim === 6'd32 && cal_done === 1'b0 && dut.tracking === 1'b0, "tracking after reset");
    close_case("reset during tracking gives code 32 with cal_done low and no tracking",
               $sformatf("code %0d, cal_done %0b", trim, cal_done));
    ring  = RingTT;
    track = 1'b0;

    // TRACKING FIGURES

    $display("track_err_pct = %0.3f", track_worst);
    foreach (corner_worst[corner]) $display("track_err_%s_pct = %0.3f", corner_names[corner], corner_worst[corner]);
    $display("supply_track_err_pct = %0.3f", supply_worst);
    $display("steep_track_err_pct = %0.3f", steep_worst);
    $display("track_windows = %0d", windows);
    $display("track_rule_misses = %0d", rule_misses + count_misses);

    // SUMMARY

    failures += reset_test.failures;
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_test.unknowns);
    $finish;
  end

  // A hung bench prints no figures.
  initial begin
    #200_000_000;
    $fatal(1, "tb_guevo_logic did not finish");
  end

  guevo_reset_test reset_test ();

endmodule

`default_nettype wire
