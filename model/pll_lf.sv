// Loop filter, R1 in series with C1, C2 across vctrl
`timescale 1ps/1fs

module pll_lf (
  input  real  current,
  input  real  preset_g,
  input  real  preset_v,
  input  logic sample,
  input  logic lock,
  output logic sampled,
  output real  vctrl,
  output real  vc1
);

  import pll_params::*;

  real r1, c1, c2, vdd, window_low, window_high;
  real held_current = 0.0;
  real held_g = 0.0;
  real held_v = 0.0;
  real v = 0.0;
  real w = 0.0;
  realtime since = 0.0;
  bit ready = 1'b0;
  bit outside_supply = 1'b0;
  bit outside_window = 1'b0;

  // A small step of exp(x) - 1 over x, kept accurate where the pole is at zero.
  function automatic real growth(real rate, real span);
    real x;
    x = rate * span;
    if (x > -1.0e-6 && x < 1.0e-6) return span * (1.0 + x / 2.0 + x * x / 6.0);
    return ($exp(x) - 1.0) / rate;
  endfunction

  // Between events the pump current and the preset drive are constant, so the state
  // x = (v, w) obeys x' = A x + u and is advanced in closed form with Sylvester's formula.
  task automatic advance();
    real span, a, b, c, d, tr, root, l1, l2, e1, e2, g1, g2;
    real alpha, beta, gamma, delta, u, v0, w0;
    span = ($realtime - since) * 1.0e-12;
    since = $realtime;
    if (span > 0.0) begin
      a = -(1.0 / r1 + held_g) / c2;
      b = 1.0 / (r1 * c2);
      c = 1.0 / (r1 * c1);
      d = -1.0 / (r1 * c1);
      u = (held_current + held_g * held_v) / c2;
      tr = a + d;
      root = $sqrt((a - d) * (a - d) / 4.0 + b * c);
      l1 = tr / 2.0 + root;
      l2 = tr / 2.0 - root;
      e1 = $exp(l1 * span);
      e2 = $exp(l2 * span);
      g1 = growth(l1, span);
      g2 = growth(l2, span);
      alpha = (l1 * e2 - l2 * e1) / (l1 - l2);
      beta = (e1 - e2) / (l1 - l2);
      gamma = (l1 * g2 - l2 * g1) / (l1 - l2);
      delta = (g1 - g2) / (l1 - l2);
      v0 = v;
      w0 = w;
      v = alpha * v0 + beta * (a * v0 + b * w0) + gamma * u + delta * a * u;
      w = alpha * w0 + beta * (c * v0 + d * w0) + delta * c * u;
    end
    vctrl = v;
    vc1 = w;
    check();
  endtask

  task automatic check();
    if (v < 0.0 || v > vdd) begin
      if (!outside_supply) assertion($sformatf("vctrl %0.4f V outside 0 to %0.3f V", v, vdd));
      outside_supply = 1'b1;
    end else outside_supply = 1'b0;
    if (lock === 1'b1 && (v < window_low || v > window_high)) begin
      if (!outside_window) assertion($sformatf("vctrl %0.4f V outside the control window in lock", v));
      outside_window = 1'b1;
    end else outside_window = 1'b0;
  endtask

  initial begin
    sampled = 1'b0;
    wait (pll_params::loaded);
    r1 = value("lf_r1_ohm");
    c1 = value("lf_c1_f");
    c2 = value("lf_c2_f");
    vdd = value("corner_vdd");
    window_low = value("window_low");
    window_high = value("window_high");
    if (!(r1 > 0.0 && c1 > 0.0 && c2 > 0.0)) $fatal(1, "model parameters: the filter needs positive R1, C1 and C2");
    vctrl = v;
    vc1 = w;
    since = $realtime;
    ready = 1'b1;
  end

  always @(current, preset_g, preset_v) if (ready) begin
    advance();
    held_current = current;
    held_g = preset_g;
    held_v = preset_v;
  end

  always @(sample) if (ready) begin
    advance();
    sampled = ~sampled;
  end

  always @(lock) if (ready) advance();

endmodule
