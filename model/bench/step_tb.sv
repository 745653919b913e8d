// Model step run: the analog blocks alone from a given state, the logic replaced by fixed codes
`timescale 1ps/1fs

module step_tb;

  import pll_params::*;

  string params = "model_params.txt";
  string edges_file = "reference_edges.txt";
  int band_code = 0;
  int pump_step = 0;
  real start_vctrl = 0.85;
  real start_c1 = 0.85;
  real start_ps = 0.0;
  int start_count = 8;
  real error = 0.0;

  logic ref_in = 1'b0;
  logic ref_clk, fb, div_clk, up, dn, ck, sample, sampled;
  logic [3:0] q;
  logic vco_en = 1'b0;
  logic [3:0] band;
  logic [1:0] icp;
  real current, preset_g, preset_v, vctrl, vc1;
  realtime edges[$];

  assign band = band_code[3:0];
  assign icp = pump_step[1:0];

  pll_refbuf receiver (.ref_in(ref_in), .ref_clk(ref_clk));
  pll_pfd detector (.ref_clk(ref_clk), .fb(fb), .up(up), .dn(dn));
  pll_cp pump (
    .up(up), .dn(dn), .icp(icp), .cp_en(1'b1), .preset(1'b0), .preset_lo(1'b0), .preset_hi(1'b0), .bias_ok(1'b1),
    .hold(1'b0), .current(current), .preset_g(preset_g), .preset_v(preset_v)
  );
  pll_lf filter (
    .current(current), .preset_g(0.0), .preset_v(0.0), .sample(sample), .lock(1'b0), .sampled(sampled),
    .vctrl(vctrl), .vc1(vc1)
  );
  pll_vco oscillator (
    .band(band), .vco_en(vco_en), .bias_ok(1'b1), .osc_error(error), .vctrl(vctrl), .sampled(sampled),
    .sample(sample), .ck(ck)
  );
  pll_div divider (.ck(ck), .div_dead(1'b0), .q(q), .fb(fb), .div_clk(div_clk));

  always @(posedge ref_clk) $display("ref_edge_s = %0.9e", $realtime * 1.0e-12);
  always @(posedge fb) $display("fb_edge_s = %0.9e", $realtime * 1.0e-12);

  initial begin
    int handle;
    real edge_s;
    void'($value$plusargs("params=%s", params));
    void'($value$plusargs("edges=%s", edges_file));
    void'($value$plusargs("band=%d", band_code));
    void'($value$plusargs("step=%d", pump_step));
    void'($value$plusargs("vctrl=%g", start_vctrl));
    void'($value$plusargs("c1=%g", start_c1));
    void'($value$plusargs("start_ps=%g", start_ps));
    void'($value$plusargs("count=%d", start_count));
    void'($value$plusargs("osc_error=%g", error));
    if (pump_step < 0 || pump_step > 3) $fatal(1, "step run: pump step %0d is not 0 to 3", pump_step);
    open(params);

    // reference rising edges in seconds, one a line
    handle = $fopen(edges_file, "r");
    if (handle == 0) $fatal(1, "step run: cannot open %s", edges_file);
    while ($fscanf(handle, "%g", edge_s) == 1) edges.push_back(edge_s * 1.0e12);
    $fclose(handle);
    if (edges.size() < 2) $fatal(1, "step run: %s holds %0d reference edges, two or more needed", edges_file, edges.size());

    // Start the filter and divider where asked, then let the oscillator run from start_ps.
    #1;
    filter.set_state(start_vctrl, start_c1);
    divider.q = start_count[3:0];
    divider.first_half = ~divider.q[3];
    fork
      begin
        if (start_ps > $realtime) #(start_ps - $realtime);
        vco_en = 1'b1;
      end
      reference();
    join
    $display("model_assertions = %0d", pll_params::assertions);
    $finish;
  end

  // reference with a falling edge midway between rising edges
  task automatic reference();
    real half;
    for (int index = 0; index < edges.size(); index++) begin
      half = index + 1 < edges.size() ? (edges[index + 1] - edges[index]) / 2.0 : (edges[index] - edges[index - 1]) / 2.0;
      #(edges[index] - $realtime);
      ref_in = 1'b1;
      #(half);
      ref_in = 1'b0;
    end
    #(half);
  endtask

endmodule
