// Output buffer into the sampler load
`timescale 1ps/1fs

module pll_obuf (
  input  logic ck,
  output logic clk_out
);

  real delay_ps = 0.0;

  initial begin
    wait (pll_params::loaded);
    delay_ps = pll_params::picoseconds("obuf_delay_s");
  end

  pll_delay line (.in(ck), .delay_ps(delay_ps), .out(clk_out));

endmodule
