// Successive-approximation trim search and background re-trim for the Guevo ring oscillator.

`default_nettype none

module guevo_cal (
  input  logic       ref_clk,
  input  logic       clk32,
  input  logic       rst_n,
  input  logic       en,
  input  logic       cal_start,
  input  logic       trim_hold,
  input  logic       track,
  output logic [5:0] trim,
  output logic       cal_done
);

  localparam logic [5:0] ResetCode   = 6'd32;
  localparam logic [5:0] FirstProbe  = 6'b100000;
  localparam logic [5:0] WindowOpen  = 6'd2;
  localparam logic [5:0] WindowClose = 6'd34;   // 32 ref periods after opening
  localparam logic [5:0] StepLength  = 6'd36;
  localparam logic [9:0] CountTarget = 10'd256;  // 32 MHz over 8 us

  // A count N over the 8 us window puts clk32 strictly between (N - 1) and
  // (N + 1) cycles per window, so only counts of 250 to 262 prove the code
  // within 3% of 32 MHz (31.125 to 32.875 MHz).
  localparam logic [9:0] CountLow    = 10'd250;
  localparam logic [9:0] CountHigh   = 10'd262;

  // Tracking keeps the held code while its count lies in 254 to 258. A trim
  // step is at most 3.84 counts, so a steady ring cannot toggle between two
  // codes.
  localparam logic [9:0] BandLow     = 10'd254;
  localparam logic [9:0] BandHigh    = 10'd258;

  // clk32 cycles without a ref_clk change that flag a window
  localparam logic [3:0] StallLimit  = 4'd15;

  function automatic logic [9:0] binary_to_gray(input logic [9:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [9:0] gray_to_binary(input logic [9:0] gray);
    logic [9:0] value;
    value[9] = gray[9];
    for (int i = 8; i >= 0; i--) begin
      value[i] = value[i + 1] ^ gray[i];
    end
    return value;
  endfunction

  // REF_CLK DOMAIN REGISTERS

  logic       en_meta, en_sync, commit;
  logic       start_meta, start_sync, start_last;
  logic       hold_meta, hold_sync;
  logic       track_meta, track_sync;
  logic [9:0] gray_meta, gray_sync;
  logic       active_meta, active_sync;
  logic       whole_meta, whole_sync;

  logic       request,     request_next;
  logic       searching,   searching_next;
  logic       tracking,    tracking_next;
  logic       busy,        busy_next;
  logic [5:0] tick,        tick_next;
  logic [5:0] probe,       probe_next;
  logic [5:0] trial,       trial_next;
  logic       window,      window_next;
  logic       count_clear, count_clear_next;
  logic       dead,        dead_next;
  logic [9:0] best_count,  best_count_next;
  logic [5:0] held,        held_next;
  logic       done,        done_next;

  // CLK32 DOMAIN REGISTERS

  logic       window_meta, window_sync;
  logic [9:0] count32,  count32_next;
  logic [9:0] gray32,   gray32_next;
  logic       active32, active32_next;
  logic       whole32,  whole32_next;
  logic       ref_meta, ref_sync, ref_last;
  logic [3:0] quiet32,  quiet32_next;
  logic       stall32,  stall32_next;

  // INPUT SYNCHRONISERS

  logic en_clear_n;
  assign en_clear_n = rst_n & en;

  // en low clears this pair at once, so a short en pulse is seen even
  // while ref_clk is stopped.
  always_ff @(posedge ref_clk or negedge en_clear_n) begin
    if (!en_clear_n) {en_sync, en_meta} <= 2'b00;
    else             {en_sync, en_meta} <= {en_meta, 1'b1};
  end

  // commit is the only register that samples en_sync as it falls. Every
  // write of the held code and cal_done waits for it, so en falling at a
  // storing edge can cancel a write but never split one.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) commit <= 1'b0;
    else        commit <= en_sync;
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      {start_last, start_sync, start_meta} <= 3'b000;
      {hold_sync, hold_meta}               <= 2'b00;
      {track_sync, track_meta}             <= 2'b00;
    end else begin
      {start_last, start_sync, start_meta} <= {start_sync, start_meta, cal_start};
      {hold_sync, hold_meta}               <= {hold_meta, trim_hold};
      {track_sync, track_meta}             <= {track_meta, track};
    end
  end

  // COUNT READBACK

  // The first stage samples on the falling edge, half a period after the
  // window closes. The counter has stopped by then for any ring above
  // 16 MHz, and the decision still fits in the 36th cycle of the step.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta   <= '0;
      active_meta <= 1'b0;
      whole_meta  <= 1'b0;
    end else begin
      gray_meta   <= gray32;
      active_meta <= active32;
      whole_meta  <= whole32;
    end
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_sync   <= '0;
      active_sync <= 1'b0;
      whole_sync  <= 1'b0;
    end else begin
      gray_sync   <= gray_meta;
      active_sync <= active_meta;
      whole_sync  <= whole_meta;
    end
  end

  logic [9:0] count;
  assign count = gray_to_binary(gray_sync);

  // SEARCH DECISIONS

  logic       rise, serve, abort, decide, bottom, finish, keep, dead_ring, in_range;
  logic [5:0] decided;
  logic [9:0] code_count;

  // A search that rejects every bit ends with a seventh step on code 0
  // (probe all zero), because the sixth step counted code 1, not code 0.
  assign rise       = start_sync & ~start_last;
  assign serve      = (request | rise) & commit & ~hold_sync & ~searching;
  assign abort      = searching & (~commit | hold_sync);
  assign decide     = searching & ~abort & (tick == StepLength);
  assign bottom     = probe == '0;
  assign keep       = count <= CountTarget;
  assign decided    = keep ? trial : trial & ~probe;
  assign finish     = decide & (bottom | (probe[0] & decided != '0));
  assign code_count = (keep | bottom | tracking) ? count : best_count;
  assign dead_ring  = dead | ~active_sync;
  assign in_range   = code_count >= CountLow && code_count <= CountHigh;

  // TRACKING DECISIONS

  logic follow, resume, leave, judge, faster, slower, step_down, step_up, lost;

  // trim_hold and en reach every write through hold_sync and commit, both
  // registered on ref_clk, so a move is written whole or not at all. The
  // third ref_clk edge after trim_hold rises, and the second after en falls,
  // are the first that cannot write. whole_sync low (a flagged, cut or dead
  // window) moves nothing.
  assign follow    = done & commit & track_sync & ~hold_sync;
  assign resume    = follow & ~searching & ~tracking & ~serve;
  assign leave     = tracking & ~follow;
  assign judge     = tracking & follow & ~serve & (tick == StepLength) & whole_sync;
  assign faster    = count > BandHigh;
  assign slower    = count < BandLow;
  assign step_down = judge & faster & (held != '0);
  assign step_up   = judge & slower & (held != '1);
  assign lost      = judge & ~in_range & ((faster & held == '0) | (slower & held == '1));

  // START REQUEST

  // Requests wait for en, but trim_hold discards them.
  assign request_next = (request | rise) & ~hold_sync & ~searching & ~serve;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) request <= 1'b0;
    else        request <= request_next;
  end

  // SEARCH STATE

  always_comb begin
    searching_next   = searching;
    tracking_next    = tracking;
    tick_next        = tick;
    probe_next       = probe;
    trial_next       = trial;
    window_next      = window;
    count_clear_next = count_clear;
    dead_next        = dead;
    best_count_next  = best_count;

    if (abort) begin
      searching_next   = 1'b0;
      window_next      = 1'b0;
      count_clear_next = 1'b1;
    end else if (serve) begin
      searching_next   = 1'b1;
      tracking_next    = 1'b0;
      tick_next        = 6'd1;
      probe_next       = FirstProbe;
      trial_next       = FirstProbe;
      window_next      = 1'b0;
      count_clear_next = 1'b1;
      dead_next        = 1'b0;
      best_count_next  = '0;
    end else if (leave) begin
      tracking_next    = 1'b0;
      window_next      = 1'b0;
      count_clear_next = 1'b1;
    end else if (resume) begin
      tracking_next    = 1'b1;
      tick_next        = 6'd1;
      window_next      = 1'b0;
      count_clear_next = 1'b1;
    end else if (decide) begin
      tick_next        = 6'd1;
      count_clear_next = 1'b1;
      dead_next        = dead_ring;
      if (keep) best_count_next = count;
      if (finish) begin
        searching_next = 1'b0;
        trial_next     = decided;
      end else begin
        probe_next = probe >> 1;
        trial_next = decided | (probe >> 1);
      end
    end else if (tracking & (tick == StepLength)) begin
      tick_next        = 6'd1;
      count_clear_next = 1'b1;
    end else if (searching | tracking) begin
      tick_next = tick + 6'd1;
      if (tick == 6'd1)        count_clear_next = 1'b0;
      if (tick == WindowOpen)  window_next      = 1'b1;
      if (tick == WindowClose) window_next      = 1'b0;
    end
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      searching   <= 1'b0;
      tracking    <= 1'b0;
      tick        <= '0;
      probe       <= '0;
      trial       <= '0;
      window      <= 1'b0;
      count_clear <= 1'b1;
      dead        <= 1'b0;
      best_count  <= '0;
    end else begin
      searching   <= searching_next;
      tracking    <= tracking_next;
      tick        <= tick_next;
      probe       <= probe_next;
      trial       <= trial_next;
      window      <= window_next;
      count_clear <= count_clear_next;
      dead        <= dead_next;
      best_count  <= best_count_next;
    end
  end

  // SEARCH FLAG

  // en low clears the flag for the trim output without ref_clk, and only a
  // new search sets it again.
  assign busy_next = serve | (busy & searching & ~abort & ~finish);

  always_ff @(posedge ref_clk or negedge en_clear_n) begin
    if (!en_clear_n) busy <= 1'b0;
    else             busy <= busy_next;
  end

  // HELD CODE

  // A ring out of range at either end still stores its end code, the best it
  // can do, with cal_done low. Only a ring that never toggled keeps the old
  // code. Tracking moves the code by one a window, and drops cal_done only
  // where an end code stops the move.
  always_comb begin
    held_next = held;
    done_next = done;
    if (finish) begin
      if (!dead_ring) held_next = decided;
      done_next = ~dead_ring & in_range;
    end else if (step_down | step_up) begin
      held_next = held + {{5{step_down}}, 1'b1};
    end else if (lost) begin
      done_next = 1'b0;
    end
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      held <= ResetCode;
      done <= 1'b0;
    end else begin
      held <= held_next;
      done <= done_next;
    end
  end

  // OUTPUTS

  // searching is redundant in the select, but it lets rst_n alone define
  // trim in simulation, where en_clear_n sees no edge if en starts low.
  logic show_trial;
  assign show_trial = busy & searching;

  assign trim     = show_trial ? trial : held;
  assign cal_done = done & ~show_trial;

  // RING CYCLE COUNTER

  always_ff @(posedge clk32 or negedge rst_n) begin
    if (!rst_n) {window_sync, window_meta} <= 2'b00;
    else        {window_sync, window_meta} <= {window_meta, window};
  end

  // REF_CLK WATCHDOG

  // A ref_clk level held for 16 clk32 cycles inside the window sets stall32
  // until the next clear. ref_clk changes every four cycles at 32 MHz.
  always_ff @(posedge clk32 or negedge rst_n) begin
    if (!rst_n) {ref_last, ref_sync, ref_meta} <= 3'b000;
    else        {ref_last, ref_sync, ref_meta} <= {ref_sync, ref_meta, ref_clk};
  end

  // COUNTER NEXT STATE

  // whole32 rises at the first clk32 edge after the window closes, unless
  // the watchdog flagged the window, so a ring that stops inside the window
  // never sets it. It samples window without a synchroniser, to be set
  // within one ring period, because the ref_clk domain reads it half a
  // period after the close. A metastable sample settles long before that,
  // and the flag is sticky, so the next edge sets it.
  always_comb begin
    count32_next  = count32;
    gray32_next   = gray32;
    active32_next = active32;
    whole32_next  = whole32 | (active32 & ~window & ~stall32);
    quiet32_next  = (ref_sync != ref_last) ? '0 : quiet32 + {3'b000, quiet32 != StallLimit};
    stall32_next  = stall32 | (window_sync & ref_sync == ref_last & quiet32 == StallLimit);
    if (window_sync) begin
      active32_next = 1'b1;
      if (count32 != '1) begin
        count32_next = count32 + 10'd1;
        gray32_next  = binary_to_gray(count32 + 10'd1);
      end
    end
  end

  // count_clear is an asynchronous clear from the ref_clk domain, so a
  // stopped ring reads 0 rather than a stale count. It is released one ref
  // period before the window opens, while the counter is idle.
  always_ff @(posedge clk32 or posedge count_clear) begin
    if (count_clear) begin
      count32  <= '0;
      gray32   <= '0;
      active32 <= 1'b0;
      whole32  <= 1'b0;
      quiet32  <= '0;
      stall32  <= 1'b0;
    end else begin
      count32  <= count32_next;
      gray32   <= gray32_next;
      active32 <= active32_next;
      whole32  <= whole32_next;
      quiet32  <= quiet32_next;
      stall32  <= stall32_next;
    end
  end

endmodule

`default_nettype wire
