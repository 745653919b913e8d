// Beta-multiplier bias with its start-up time
`timescale 1ps/1fs

module pll_bias (
  input  logic bias_en,
  output logic bias_ok
);

  import pll_params::*;

  real start_ps;

  // A start that is dropped before it completes begins again at the next rise.
  initial begin
    bias_ok = 1'b0;
    wait (pll_params::loaded);
    start_ps = picoseconds("bias_start_s");
    forever begin
      bias_ok = 1'b0;
      wait (bias_en === 1'b1);
      fork
        #(start_ps) bias_ok = 1'b1;
        @(bias_en);
      join_any
      disable fork;
      if (bias_ok) wait (bias_en !== 1'b1);
    end
  end

endmodule
