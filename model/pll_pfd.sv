// Tri-state phase-frequency detector
`timescale 1ps/1fs

module pll_pfd (
  input  logic ref_clk,
  input  logic fb,
  output logic up,
  output logic dn
);

  import pll_params::*;

  real reset_ps;
  realtime both_since;
  bit ready = 1'b0;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    wait (pll_params::loaded);
    reset_ps = picoseconds("pfd_reset_s");
    if (!(reset_ps > 0.0)) $fatal(1, "model parameters: pfd_reset_s must be positive, not %g s", reset_ps * 1e-12);
    ready = 1'b1;
  end

  always @(posedge ref_clk) if (ready) up = 1'b1;
  always @(posedge fb) if (ready) dn = 1'b1;

  // reset once both are high
  initial forever begin
    wait (up && dn);
    both_since = $realtime;
    #(reset_ps);
    up = 1'b0;
    dn = 1'b0;
  end

  // overlap check, which also catches a reset that never comes
  wire both = up & dn;

  always @(posedge both) begin
    realtime rise;
    rise = $realtime;
    #(2.0 * reset_ps);
    if (both === 1'b1 && both_since == rise)
      assertion($sformatf("up and dn still both high %0.1f ps after they rose, over twice the reset delay",
                          $realtime - rise), $realtime);
  end

endmodule
