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
  real pump_current = 0.0;
  real held_current = 0.0;
  real held_g = 0.0;
  real held_v = 0.0;
  real v = 0.0;
  real w = 0.0;
  realtime since = 0.0;
  bit ready = 1'b0;
  bit outside_supply = 1'b0;
  bit outside_window = 1'b0;

  // Between events the pump current and the preset drive are constant, so the state x = (v, w)
  // obeys x' = A x + (u, 0) with constant A and u. A has two real, distinct eigenvalues (b and c are
  // positive), so in its eigenvector coordinates z each mode is advanced exactly on its own:
  // z(t) = exp(l t) z(0) + (exp(l t) - 1) / l * k. The state is carried in z within a segment,
  // which keeps the sample that the oscillator asks for every half period cheap.
  real a, b, c, d, l1, l2, k1, k2, z1, z2;

  task automatic segment();
    real root, u;
    a = -(1.0 / r1 + held_g) / c2;
    b = 1.0 / (r1 * c2);
    c = 1.0 / (r1 * c1);
    d = -1.0 / (r1 * c1);
    u = (held_current + held_g * held_v) / c2;
    root = $sqrt((a - d) * (a - d) / 4.0 + b * c);
    l1 = (a + d) / 2.0 + root;
    l2 = (a + d) / 2.0 - root;
    k1 = u / (l1 - l2);
    k2 = -k1;
    z1 = (v - (l2 - d) * w / c) / (l1 - l2);
    z2 = ((l1 - d) * w / c - v) / (l1 - l2);
  endtask

  task automatic advance();
    real now, span, e1, e2, x;
    now = $realtime;
    span = (now - since) * 1.0e-12;
    since = now;
    if (span > 0.0) begin
      e1 = $exp(l1 * span);
      e2 = $exp(l2 * span);

      // the slow mode's pole sits at zero without the preset, where its series is used
      x = l1 * span;
      if (x > -1.0e-6 && x < 1.0e-6) z1 = z1 + span * (1.0 + x / 2.0 + x * x / 6.0) * (l1 * z1 + k1);
      else z1 = e1 * z1 + (e1 - 1.0) / l1 * k1;
      z2 = e2 * z2 + (e2 - 1.0) / l2 * k2;
      v = (l1 - d) * z1 + (l2 - d) * z2;
      w = c * (z1 + z2);
    end

    // The pump's sources run out of headroom at the rails, so a current that pushes vctrl past
    // one stops there until the pump turns round. The state is checked at every sample, which the
    // oscillator takes each half period, so the overshoot is at most one half period's ramp.
    if (pump_current > 0.0 && v >= vdd || pump_current < 0.0 && v <= 0.0) begin
      v = v >= vdd ? vdd : 0.0;
      // C1 followed the overshoot a little, which the rail would not have allowed either
      w = w > vdd ? vdd : w < 0.0 ? 0.0 : w;
      held_current = 0.0;
      segment();
    end else if (held_current != pump_current) begin
      held_current = pump_current;
      segment();
    end
    vctrl = v;
    vc1 = w;

    // range checks
    // a microvolt of slack, for the rounding of a state clamped at a rail
    if (v < -1.0e-6 || v > vdd + 1.0e-6) begin
      if (!outside_supply) assertion($sformatf("vctrl %0.4f V outside 0 to %0.3f V", v, vdd), $realtime);
      outside_supply = 1'b1;
    end else outside_supply = 1'b0;
    if (lock === 1'b1 && (v < window_low || v > window_high)) begin
      if (!outside_window) assertion($sformatf("vctrl %0.4f V outside the control window in lock", v), $realtime);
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
    segment();
    ready = 1'b1;
  end

  // start from a given state, for the step runs
  task automatic set_state(input real vctrl_v, input real c1_v);
    wait (ready);
    v = vctrl_v;
    w = c1_v;
    since = $realtime;
    segment();
    vctrl = v;
    vc1 = w;
  endtask

  always @(current, preset_g, preset_v) if (ready) begin
    advance();
    pump_current = current;
    held_current = current;
    held_g = preset_g;
    held_v = preset_v;
    segment();
  end

  always @(sample) if (ready) begin
    advance();
    sampled = ~sampled;
  end

  always @(lock) if (ready) advance();

endmodule
