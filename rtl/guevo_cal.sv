// Successive-approximation trim search for the Guevo ring oscillator.

module guevo_cal (
  input  logic       ref_clk,
  input  logic       clk32,
  input  logic       rst_n,
  input  logic       en,
  input  logic       cal_start,
  input  logic       trim_hold,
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

  function automatic logic [9:0] binary_to_gray(input logic [9:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [9:0] gray_to_binary(input logic [9:0] gray);
    logic [9:0] value;
    value[9] = gray[9];
    for (int i = 8; i >= 0; i--) value[i] = value[i + 1] ^ gray[i];
    return value;
  endfunction

  // REF_CLK DOMAIN REGISTERS

  logic       en_meta, en_sync, commit;
  logic       start_meta, start_sync, start_last;
  logic       hold_meta, hold_sync;
  logic [9:0] gray_meta, gray_sync;
  logic       active_meta, active_sync;

  logic       request;
  logic       searching;
  logic       busy;
  logic [5:0] tick;
  logic [5:0] probe;
  logic [5:0] trial;
  logic       window;
  logic       count_clear;
  logic       dead;
  logic [9:0] best_count;
  logic [5:0] held;
  logic       done;

  // CLK32 DOMAIN REGISTERS

  logic       window_meta, window_sync;
  logic [9:0] count32;
  logic [9:0] gray32;
  logic       active32;

  // INPUT SYNCHRONISERS

  logic en_clear_n;
  assign en_clear_n = rst_n & en;

  // en low clears this pair at once, so a short en pulse is seen even
  // while ref_clk is stopped.
  always_ff @(posedge ref_clk or negedge en_clear_n)
    if (!en_clear_n) {en_sync, en_meta} <= 2'b00;
    else             {en_sync, en_meta} <= {en_meta, 1'b1};

  // The only register that samples en_sync as it falls. Every write of the
  // held code and cal_done waits for it, so en falling at a storing edge can
  // cancel a write but never split one.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) commit <= 1'b0;
    else        commit <= en_sync;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      {start_last, start_sync, start_meta} <= 3'b000;
      {hold_sync, hold_meta}               <= 2'b00;
    end else begin
      {start_last, start_sync, start_meta} <= {start_sync, start_meta, cal_start};
      {hold_sync, hold_meta}               <= {hold_meta, trim_hold};
    end

  // COUNT READBACK

  // The first stage samples on the falling edge, half a period after the
  // window closes. The counter has stopped by then for any ring above 16 MHz,
  // and the decision still fits in the step's 36th cycle.
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta   <= '0;
      active_meta <= 1'b0;
    end else begin
      gray_meta   <= gray32;
      active_meta <= active32;
    end

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      gray_sync   <= '0;
      active_sync <= 1'b0;
    end else begin
      gray_sync   <= gray_meta;
      active_sync <= active_meta;
    end

  logic [9:0] count;
  assign count = gray_to_binary(gray_sync);

  // SEARCH CONTROL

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
  assign code_count = (keep | bottom) ? count : best_count;
  assign dead_ring  = dead | ~active_sync;
  assign in_range   = code_count >= CountLow && code_count <= CountHigh;

  // Requests wait for en, but trim_hold discards them.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) request <= 1'b0;
    else        request <= (request | rise) & ~hold_sync & ~searching & ~serve;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      searching   <= 1'b0;
      tick        <= '0;
      probe       <= '0;
      trial       <= '0;
      window      <= 1'b0;
      count_clear <= 1'b1;
      dead        <= 1'b0;
      best_count  <= '0;
    end else if (abort) begin
      searching   <= 1'b0;
      window      <= 1'b0;
      count_clear <= 1'b1;
    end else if (serve) begin
      searching   <= 1'b1;
      tick        <= 6'd1;
      probe       <= FirstProbe;
      trial       <= FirstProbe;
      window      <= 1'b0;
      count_clear <= 1'b1;
      dead        <= 1'b0;
      best_count  <= '0;
    end else if (decide) begin
      tick        <= 6'd1;
      count_clear <= 1'b1;
      dead        <= dead_ring;
      if (keep) best_count <= count;
      if (finish) begin
        searching <= 1'b0;
        trial     <= decided;
      end else begin
        probe <= probe >> 1;
        trial <= decided | (probe >> 1);
      end
    end else if (searching) begin
      tick <= tick + 6'd1;
      if (tick == 6'd1)        count_clear <= 1'b0;
      if (tick == WindowOpen)  window      <= 1'b1;
      if (tick == WindowClose) window      <= 1'b0;
    end

  // Search flag for the trim output. en low clears it without ref_clk, and
  // it is set again only by a new search.
  always_ff @(posedge ref_clk or negedge en_clear_n)
    if (!en_clear_n) busy <= 1'b0;
    else             busy <= serve | (busy & searching & ~abort & ~finish);

  // HELD CODE

  // A ring out of range at either end still stores its end code, the best it
  // can do, with cal_done low. Only a ring that never toggled keeps the old
  // code.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      held <= ResetCode;
      done <= 1'b0;
    end else if (finish) begin
      if (!dead_ring) held <= decided;
      done <= ~dead_ring & in_range;
    end

  // searching is redundant in the select, but it lets rst_n alone define
  // trim in simulation, where en_clear_n sees no edge if en starts low.
  logic show_trial;
  assign show_trial = busy & searching;

  assign trim     = show_trial ? trial : held;
  assign cal_done = done & ~show_trial;

  // RING CYCLE COUNTER

  always_ff @(posedge clk32 or negedge rst_n)
    if (!rst_n) {window_sync, window_meta} <= 2'b00;
    else        {window_sync, window_meta} <= {window_meta, window};

  // count_clear is an asynchronous clear from the ref_clk domain, so a
  // stopped ring reads 0 rather than a stale count. It is released one ref
  // period before the window opens, while the counter is idle.
  always_ff @(posedge clk32 or posedge count_clear)
    if (count_clear) begin
      count32  <= '0;
      gray32   <= '0;
      active32 <= 1'b0;
    end else if (window_sync) begin
      active32 <= 1'b1;
      if (count32 != '1) begin
        count32 <= count32 + 10'd1;
        gray32  <= binary_to_gray(count32 + 10'd1);
      end
    end

endmodule
