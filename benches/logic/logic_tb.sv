// Self-checking bench of pll_ctrl closed around the real-number model, one scenario a run

`timescale 1ps/1fs

// pll_ctrl inside the model
`ifndef PLL_CTRL
`define PLL_CTRL dut.control
`endif

module logic_tb;

  // register map
  localparam logic [3:0] CTRL = 4'h0, BAND = 4'h1, STATUS = 4'h2, RESULT = 4'h3,
                         COUNT = 4'h4, MONCFG = 4'h5, MONHITS = 4'h6, RETRIES = 4'h7;
  localparam int CTRL_ENABLE = 0, CTRL_RESTART = 1, CTRL_MONITOR = 2, CTRL_AUTO_RESTART = 3,
                 CTRL_BAND_OVERRIDE = 4, CTRL_PUMP_OVERRIDE = 5;
  localparam logic [7:0] CTRL_RESET = 8'h05, BAND_RESET = 8'h00, MONCFG_RESET = {6'd16, 2'd1};
  localparam int STATUS_LOCK = 0, STATUS_LOL = 1, STATUS_FLAG = 2, STATUS_FAIL = 3, STATUS_RERUN = 7;
  localparam logic [2:0] STATE_IDLE = 3'd0, STATE_BIAS = 3'd1, STATE_SEARCH = 3'd3, STATE_TRACK = 3'd5,
                         STATE_FAIL = 3'd6;
  localparam int MONITOR_HOLD = 128;

  localparam real US = 1.0e6;

  logic       ref_in = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic       clk_out, lock, lol, mon_flag, cal_fail;
  real        osc_error = 0.0;
  logic       pump_hold = 1'b0;
  logic       div_dead = 1'b0;
  real        vctrl;

  pll_model dut (
    .ref_in, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .clk_out, .lock, .lol, .mon_flag, .cal_fail,
    .osc_error, .pump_hold, .div_dead, .vctrl
  );

  // case set-up from the runner
  string name = "";
  string scenario = "";
  real fref = 62.5e6;
  real fref_step = 31.25e6;
  int unsigned reach = 0;
  int unsigned reach_step = 0;
  int unsigned rails_step = 0;
  int unsigned inner = 0;
  string side = "";
  int sign = 1;
  bit auto_restart = 1'b0;
  real error_size = 0.03;
  int step_count = 0;
  int forced_band = 0;
  real quiet_us = 200.0;
  real offset_us = 0.0;
  real limit_us = 400.0;
  real stop_us = 5.0;

  int checks = 0;
  int misses = 0;

  function automatic void check(bit ok, string what);
    checks++;
    if (ok) begin
      $display("PASS %s: %s", name, what);
    end else begin
      misses++;
      $display("FAIL %s: %s", name, what);
    end
  endfunction

  function automatic void note(string what);
    $display("INFO %s: %s", name, what);
  endfunction

  function automatic string choose(bit condition, string yes, string no);
    return condition ? yes : no;
  endfunction

  function automatic real microseconds(realtime value);
    return value / US;
  endfunction

  function automatic string band_list(int unsigned mask);
    string text = "";
    for (int band = 0; band < 16; band++)
      if (mask[band]) text = (text == "") ? $sformatf("%0d", band) : $sformatf("%s %0d", text, band);
    if (text == "") text = "none";
    return text;
  endfunction

  // reference, with seeded Gaussian jitter on every edge when asked
  real ref_hz = 62.5e6;
  bit  ref_running = 1'b1;
  realtime last_ref_edge = 0;
  real jitter_ps = 0.0;
  int jitter_seed = 1;

  initial begin
    static realtime ideal_edge = 0;
    real jitter;
    void'($value$plusargs("jitter_ps=%f", jitter_ps));
    void'($value$plusargs("jitter_seed=%d", jitter_seed));
    forever begin
      if (!ref_running) begin
        wait (ref_running);
        ideal_edge = $realtime;
      end
      ideal_edge += 0.5e12 / ref_hz;
      jitter = 0.0;
      if (jitter_ps > 0.0) jitter = $dist_normal(jitter_seed, 0, $rtoi(jitter_ps * 1000.0)) / 1000.0;
      #(ideal_edge + jitter - $realtime);
      if (ref_running) ref_in = !ref_in;
      else ref_in = 1'b0;
    end
  end

  function automatic real ref_cycles_to_us(real cycles);
    return cycles / ref_hz * 1.0e6;
  endfunction

  // flag watchers, counted from the last call of watch()
  realtime watch_start = 0;
  int lock_rises = 0, lock_falls = 0, lol_rises = 0, lol_falls = 0, flag_rises = 0, fail_rises = 0, fail_falls = 0;
  int mon_en_rises = 0, mon_en_falls = 0;
  realtime lock_rise_at = 0, lock_fall_at = 0, lock_last_fall_at = 0, lol_rise_at = 0, lol_fall_at = 0;
  realtime flag_rise_at = 0, fail_rise_at = 0;
  realtime mon_en_rise_at = 0, mon_en_fall_at = 0;
  int both_high = 0;
  int recount_high = 0, recount_low = 0;
  longint div_edges = 0, div_at_last_ref = 0, div_at_lock_fall = 0, div_at_mon_en_fall = 0;

  function automatic void watch();
    watch_start = $realtime;
    lock_rises = 0; lock_falls = 0; lol_rises = 0; lol_falls = 0; flag_rises = 0; fail_rises = 0; fail_falls = 0;
    mon_en_rises = 0; mon_en_falls = 0;
    recount_high = 0; recount_low = 0;
    lock_last_fall_at = 0;
  endfunction

  always @(posedge lock) begin
    lock_rises++;
    if (lock_rises == 1) lock_rise_at = $realtime;
  end
  always @(negedge lock) begin
    lock_falls++;
    lock_last_fall_at = $realtime;
    if (lock_falls == 1) begin
      lock_fall_at = $realtime;
      div_at_lock_fall = div_edges;
    end
  end
  always @(posedge lol) begin
    lol_rises++;
    if (lol_rises == 1) lol_rise_at = $realtime;
  end
  always @(negedge lol) begin
    lol_falls++;
    if (lol_falls == 1) lol_fall_at = $realtime;
  end
  always @(negedge cal_fail) fail_falls++;
  always @(posedge mon_flag) begin
    flag_rises++;
    if (flag_rises == 1) flag_rise_at = $realtime;
  end
  always @(posedge cal_fail) begin
    fail_rises++;
    if (fail_rises == 1) fail_rise_at = $realtime;
  end
  always @(posedge `PLL_CTRL.mon_en) begin
    mon_en_rises++;
    if (mon_en_rises == 1) mon_en_rise_at = $realtime;
  end
  always @(negedge `PLL_CTRL.mon_en) begin
    mon_en_falls++;
    if (mon_en_falls == 1) begin
      mon_en_fall_at = $realtime;
      div_at_mon_en_fall = div_edges;
    end
  end

  // Lock and lol high together is a wrong flag in every case. It is judged 1 ps after a change, so
  // that two flops switching on the same edge are not caught between their updates.
  always @(lock or lol) begin
    #1;
    if (lock && lol) both_high++;
  end

  // Reference edges at which a flag is off the level it must hold, from hold_lock() or hold_lol()
  // to the check. Unlike the edge counts of watch(), these also catch a flag that had already
  // dropped when the wait began.
  bit holding_lock = 1'b0, holding_lol = 1'b0;
  int lock_breaks = 0, lol_breaks = 0;

  always @(posedge ref_in) begin
    if (holding_lock && (!lock || lol)) lock_breaks++;
    if (holding_lol && !lol) lol_breaks++;
  end

  task automatic hold_lock();
    lock_breaks = 0;
    holding_lock = 1'b1;
  endtask

  task automatic check_lock_held(input string what);
    holding_lock = 1'b0;
    check(lock_breaks == 0 && lock && !lol,
          $sformatf("%s (lock low or lol high at %0d reference edges)", what, lock_breaks));
  endtask

  task automatic hold_lol();
    lol_breaks = 0;
    holding_lol = 1'b1;
  endtask

  task automatic check_lol_held(input string what);
    holding_lol = 1'b0;
    check(lol_breaks == 0 && lol, $sformatf("%s (lol low at %0d reference edges)", what, lol_breaks));
  endtask

  realtime last_div_edge = 0;
  always @(posedge `PLL_CTRL.div_clk) begin
    div_edges++;
    last_div_edge = $realtime;
  end

  always @(posedge ref_in) begin
    last_ref_edge = $realtime;
    div_at_last_ref = div_edges;
    if (`PLL_CTRL.preset && `PLL_CTRL.preset_hi) recount_high++;
    if (`PLL_CTRL.preset && `PLL_CTRL.preset_lo) recount_low++;
  end

  // Registers are driven between ref_clk rising edges. A write returns eight cycles later, once
  // lock and the outputs have answered it.
  task automatic write_reg(input logic [3:0] address, input logic [7:0] data);
    @(negedge ref_in);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ref_in);
    reg_we = 1'b0;
    repeat (8) @(negedge ref_in);
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [7:0] data);
    @(negedge ref_in);
    reg_addr = address;
    repeat (2) @(negedge ref_in);
    data = reg_rdata;
  endtask

  task automatic set_ctrl(input int bit_index, input bit value);
    logic [7:0] data;
    read_reg(CTRL, data);
    data[bit_index] = value;
    data[CTRL_RESTART] = 1'b0;
    write_reg(CTRL, data);
  endtask

  task automatic restart();
    logic [7:0] data;
    read_reg(CTRL, data);
    data[CTRL_RESTART] = 1'b1;
    write_reg(CTRL, data);
  endtask

  // a write to STATUS clears a held lol
  task automatic clear_lol();
    write_reg(STATUS, 8'h00);
  endtask

  // waits, polled every 10 ns and bounded in simulated time
  task automatic wait_lock(input real most_us);
    realtime start = $realtime;
    while (!lock && ($realtime - start) < most_us * US) #10000;
  endtask

  task automatic wait_unlock(input real most_us);
    realtime start = $realtime;
    while (lock && ($realtime - start) < most_us * US) #10000;
  endtask

  task automatic wait_lol(input real most_us);
    realtime start = $realtime;
    while (!lol && ($realtime - start) < most_us * US) #10000;
  endtask

  task automatic wait_flag(input real most_us);
    realtime start = $realtime;
    while (!mon_flag && ($realtime - start) < most_us * US) #10000;
  endtask

  task automatic wait_lol_clear(input real most_us);
    realtime start = $realtime;
    while (lol && ($realtime - start) < most_us * US) #10000;
  endtask

  task automatic wait_fail(input real most_us);
    realtime start = $realtime;
    while (!cal_fail && ($realtime - start) < most_us * US) #10000;
  endtask

  task automatic wait_us(input real time_us);
    #(time_us * US);
  endtask

  // reset with both clocks running, then released on a falling reference edge
  realtime released_at = 0;

  task automatic start(input real frequency);
    ref_hz = frequency;
    rst_n = 1'b0;
    repeat (8) @(posedge ref_in);
    @(negedge ref_in);
    rst_n = 1'b1;
    released_at = $realtime;
    watch();
  endtask

  // lock from reset within the specification's 40 us, or fail the case's remaining checks
  task automatic lock_from_reset(input real frequency, output bit locked);
    start(frequency);
    wait_lock(40.0);
    locked = lock_rises > 0;
    check(locked && lock_rise_at - released_at <= 40.0 * US,
          locked ? $sformatf("lock %.2f us after reset release, limit 40 us", microseconds(lock_rise_at - released_at))
                 : "lock within 40 us of reset release");
    if (!locked) note("the checks that need lock are not run");
  endtask

  // Lock settles, and the monitor starts and runs past its ignored cycles. The monitor's hold is
  // 4.1 us at 31.25 MHz, so the wait covers it with 1.8 us to spare.
  task automatic settle_in_lock();
    wait_us(6.0);
  endtask

  task automatic read_result(output int band, output int icp);
    logic [7:0] data;
    read_reg(RESULT, data);
    band = int'(data[3:0]);
    icp = int'(data[5:4]);
  endtask

  `include "logic_cases.svh"

  // simulated-time bound of every case
  initial begin
    void'($value$plusargs("limit_us=%f", limit_us));
    #(limit_us * US);
    check(1'b0, $sformatf("case ends within %.0f us of simulated time", limit_us));
    $display("DONE %s checks=%0d failed=%0d", name, checks, misses);
    $finish;
  end

  initial begin
    if (!$value$plusargs("name=%s", name) || !$value$plusargs("scenario=%s", scenario))
      $fatal(1, "logic_tb needs +name=CASE and +scenario=SCENARIO");
    void'($value$plusargs("fref=%f", fref));
    void'($value$plusargs("fref_step=%f", fref_step));
    void'($value$plusargs("reach=%h", reach));
    void'($value$plusargs("reach_step=%h", reach_step));
    void'($value$plusargs("rails_step=%h", rails_step));
    void'($value$plusargs("inner=%h", inner));
    void'($value$plusargs("side=%s", side));
    void'($value$plusargs("sign=%d", sign));
    void'($value$plusargs("auto=%d", auto_restart));
    void'($value$plusargs("error=%f", error_size));
    void'($value$plusargs("step_count=%d", step_count));
    void'($value$plusargs("forced_band=%d", forced_band));
    void'($value$plusargs("quiet_us=%f", quiet_us));
    void'($value$plusargs("offset_us=%f", offset_us));
    void'($value$plusargs("stop_us=%f", stop_us));
    ref_hz = fref;
    run_scenario();
    check(both_high == 0, $sformatf("lock and lol never high together (%0d times)", both_high));
    $display("DONE %s checks=%0d failed=%0d", name, checks, misses);
    $finish;
  end

endmodule
