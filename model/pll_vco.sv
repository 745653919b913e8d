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

  real lowest[16], highest[16], below_slope, above_slope;

  // one band's curve from a step file
  real curve_v[CURVE_MAX];
  real curve_hz[CURVE_MAX];
  int last;
  bit outside_curve = 1'b0;

  task automatic load_curve();
    last = curve_points - 1;
    for (int point = 0; point <= last; point++) begin
      curve_v[point] = value($sformatf("osc_band%0d_curve_v_%0d", curve_band, point));
      curve_hz[point] = value($sformatf("osc_band%0d_curve_hz_%0d", curve_band, point));
      if (!(curve_hz[point] > 0.0) || point > 0 && !(curve_v[point] > curve_v[point - 1] &&
                                                     curve_hz[point] > curve_hz[point - 1]))
        $fatal(1, "model parameters: band %0d's curve must rise with vctrl", curve_band);
    end
  endtask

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

    // Below the window every band follows band 15's way down to the floor, and above it band 0's
    // way up to the top, each scaled to the band's own end point.
    below_slope = (1.0 - floor_hz / hz[15][0]) / volts[0];
    above_slope = (top_hz / hz[0][2] - 1.0) / (vdd - volts[2]);
    for (int code = 0; code < 16; code++) begin
      lowest[code] = hz[code][0] * floor_hz / hz[15][0];
      highest[code] = hz[code][2] * top_hz / hz[0][2];
    end
  endtask

  // Each half period is set by vctrl at the edge that starts it, read from the filter's closed form.
  initial begin
    real f, v, half_ps;
    int code, point;
    sample = 1'b0;
    ck = 1'b0;
    wait (pll_params::loaded);
    if (curve_points > 0) load_curve();
    else load();
    forever begin
      if (!(vco_en === 1'b1 && bias_ok === 1'b1)) begin
        ck = 1'b0;
        @(vco_en, bias_ok);
      end else begin
        sample = ~sample;
        @(sampled);
        code = (^band === 1'bx) ? 0 : band;
        v = vctrl;

        // linear between the tuning points, written out because function calls are slow in Icarus
        if (curve_points > 0) begin
          if (code != curve_band) $fatal(1, "model parameters: band %0d has no curve in the step file", code);
          if (v < curve_v[0] || v > curve_v[last]) begin
            if (!outside_curve)
              assertion($sformatf("vctrl %0.4f V outside band %0d's curve, %0.4f to %0.4f V", v, code, curve_v[0],
                                  curve_v[last]), $realtime);
            outside_curve = 1'b1;
            f = v < curve_v[0] ? curve_hz[0] : curve_hz[last];
          end else begin
            outside_curve = 1'b0;
            point = 1;
            while (point < last && v > curve_v[point]) point++;
            f = curve_hz[point - 1] + (curve_hz[point] - curve_hz[point - 1]) * (v - curve_v[point - 1]) /
                (curve_v[point] - curve_v[point - 1]);
          end
        end else if (v < volts[0]) f = hz[code][0] * (1.0 - below_slope * (volts[0] - v));
        else if (v <= volts[1]) f = hz[code][0] + (hz[code][1] - hz[code][0]) * (v - volts[0]) / (volts[1] - volts[0]);
        else if (v <= volts[2]) f = hz[code][1] + (hz[code][2] - hz[code][1]) * (v - volts[1]) / (volts[2] - volts[1]);
        else f = hz[code][2] * (1.0 + above_slope * (v - volts[2]));

        if (curve_points == 0 && (f < lowest[code] * (1.0 - 1.0e-9) || f > highest[code] * (1.0 + 1.0e-9))) begin
          if (!outside_band)
            assertion($sformatf("band %0d at %0.4f V asks %0.1f MHz, outside %0.1f to %0.1f MHz", code, v,
                                f / 1.0e6, lowest[code] / 1.0e6, highest[code] / 1.0e6), $realtime);
          outside_band = 1'b1;
          f = f < lowest[code] ? lowest[code] : highest[code];
        end else outside_band = 1'b0;
        half_ps = 0.5e12 / (f * (1.0 + osc_error));
        #(half_ps);
        if (vco_en === 1'b1 && bias_ok === 1'b1) ck = ~ck;
      end
    end
  end

endmodule
