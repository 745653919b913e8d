// Beta-multiplier bias with its start-up time
`timescale 1ps/1fs

module pll_bias (
  input  logic bias_en,
  output logic bias_ok
);

  import pll_params::*;

  real start_ps;
  int starts = 0;

  initial bias_ok = 1'b0;

  always @(bias_en) begin
    if (bias_en !== 1'b1) bias_ok = 1'b0;
    else starts++;
  end

  // A start that is dropped and raised again within the start-up time begins again.
  initial begin
    int start;
    wait (pll_params::loaded);
    start_ps = picoseconds("bias_start_s");
    forever begin
      wait (bias_en === 1'b1);
      start = starts;
      #(start_ps);
      if (bias_en === 1'b1 && starts == start) begin
        bias_ok = 1'b1;
        wait (bias_en !== 1'b1);
      end
    end
  end

endmodule
