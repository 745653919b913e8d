// Monitor alone: an ideal count, and reference edges stepped around the feedback edge
`timescale 1ps/1fs

module model_monitor_tb;

  import pll_params::*;

  logic [3:0] q = 4'd0;
  logic ref_clk = 1'b0;
  logic mon_en = 1'b1;
  logic mon_hit;
  logic [3:0] mon_word;
  real offsets[$];
  real offset;
  real oscillator_ps = 1000.0;
  real capture_ps = 0.0;
  int gate_cycle = -1;
  int cycle_now = -1;

  pll_mon monitor (.q(q), .ref_clk(ref_clk), .mon_en(mon_en), .mon_hit(mon_hit), .mon_word(mon_word));

  // The logic's falling-edge capture, late by its clock tree
  always @(negedge ref_clk) begin
    #(capture_ps);
    $display("capture %0d hit %0d", cycle_now, mon_hit);
  end

  initial begin
    string params, name;
    if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params");
    void'($value$plusargs("oscillator_ps=%g", oscillator_ps));
    void'($value$plusargs("capture_ps=%g", capture_ps));
    void'($value$plusargs("gate_cycle=%d", gate_cycle));
    if (!(capture_ps >= 0.0 && capture_ps < 7.0 * oscillator_ps)) $fatal(1, "capture_ps outside the low phase");
    for (int index = 0; index < 16; index++) begin
      name = $sformatf("offset%0d=%%g", index);
      if ($value$plusargs(name, offset)) offsets.push_back(offset);
    end
    open(params);
    fork
      forever #(oscillator_ps) q = q + 4'd1;
      begin
        // the count wraps to 0 every 16 oscillator periods, and the feedback edge follows by div_delay_s
        foreach (offsets[cycle]) begin
          #((cycle + 2) * 16.0 * oscillator_ps + picoseconds("div_delay_s") + offsets[cycle] - $realtime);
          cycle_now = cycle;
          ref_clk = 1'b1;
          #(8.0 * oscillator_ps - 100.0);
          $display("cycle %0d offset %0.1f word %0d hit %0d", cycle, offsets[cycle], mon_word, mon_hit);
          #100;
          ref_clk = 1'b0;

          // +gate_cycle lowers mon_en a quarter into that cycle's low phase
          if (cycle == gate_cycle) begin
            #(2.0 * oscillator_ps);
            $display("held %0d hit %0d", cycle, mon_hit);
            mon_en = 1'b0;
            #1;
            $display("gated %0d hit %0d", cycle, mon_hit);
          end
        end
        #(7.5 * oscillator_ps);
        $finish;
      end
    join
  end

endmodule
