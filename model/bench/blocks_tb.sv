// Model runs for bench blocks: lock, detect and quiet, chosen by +scenario
`timescale 1ps/1fs

module blocks_tb;

  real fref_hz = 62.5e6;
  real jitter_ps = 0.0;
  real quiet_us = 200.0;
  real settle_us = 2.0;
  real limit_us = 100.0;
  integer seed = 1;
  string scenario = "lock";

  logic ref_in = 1'b0;
  logic rst_n = 1'b0;
  logic [7:0] reg_rdata;
  logic clk_out, lock, lol, mon_flag, cal_fail;
  real osc_error = 0.0;
  logic pump_hold = 1'b0;
  logic div_dead = 1'b0;
  real vctrl;
  int flags = 0;

  pll_model dut (
    .ref_in(ref_in), .rst_n(rst_n), .reg_addr(4'd0), .reg_wdata(8'd0), .reg_we(1'b0),
    .reg_rdata(reg_rdata), .clk_out(clk_out), .lock(lock), .lol(lol), .mon_flag(mon_flag),
    .cal_fail(cal_fail), .osc_error(osc_error), .pump_hold(pump_hold), .div_dead(div_dead),
    .vctrl(vctrl)
  );

  // Reference with seeded Gaussian jitter on every edge
  initial begin
    real half_ps, jitter;
    int edge_index;
    void'($value$plusargs("fref=%g", fref_hz));
    void'($value$plusargs("jitter_ps=%g", jitter_ps));
    void'($value$plusargs("seed=%d", seed));
    half_ps = 0.5e12 / fref_hz;
    edge_index = 0;
    forever begin
      edge_index++;
      jitter = jitter_ps > 0.0 ? $dist_normal(seed, 0, $rtoi(jitter_ps * 1000.0)) / 1000.0 : 0.0;
      #(edge_index * half_ps + 100.0 + jitter - $realtime);
      ref_in = ~ref_in;
    end
  end

  always @(posedge mon_flag) flags++;

  task automatic wait_lock(output real lock_us, input realtime start);
    fork
      begin
        wait (lock === 1'b1);
      end
      begin
        #(limit_us * 1.0e6);
      end
    join_any
    disable fork;
    lock_us = lock === 1'b1 ? ($realtime - start) / 1.0e6 : -1.0;
  endtask

  task automatic lock_report(input realtime start);
    real lock_us;
    wait_lock(lock_us, start);
    if (lock_us < 0.0) begin
      $display("no lock within %0.1f us at %0.4g MHz", limit_us, fref_hz / 1.0e6);
      $finish;
    end
    $display("lock_us = %0.4f", lock_us);
    $display("lock_band = %0d", dut.band);
    $display("lock_icp = %0d", dut.icp);
    $display("lock_vctrl = %0.5f", vctrl);
  endtask

  initial begin
    realtime start;
    void'($value$plusargs("scenario=%s", scenario));
    void'($value$plusargs("limit_us=%g", limit_us));
    void'($value$plusargs("quiet_us=%g", quiet_us));
    #(1.0e6);
    rst_n = 1'b1;
    start = $realtime;
    lock_report(start);
    #(settle_us * 1.0e6);
    $display("settled_vctrl = %0.5f", vctrl);
    $display("model_assertions = %0d", pll_params::assertions);
    $finish;
  end

endmodule
