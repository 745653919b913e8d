// Current-starved ring oscillator with its band bank
`timescale 1ps/1fs

module pll_vco (
  input  logic [3:0] band,
  input  logic       vco_en,
  input  logic       bias_ok,
  input  real        osc_error,
  input  real        vctrl,
  input  logic       sampled,
  output logic       sample,
  output logic       ck
);

  import pll_params::*;

  real volts[3];
  real hz[16][3];
  real floor_hz, top_hz, vdd;
  bit outside_band = 1'b0;

  // Below the window every band follows band 15's way down to the floor, and above it band 0's way
  // up to the top, scaled to the band's own end point. Inside, the curve is linear between points.
  function automatic real frequency(int code, real v);
    real below, above;
    if (v < volts[0]) begin
      below = floor_hz + (hz[15][0] - floor_hz) * v / volts[0];
      return hz[code][0] * below / hz[15][0];
    end
    if (v <= volts[1]) return hz[code][0] + (hz[code][1] - hz[code][0]) * (v - volts[0]) / (volts[1] - volts[0]);
    if (v <= volts[2]) return hz[code][1] + (hz[code][2] - hz[code][1]) * (v - volts[1]) / (volts[2] - volts[1]);
    above = hz[0][2] + (top_hz - hz[0][2]) * (v - volts[2]) / (vdd - volts[2]);
    return hz[code][2] * above / hz[0][2];
  endfunction

  function automatic real lowest(int code);
    return hz[code][0] * floor_hz / hz[15][0];
  endfunction

  function automatic real highest(int code);
    return hz[code][2] * top_hz / hz[0][2];
  endfunction

  task automatic load();
    for (int point = 0; point < 3; point++) volts[point] = value($sformatf("osc_volts_%0d", point));
    for (int code = 0; code < 16; code++)
      for (int point = 0; point < 3; point++)
        hz[code][point] = value($sformatf("osc_band%0d_hz_%0d", code, point));
    floor_hz = value("osc_floor_hz");
    top_hz = value("osc_top_hz");
    vdd = value("corner_vdd");
    if (!(0.0 < volts[0] && volts[0] < volts[1] && volts[1] < volts[2] && volts[2] < vdd))
      $fatal(1, "model parameters: the tuning points must rise inside the supply");
    for (int code = 0; code < 16; code++)
      if (!(0.0 < hz[code][0] && hz[code][0] < hz[code][1] && hz[code][1] < hz[code][2]))
        $fatal(1, "model parameters: band %0d does not rise with vctrl", code);
    if (!(0.0 < floor_hz && floor_hz < hz[15][0] && top_hz > hz[0][2]))
      $fatal(1, "model parameters: the floor and top must lie beyond the tuning points");
  endtask

  // Each half period is set by vctrl at the edge that starts it, read from the filter's closed form.
  initial begin
    real f, half_ps;
    int code;
    sample = 1'b0;
    ck = 1'b0;
    wait (pll_params::loaded);
    load();
    forever begin
      if (!(vco_en === 1'b1 && bias_ok === 1'b1)) begin
        ck = 1'b0;
        @(vco_en, bias_ok);
      end else begin
        sample = ~sample;
        @(sampled);
        code = $isunknown(band) ? 0 : band;
        f = frequency(code, vctrl);
        if (f < lowest(code) * (1.0 - 1.0e-9) || f > highest(code) * (1.0 + 1.0e-9)) begin
          if (!outside_band)
            assertion($sformatf("band %0d at %0.4f V asks %0.1f MHz, outside %0.1f to %0.1f MHz", code, vctrl,
                                f / 1.0e6, lowest(code) / 1.0e6, highest(code) / 1.0e6));
          outside_band = 1'b1;
          f = f < lowest(code) ? lowest(code) : highest(code);
        end else outside_band = 1'b0;
        half_ps = 0.5e12 / (f * (1.0 + osc_error));
        #(half_ps);
        if (vco_en === 1'b1 && bias_ok === 1'b1) ck = ~ck;
      end
    end
  end

endmodule
