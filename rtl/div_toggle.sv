// Sees a stopped div_clk from the reference side.
// A toggle that changes on every second div_clk edge is synchronised to ref_clk, and stopped is
// asserted while the synchronised toggle has read the same at STILL_SAMPLES reference edges in a
// row. In lock div_clk's edge sits on ref_clk's, so a toggle that changed on every edge could be
// caught on the same side of each change and read still. Changing on every second edge keeps each
// value for two reference cycles, which leaves at most three equal samples in lock.
module div_toggle #(
  parameter int STILL_SAMPLES = 4
) (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic div_clk,
  input  logic div_rst_n,
  output logic stopped
);

  logic [1:0] edges;
  logic       toggle_ref;
  logic       toggle_last;
  logic [1:0] still;

  // divided-clock side
  always_ff @(posedge div_clk or negedge div_rst_n)
    if (!div_rst_n)
      edges <= '0;
    else
      edges <= edges + 2'd1;

  // reference side
  sync_2ff toggle_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(edges[1]), .q(toggle_ref));

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      toggle_last <= 1'b0;
      still       <= '0;
    end else begin
      toggle_last <= toggle_ref;
      if (toggle_ref != toggle_last)
        still <= '0;
      else if (still != 2'(STILL_SAMPLES - 2))
        still <= still + 2'd1;
    end

  assign stopped = toggle_ref == toggle_last && still == 2'(STILL_SAMPLES - 2);

endmodule
