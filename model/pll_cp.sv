// Charge pump and preset buffer
`timescale 1ps/1fs

module pll_cp (
  input  logic       up,
  input  logic       dn,
  input  logic [1:0] icp,
  input  logic       cp_en,
  input  logic       preset,
  input  logic       preset_lo,
  input  logic       preset_hi,
  input  logic       bias_ok,
  input  logic       hold,
  output real        current,
  output real        preset_g,
  output real        preset_v
);

  import pll_params::*;

  real up_a[4];
  real dn_a[4];
  real offset_a;
  real mid_v, low_v, high_v, r_ohm;
  bit ready = 1'b0;
  bit has_preset = 1'b0;

  initial begin
    current = 0.0;
    preset_g = 0.0;
    preset_v = 0.0;
    wait (pll_params::loaded);
    for (int step = 0; step < 4; step++) begin
      up_a[step] = value($sformatf("cp_up_a_%0d", step));
      dn_a[step] = value($sformatf("cp_dn_a_%0d", step));
    end
    // The transistors put a net charge into vctrl at every reset beyond the currents times the
    // pulse widths. It is spread over the overlap, which the detector holds for its reset delay.
    if (!(value("pfd_reset_s") > 0.0)) $fatal(1, "model parameters: pfd_reset_s must be positive");
    offset_a = value("cp_offset_c") / value("pfd_reset_s");

    // a step file has no preset
    has_preset = has("preset_r_ohm");
    if (has_preset) begin
      mid_v = value("preset_mid_v");
      low_v = value("preset_low_v");
      high_v = value("preset_high_v");
      r_ohm = value("preset_r_ohm");
      if (!(r_ohm > 0.0)) $fatal(1, "model parameters: preset_r_ohm must be positive");
    end
    ready = 1'b1;
  end

  // pump current into vctrl
  always @(up, dn, icp, cp_en, bias_ok, hold, ready) begin
    real drive;
    drive = 0.0;
    if (ready && cp_en === 1'b1 && bias_ok === 1'b1 && hold !== 1'b1 && ^icp !== 1'bx) begin
      if (up === 1'b1) drive += up_a[icp];
      if (dn === 1'b1) drive -= dn_a[icp];
      if (up === 1'b1 && dn === 1'b1) drive += offset_a;
    end
    current = drive;
  end

  // preset buffer
  always @(preset, preset_lo, preset_hi, bias_ok, ready) begin
    if (ready && preset === 1'b1 && !has_preset) $fatal(1, "pll_cp: preset asserted with no preset entries in the parameter file");
    if (ready && preset === 1'b1 && bias_ok === 1'b1) begin
      preset_g = 1.0 / r_ohm;
      preset_v = preset_lo === 1'b1 ? low_v : preset_hi === 1'b1 ? high_v : mid_v;
    end else begin
      preset_g = 0.0;
      preset_v = 0.0;
    end
  end

endmodule
