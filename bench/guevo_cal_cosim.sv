module guevo_cal_cosim (
  // vlnggen reorders separate ports, so the pins travel as two vectors
  input  logic [11:0] din,   // {preset, seed[4:0], trim_hold, cal_start, en, rst_n, clk32, ref_clk}
  output logic [7:0]  dout   // {searching, cal_done, trim[5:0]}
);

  logic       preset;
  logic [4:0] seed;

  assign preset = din[11];
  assign seed   = din[10:6];

  guevo_cal dut (
    .ref_clk  (din[0]),
    .clk32    (din[1]),
    .rst_n    (din[2]),
    .en       (din[3]),
    .cal_start(din[4]),
    .trim_hold(din[5]),
    .trim     (dout[5:0]),
    .cal_done (dout[6])
  );

  assign dout[7] = dut.show_trial;

  // SIXTH-STEP PRESET

  // While preset is high the search is held at the start of its sixth step,
  // with the five upper bits from seed and bit 0 on trial. The window opens
  // on the second ref_clk edge after preset falls. en must have been high
  // for three ref_clk edges, or the search aborts at once.
  always @(preset or seed)
    if (preset) begin
      force dut.searching   = 1'b1;
      force dut.busy        = 1'b1;
      force dut.tick        = 6'd1;
      force dut.probe       = 6'b000001;
      force dut.trial       = {seed, 1'b1};
      force dut.window      = 1'b0;
      force dut.count_clear = 1'b1;
      force dut.dead        = 1'b0;
    end else begin
      release dut.searching;
      release dut.busy;
      release dut.tick;
      release dut.probe;
      release dut.trial;
      release dut.window;
      release dut.count_clear;
      release dut.dead;
    end

endmodule
