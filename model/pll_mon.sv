// Frequency-integrity monitor: Gray word of the count, three ranks of reference latches and the held hit
`timescale 1ps/1fs

module pll_mon (
  input  logic [3:0] q,
  input  logic       ref_clk,
  input  logic       mon_en,
  output logic       mon_hit,
  output logic [3:0] mon_word
);

  import pll_params::*;

  localparam int KEPT = 8;

  real delay_ps, slowest_ps;
  real fref_hz[2], late_ps[2], early_ps[2];
  realtime edge_time[KEPT];
  logic [3:0] edge_count[KEPT];
  int newest = 0;
  int edges = 0;
  logic [3:0] rank2 = 4'd0;
  logic [3:0] rank3 = 4'd0;
  logic hit_held = 1'b0;
  bit ready = 1'b0;

  function automatic logic [3:0] gray(logic [3:0] count);
    return {count[3], count[3] ^ count[2], count[2] ^ count[1], count[1] ^ count[0]};
  endfunction

  // The window was measured at two references only, so it is interpolated linearly in the reference
  // period between them and held at the nearer one outside. The period is taken as 16 oscillator
  // periods, which unlike the reference's own edges moves little with jitter.
  function automatic real window(real period_ps, bit late);
    real p0, p1, x0, x1, share;
    p0 = 1.0e12 / fref_hz[0];
    p1 = 1.0e12 / fref_hz[1];
    x0 = late ? late_ps[0] : early_ps[0];
    x1 = late ? late_ps[1] : early_ps[1];
    share = (period_ps - p0) / (p1 - p0);
    if (share < 0.0) share = 0.0;
    if (share > 1.0) share = 1.0;
    return x0 + share * (x1 - x0);
  endfunction

  // Count change k, made by the oscillator edge at t(k), reaches the sample at t(k) + delay - early
  // and the sample leaves it at t(k) + delay + late, measured from the feedback edge as the monitor
  // bench does. Between one count's late edge and the next count's early edge the ripple is still
  // moving, and the sample takes the first intermediate state, which has the low bit flipped. A
  // count with no change after it yet (a stopped oscillator) is simply held.
  function automatic logic [3:0] sampled_word(realtime at, real late, real early);
    int index;
    for (int age = 0; age < edges && age < KEPT; age++) begin
      index = (newest - age + KEPT) % KEPT;
      if (edge_time[index] + delay_ps - early <= at) begin
        if (at <= edge_time[index] + delay_ps + late || age == 0) return gray(edge_count[index]);
        return gray(edge_count[index]) ^ 4'b0001;
      end
    end
    return gray(edge_count[(newest - (edges < KEPT ? edges : KEPT) + 1 + KEPT) % KEPT]);
  endfunction

  // The output gate ands the fourth latch with mon_en, so gating drops mon_hit at once while the
  // latch keeps its old hit. That hit shows again when mon_en rises, until the next high phase.
  assign mon_hit = hit_held & (mon_en === 1'b1);

  initial begin
    mon_word = 4'd0;
    wait (pll_params::loaded);
    delay_ps = picoseconds("div_delay_s");
    for (int point = 0; point < 2; point++) begin
      fref_hz[point] = value($sformatf("mon_fref_hz_%0d", point));
      late_ps[point] = picoseconds($sformatf("mon_late_s_%0d", point));
      early_ps[point] = picoseconds($sformatf("mon_early_s_%0d", point));
    end
    if (!(fref_hz[0] > 0.0 && fref_hz[1] > 0.0 && fref_hz[0] != fref_hz[1]))
      $fatal(1, "model parameters: the monitor needs two distinct references");
    slowest_ps = 1.0e12 / (16.0 * (fref_hz[0] < fref_hz[1] ? fref_hz[0] : fref_hz[1]));
    ready = 1'b1;
  end

  always @(q) begin
    newest = (newest + 1) % KEPT;
    edge_time[newest] = $realtime;
    edge_count[newest] = q;
    edges++;
  end

  // Rank 1 closes on the rising edge, rank 2 and the fourth latch are open through the high phase
  // and rank 3 through the low phase. The sample is decided once the count changes it depends on
  // have happened, which is up to two oscillator periods after the reference edge and well inside
  // the high phase. The oscillator period is held to that of the slower measured reference while
  // the oscillator starts.
  always @(posedge ref_clk) if (ready) begin
    realtime at;
    real period, late, early, wait_ps, oscillator_ps;
    at = $realtime;
    if (mon_en === 1'b1) begin
      oscillator_ps = edges > 1 ? edge_time[newest] - edge_time[(newest - 1 + KEPT) % KEPT] : 0.0;
      if (oscillator_ps <= 0.0 || oscillator_ps > slowest_ps) oscillator_ps = slowest_ps;
      period = 16.0 * oscillator_ps;
      late = window(period, 1'b1);
      early = window(period, 1'b0);
      wait_ps = early - delay_ps;
      if (wait_ps < 0.0) wait_ps = 0.0;
      wait_ps += 2.0 * oscillator_ps;
      #(wait_ps);
      rank2 = sampled_word(at, late, early);
      mon_word = rank2;
      hit_held = |(rank2 ^ rank3);

      // The cell takes the sample a latch delay after the edge, so a mon_en that fell since then
      // finds it taken. Rank 3 is open while gated and follows rank 2.
      if (mon_en !== 1'b1) rank3 = rank2;
    end
  end

  // the fourth latch is closed through the low phase and holds the hit
  always @(negedge ref_clk) if (ready && mon_en === 1'b1) rank3 = rank2;

  // gated, the latches stop in the low-phase state
  always @(negedge mon_en) rank3 = rank2;

endmodule
