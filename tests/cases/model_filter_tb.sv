// Filter alone: a pump pulse, a rest, the preset, then a current that drives vctrl past the supply
`timescale 1ps/1fs

module model_filter_tb;

  import pll_params::*;

  real current = 0.0;
  real preset_g = 0.0;
  real preset_v = 0.0;
  logic sample = 1'b0;
  logic sampled;
  real vctrl, vc1;

  pll_lf filter (
    .current(current), .preset_g(preset_g), .preset_v(preset_v), .sample(sample), .lock(1'b0),
    .sampled(sampled), .vctrl(vctrl), .vc1(vc1)
  );

  task automatic show(string label);
    sample = ~sample;
    @(sampled);
    $display("%s %0.12f %0.12f", label, vctrl, vc1);
  endtask

  initial begin
    string params;
    if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params");
    open(params);
    #1;
    filter.set_state(0.5, 0.5);
    current = 40.0e-6;
    #1000;
    show("pulse");
    current = 0.0;
    #20000;
    show("rest");
    preset_g = 1.0 / value("preset_r_ohm");
    preset_v = 1.25;
    #200000;
    show("preset");
    preset_g = 0.0;
    current = 1.0e-3;
    #20000;
    show("overdrive");
    $display("model_assertions = %0d", pll_params::assertions);
    $finish;
  end

endmodule
