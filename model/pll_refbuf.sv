// Reference receiver
`timescale 1ps/1fs

module pll_refbuf (
  input  logic ref_in,
  output logic ref_clk
);

  real delay_ps = 0.0;

  initial begin
    wait (pll_params::loaded);
    delay_ps = pll_params::picoseconds("refbuf_delay_s");
  end

  pll_delay line (.in(ref_in), .delay_ps(delay_ps), .out(ref_clk));

endmodule
