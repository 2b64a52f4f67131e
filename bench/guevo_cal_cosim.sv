// d_cosim wrapper of the calibration logic, with a preset for the sixth search step.

module guevo_cal_cosim (
  // vlnggen reorders separate ports, so the pins travel as two vectors
  input  logic [21:0] din,   // {preset, seed[4:0], trim_hold, cal_start, en, rst_n, clk32, ref_clk, best[9:0]}
  output logic [17:0] dout   // {searching, cal_done, trim[5:0], count[9:0]}
);

  // The netlist's first pin is the vector's top bit, and pins that a netlist
  // leaves out read 0. The bits added last therefore sit at the bottom, so an
  // instance with the first twelve inputs and eight outputs still works.
  logic       preset;
  logic [4:0] seed;
  logic [9:0] best;

  assign preset = din[21];
  assign seed   = din[20:16];
  assign best   = din[9:0];

  guevo_cal dut (
    .ref_clk  (din[10]),
    .clk32    (din[11]),
    .rst_n    (din[12]),
    .en       (din[13]),
    .cal_start(din[14]),
    .trim_hold(din[15]),
    .track    (1'b0),
    .trim     (dout[15:10]),
    .cal_done (dout[16])
  );

  assign dout[17] = dut.show_trial;

  // COUNT READBACK

  function automatic logic [9:0] gray_to_binary(input logic [9:0] gray);
    logic [9:0] value;
    value[9] = gray[9];
    for (int i = 8; i >= 0; i--) value[i] = value[i + 1] ^ gray[i];
    return value;
  endfunction

  assign dout[9:0] = gray_to_binary(dut.gray_sync);

  // SIXTH-STEP PRESET

  // While preset is high the search is held at the start of its sixth step,
  // with the five upper bits from seed, bit 0 on trial, and best as the count
  // kept at the fifth step's code. That count decides cal_done if the sixth
  // step drops bit 0. The window opens on the second ref_clk edge after
  // preset falls. en must have been high for three ref_clk edges, or the
  // search aborts at once.
  always @(preset or seed or best)
    if (preset) begin
      force dut.searching   = 1'b1;
      force dut.busy        = 1'b1;
      force dut.tick        = 6'd1;
      force dut.probe       = 6'b000001;
      force dut.trial       = {seed, 1'b1};
      force dut.window      = 1'b0;
      force dut.count_clear = 1'b1;
      force dut.dead        = 1'b0;
      force dut.best_count  = best;
    end else begin
      release dut.searching;
      release dut.busy;
      release dut.tick;
      release dut.probe;
      release dut.trial;
      release dut.window;
      release dut.count_clear;
      release dut.dead;
      release dut.best_count;
    end

endmodule
