// Model runs, one scenario a run, chosen by +scenario=lock, detect, quiet or error
`timescale 1ps/1fs

module blocks_tb;

  real fref_hz = 62.5e6;
  real jitter_ps = 0.0;
  real quiet_us = 200.0;
  real settle_us = 6.0;
  real limit_us = 100.0;
  real detect_limit_us = 20.0;
  real error = 0.03;
  real observe_us = 20.0;
  integer seed = 1;
  string scenario = "lock";
  string kind = "persistent";
  int monitor = 1;

  logic ref_in = 1'b0;
  logic rst_n = 1'b1;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic clk_out, lock, lol, mon_flag, cal_fail;
  real osc_error = 0.0;
  logic pump_hold = 1'b0;
  logic div_dead = 1'b0;
  real vctrl;
  int flags = 0;
  int hits = 0;
  int lock_drops = 0;
  int lol_rises = 0;
  int mon_en_rises = 0;
  bit watching = 1'b0;
  realtime flag_at, lol_at, drop_at;

  pll_model dut (
    .ref_in(ref_in), .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
    .reg_rdata(reg_rdata), .clk_out(clk_out), .lock(lock), .lol(lol), .mon_flag(mon_flag),
    .cal_fail(cal_fail), .osc_error(osc_error), .pump_hold(pump_hold), .div_dead(div_dead),
    .vctrl(vctrl)
  );

  // reference, with seeded Gaussian jitter on every edge when asked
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
      jitter = 0.0;
      if (jitter_ps > 0.0) jitter = $dist_normal(seed, 0, $rtoi(jitter_ps * 1000.0)) / 1000.0;
      #(edge_index * half_ps + jitter - $realtime);
      ref_in = ~ref_in;
    end
  end

  // +trace=FILE writes the state at each reference edge, for the lock-transient plot
  initial begin
    string trace_path;
    integer trace;
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace = $fopen(trace_path, "w");
      if (trace == 0) $fatal(1, "cannot open the trace file %s", trace_path);
      $fdisplay(trace, "time_ps vctrl_v band rst_n preset lock mon_en");
      forever @(posedge dut.ref_clk)
        $fdisplay(trace, "%0.0f %0.6f %0d %0d %0d %0d %0d", $realtime, vctrl, dut.band, rst_n,
                  dut.preset | dut.preset_lo | dut.preset_hi, lock, dut.mon_en);
    end
  end

  always @(posedge mon_flag) flags++;
  always @(negedge dut.ref_clk) if (dut.mon_hit === 1'b1) hits++;
  always @(negedge lock) lock_drops++;
  always @(posedge lol) lol_rises++;
  always @(posedge dut.mon_en) mon_en_rises++;

  // first rise of each flag while an error case is watched
  always @(posedge mon_flag) if (watching && flag_at < 0.0) flag_at = $realtime;
  always @(posedge lol) if (watching && lol_at < 0.0) lol_at = $realtime;
  always @(negedge lock) if (watching && drop_at < 0.0) drop_at = $realtime;

  // With +monitor=0 every reset release is followed by a CTRL write that keeps the loop enabled
  // and clears the monitor enable, well before the search's first count.
  always @(posedge rst_n) if (monitor == 0) begin
    repeat (4) @(posedge dut.ref_clk);
    @(negedge dut.ref_clk);
    reg_addr = 4'h0;
    reg_wdata = 8'h01;
    reg_we = 1'b1;
    @(negedge dut.ref_clk);
    reg_we = 1'b0;
    reg_wdata = 8'h00;
    $display("ctrl_monitor_enable = %0d", reg_rdata[2]);
  end

  task automatic finish();
    if (monitor == 0) $display("mon_en_rises = %0d", mon_en_rises);
    $display("model_assertions = %0d", pll_params::assertions);
    $finish;
  endtask

  // Reset release to lock rising, search included. A run without lock ends here.
  task automatic relock();
    realtime start;
    rst_n = 1'b0;
    osc_error = 0.0;
    pump_hold = 1'b0;
    #(1.0e6);
    rst_n = 1'b1;
    start = $realtime;
    fork
      wait (lock === 1'b1);
      #(limit_us * 1.0e6);
    join_any
    disable fork;
    if (lock !== 1'b1) begin
      $display("no lock within %0.1f us", limit_us);
      finish();
    end
    $display("lock_us = %0.4f", ($realtime - start) / 1.0e6);
    $display("lock_band = %0d", dut.band);
    $display("lock_icp = %0d", dut.icp);
    $display("lock_vctrl = %0.5f", vctrl);
  endtask

  // From lock with the monitor past its hold and its ignored cycles, the pump is held and the
  // oscillator pulled off together, and the time to mon_flag is taken. The hold is 128 reference
  // cycles after lock, 4.1 us at 31.25 MHz, so settle_us must stay above that.
  task automatic detect(input real pull);
    realtime start;
    string label;
    label = $sformatf("%s%0.3f", pull < 0.0 ? "-" : "+", pull < 0.0 ? -pull : pull);
    #(settle_us * 1.0e6);
    if (dut.mon_en !== 1'b1 || mon_flag !== 1'b0 || lock !== 1'b1) begin
      $display("not locked with the monitor running and quiet before the %s pull", label);
      finish();
    end
    pump_hold = 1'b1;
    osc_error = pull;
    start = $realtime;
    fork
      wait (mon_flag === 1'b1);
      #(detect_limit_us * 1.0e6);
    join_any
    disable fork;
    if (mon_flag !== 1'b1) $display("no flag within %0.1f us of the %s pull", detect_limit_us, label);
    else $display("detect_us %s = %0.4f", label, ($realtime - start) / 1.0e6);
  endtask

  function automatic string since(realtime at, realtime start);
    if (at < 0.0) return "none";
    return $sformatf("%0.4f", (at - start) / 1.0e6);
  endfunction

  // From lock, settled as for detect, the oscillator is put off by the error and held there. A
  // persistent error also holds the pump, as a stuck control path would, and a stepped one leaves
  // the loop running to pull vctrl back. The first rise of mon_flag and lol and the first fall of
  // lock are taken over the whole observation.
  task automatic error_case(input real size);
    realtime start;
    if (kind != "persistent" && kind != "stepped") begin
      $display("unknown error kind %s", kind);
      finish();
    end
    #(settle_us * 1.0e6);
    if (dut.mon_en !== (monitor != 0) || mon_flag !== 1'b0 || lol !== 1'b0 || lock !== 1'b1) begin
      $display("not locked and quiet with the monitor %s before the error", monitor != 0 ? "running" : "gated");
      finish();
    end
    flag_at = -1.0;
    lol_at = -1.0;
    drop_at = -1.0;
    hits = 0;
    pump_hold = kind == "persistent";
    osc_error = size;
    start = $realtime;
    watching = 1'b1;
    #(observe_us * 1.0e6);
    watching = 1'b0;
    $display("error_kind = %s", kind);
    $display("error_size = %0.4f", size);
    $display("observe_us = %0.1f", observe_us);
    $display("error_flag_us = %s", since(flag_at, start));
    $display("error_lol_us = %s", since(lol_at, start));
    $display("error_lock_drop_us = %s", since(drop_at, start));
    $display("error_hits = %0d", hits);
  endtask

  initial begin
    void'($value$plusargs("scenario=%s", scenario));
    void'($value$plusargs("limit_us=%g", limit_us));
    void'($value$plusargs("quiet_us=%g", quiet_us));
    void'($value$plusargs("settle_us=%g", settle_us));
    void'($value$plusargs("error=%g", error));
    void'($value$plusargs("observe_us=%g", observe_us));
    void'($value$plusargs("kind=%s", kind));
    void'($value$plusargs("monitor=%d", monitor));

    // The reset is asserted by an edge, because the logic's divided-clock domain is reset only
    // through its asynchronous input and would otherwise start unknown in Icarus.
    #1;
    relock();
    if (scenario == "lock") begin
      #(settle_us * 1.0e6);
      $display("settled_vctrl = %0.5f", vctrl);
    end else if (scenario == "detect") begin
      detect(error);
      relock();
      detect(-error);
    end else if (scenario == "quiet") begin
      flags = 0;
      hits = 0;
      lock_drops = 0;
      lol_rises = 0;
      #(quiet_us * 1.0e6);
      $display("quiet_us = %0.1f", quiet_us);
      $display("quiet_flags = %0d", flags);
      $display("quiet_hits = %0d", hits);
      $display("quiet_lock_drops = %0d", lock_drops);
      $display("quiet_lol_rises = %0d", lol_rises);
    end else if (scenario == "error") begin
      error_case(error);
    end else $display("unknown scenario %s", scenario);
    finish();
  end

endmodule
