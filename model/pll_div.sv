// Ripple divide-by-16 with the retimed feedback edge
`timescale 1ps/1fs

module pll_div (
  input  logic       ck,
  input  logic       div_dead,
  output logic [3:0] q,
  output logic       fb,
  output logic       div_clk
);

  import pll_params::*;

  real delay_ps = 0.0;
  logic first_half;
  logic retimed;

  initial begin
    q = 4'd8;
    first_half = 1'b0;
    wait (pll_params::loaded);
    delay_ps = picoseconds("div_delay_s");
  end

  // fb rises after the edge that wraps the count to 0, so one feedback cycle is 16 oscillator cycles
  always @(posedge ck) begin
    q = q + 4'd1;
    first_half = ~q[3];
  end

  pll_delay retimer (.in(first_half), .delay_ps(delay_ps), .out(retimed));

  assign fb = retimed & (div_dead !== 1'b1);
  assign div_clk = fb;

endmodule
