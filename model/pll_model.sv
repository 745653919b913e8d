// The PLL's analog blocks as real-number models around the control logic
`timescale 1ps/1fs

module pll_model #(parameter string PARAMS = "model_params.txt") (
  input  logic       ref_in,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic       clk_out,
  output logic       lock,
  output logic       lol,
  output logic       mon_flag,
  output logic       cal_fail,
  input  real        osc_error,
  input  logic       pump_hold,
  input  logic       div_dead,
  output real        vctrl
);

  import pll_params::*;

  initial open(PARAMS);

  logic ref_clk, fb, div_clk, up, dn, ck, mon_hit;
  logic bias_en, bias_ok, vco_en, cp_en, preset, preset_lo, preset_hi, mon_en;
  logic [3:0] band, q, mon_word;
  logic [1:0] icp;
  logic sample, sampled;
  real current, preset_g, preset_v, vc1;

  pll_refbuf receiver (.ref_in(ref_in), .ref_clk(ref_clk));

  pll_pfd detector (.ref_clk(ref_clk), .fb(fb), .up(up), .dn(dn));

  pll_bias bias (.bias_en(bias_en), .bias_ok(bias_ok));

  pll_cp pump (
    .up(up), .dn(dn), .icp(icp), .cp_en(cp_en), .preset(preset), .preset_lo(preset_lo),
    .preset_hi(preset_hi), .bias_ok(bias_ok), .hold(pump_hold), .current(current),
    .preset_g(preset_g), .preset_v(preset_v)
  );

  pll_lf filter (
    .current(current), .preset_g(preset_g), .preset_v(preset_v), .sample(sample), .lock(lock),
    .sampled(sampled), .vctrl(vctrl), .vc1(vc1)
  );

  pll_vco oscillator (
    .band(band), .vco_en(vco_en), .bias_ok(bias_ok), .osc_error(osc_error), .vctrl(vctrl),
    .sampled(sampled), .sample(sample), .ck(ck)
  );

  pll_div divider (.ck(ck), .div_dead(div_dead), .q(q), .fb(fb), .div_clk(div_clk));

  pll_mon monitor (
    .q(q), .ref_clk(ref_clk), .mon_en(mon_en), .mon_hit(mon_hit), .mon_word(mon_word)
  );

  pll_obuf buffer (.ck(ck), .clk_out(clk_out));

  pll_ctrl control (
    .ref_clk(ref_clk), .rst_n(rst_n), .div_clk(div_clk), .mon_hit(mon_hit), .bias_en(bias_en),
    .vco_en(vco_en), .band(band), .icp(icp), .cp_en(cp_en), .preset(preset), .preset_lo(preset_lo),
    .preset_hi(preset_hi), .mon_en(mon_en), .lock(lock), .lol(lol), .mon_flag(mon_flag),
    .cal_fail(cal_fail), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
    .reg_rdata(reg_rdata)
  );

endmodule
