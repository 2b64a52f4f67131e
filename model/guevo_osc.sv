// Real-number model of the Guevo ring's clk32 frequency against trim code, supply and temperature.

`default_nettype none
`timescale 1ns / 1ps

module guevo_osc #(
  parameter string CORNER = "tt",
  parameter real   SCALE  = 1.0    // moves the whole curve, for range-end cases
) (
  input  wire        en,
  input  wire  [5:0] trim,
  input  real        vdd,          // V
  input  real        temp,         // C
  output logic       clk32
);

  `include "guevo_osc_params.svh"

  localparam int Corner = (CORNER == "ss") ? SS : (CORNER == "ff") ? FF : TT;

  // f = f0 ((80 + code) / (80 + c0))^alpha (1 + s_v (vdd - v0)) (1 + s_t (temp - t0))
  function automatic real frequency(input logic [5:0] code, input real supply, input real celsius);
    load_params(Corner);
    return SCALE * f0 * ((80.0 + code) / (80.0 + c0)) ** alpha
         * (1.0 + s_v * (supply - v0)) * (1.0 + s_t * (celsius - t0));
  endfunction

  real half_period_ns;

  initial clk32 = 1'b0;

  // The half period is taken at each edge, so a code change acts within one
  // cycle, as the ring's rail does within a few.
  always begin
    if (!en) begin
      clk32 = 1'b0;
      @(posedge en);
    end else begin
      half_period_ns = 0.5e9 / frequency(trim, vdd, temp);
      #(half_period_ns) clk32 = ~clk32;
    end
  end

endmodule

`default_nettype wire
