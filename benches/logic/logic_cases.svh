// Scenarios of logic_tb, chosen by +scenario

int preset_cycles = 0;
always @(posedge ref_in) if (`PLL_CTRL.preset) preset_cycles++;

function automatic bit in_reach(int unsigned mask, int band);
  return band >= 0 && band < 16 && mask[band];
endfunction

function automatic string mhz(real frequency);
  return $sformatf("%.2f MHz", frequency / 1.0e6);
endfunction

task automatic check_band(input int band, input int unsigned mask, input real frequency);
  check(in_reach(mask, band),
        $sformatf("band %0d holds %s inside the window (bands %s do)", band, mhz(16.0 * frequency), band_list(mask)));
endtask

// mon_en rises once, exactly MONITOR_HOLD reference cycles after lock
task automatic check_monitor_hold();
  real cycles = (mon_en_rise_at - lock_rise_at) * ref_hz / 1.0e12;
  check(mon_en_rises == 1 && cycles > MONITOR_HOLD - 0.5 && cycles < MONITOR_HOLD + 0.5, (mon_en_rises > 0)
        ? $sformatf("mon_en rises %s, first %.2f reference cycles after lock (hold %0d)",
                    choose(mon_en_rises == 1, "once", $sformatf("%0d times", mon_en_rises)), cycles, MONITOR_HOLD)
        : $sformatf("mon_en rises %0d reference cycles after lock", MONITOR_HOLD));
endtask

// lock from reset at a reference in range
task automatic scenario_lock();
  bit locked;
  int band, icp;
  check(reach != 0, $sformatf("some band holds %s inside the window", mhz(16.0 * fref)));
  lock_from_reset(fref, locked);
  if (!locked) return;
  hold_lock();
  wait_us(10.0);
  check_lock_held("lock high and lol low for 10 us from lock");
  read_result(band, icp);
  note($sformatf("band %0d, pump step %0d, vctrl %.3f V", band, icp, vctrl));
  check_band(band, reach, fref);
  check(fail_rises == 0 && !cal_fail, "cal_fail stays low");
  check(flag_rises == 0, "mon_flag never rises");
  check(lol_rises == 0 && lock_falls == 0, "lol never rises and lock never falls");
  check(`PLL_CTRL.mon_en, "mon_en follows lock");
  check_monitor_hold();
endtask

// Only the band at one end of the bank reaches the target, and only near the window's end, so the
// vmid count misses 32 and the recount at that end decides. The runner scales the bank for this.
task automatic scenario_edge();
  bit high = (side == "high");
  int edge_band = high ? 0 : 15;
  int band, icp;
  check(reach == (32'd1 << edge_band),
        $sformatf("only band %0d holds %s inside the window (bands %s do)", edge_band, mhz(16.0 * fref), band_list(reach)));
  start(fref);
  wait_lock(40.0);
  check(lock_rises > 0, (lock_rises > 0)
        ? $sformatf("lock %.2f us after reset release, limit 40 us", microseconds(lock_rise_at - released_at))
        : "lock within 40 us of reset release");
  check(high ? recount_high > 0 : recount_low > 0,
        $sformatf("the band is recounted with the preset at the window's %s end", choose(high, "high", "low")));
  if (lock_rises == 0) return;
  hold_lock();
  wait_us(10.0);
  check_lock_held("lock high and lol low for 10 us from lock");
  read_result(band, icp);
  note($sformatf("band %0d, pump step %0d, vctrl %.3f V", band, icp, vctrl));
  check_band(band, reach, fref);
  check(fail_rises == 0, "cal_fail stays low");
  check(lol_rises == 0 && lock_falls == 0, "lol never rises and lock never falls");
  check(flag_rises == 0, "mon_flag never rises");
endtask

// no band reaches the target; side names the end of the range that it lies beyond
task automatic scenario_unreachable();
  bit high = (side == "high");
  logic [7:0] data;
  real most_us;
  check(reach == 0, $sformatf("no band holds %s inside the window (bands %s do)", mhz(16.0 * fref), band_list(reach)));
  start(fref);
  most_us = ref_cycles_to_us(1250.0);
  wait_fail(most_us);
  check(fail_rises > 0, $sformatf("cal_fail within 1250 reference cycles (%.1f us)%s", most_us,
        (fail_rises > 0) ? $sformatf(", at %.2f us", microseconds(fail_rise_at - released_at)) : ""));
  check(high ? recount_high > 0 : recount_low > 0,
        $sformatf("the band is recounted with the preset at the window's %s end first", choose(high, "high", "low")));
  wait_us(10.0);
  check(lock_rises == 0 && !lock, "lock never rises");
  check(cal_fail, "cal_fail holds");
  read_reg(STATUS, data);
  check(data[STATUS_FAIL] && !data[STATUS_LOCK], $sformatf("STATUS shows cal_fail without lock (0x%02h)", data));
  read_reg(RESULT, data);
  note($sformatf("RESULT 0x%02h, vctrl %.3f V", data, vctrl));
endtask

// The reference steps to a frequency that the band found can't reach at any vctrl, so lock is lost
// for good unless the search runs again.
task automatic scenario_lol_step();
  bit locked;
  int band, icp;
  realtime step_at;
  lock_from_reset(fref, locked);
  if (!locked) return;
  settle_in_lock();
  read_result(band, icp);
  check(reach_step != 0 && !in_reach(rails_step, band),
        $sformatf("band %0d can't hold %s even at the rails, and bands %s hold it inside the window",
                  band, mhz(16.0 * fref_step), band_list(reach_step)));
  if (auto_restart) set_ctrl(CTRL_AUTO_RESTART, 1'b1);
  watch();
  step_at = $realtime;
  ref_hz = fref_step;
  wait_lol(10.0);
  check(lol_rises > 0, (lol_rises > 0)
        ? $sformatf("lol %.2f us after the reference steps to %s", microseconds(lol_rise_at - step_at), mhz(fref_step))
        : "lol within 10 us of the reference step");
  check(lock_falls > 0, "lock falls");
  if (auto_restart) begin
    wait_lock(50.0);
    check(lock_rises > 0, (lock_rises > 0)
          ? $sformatf("auto restart locks again %.2f us after the step", microseconds(lock_rise_at - step_at))
          : "auto restart locks again within 50 us of the step");
  end else begin
    wait_us(20.0);
    check(lock_rises == 0 && lol && lol_falls == 0, "without auto restart lol holds and lock stays low");
    watch();
    step_at = $realtime;
    restart();
    wait_lock(40.0);
    check(lock_rises > 0, (lock_rises > 0)
          ? $sformatf("a restart locks again after %.2f us", microseconds(lock_rise_at - step_at))
          : "a restart locks again within 40 us");
  end
  if (lock_rises == 0) return;
  hold_lock();
  wait_us(5.0);
  check_lock_held("lock high and lol low for 5 us from the new lock");
  read_result(band, icp);
  note($sformatf("band %0d, pump step %0d, vctrl %.3f V", band, icp, vctrl));
  check_band(band, reach_step, fref_step);
endtask

// The oscillator is forced 10 % fast with the pump held until lol, then both are released. In lock
// the windows alternate between 32 and 256 cycles, so the error is seen within one of each and
// their handshakes.
localparam real LOSS_CYCLES = 320.0;

task automatic scenario_lol_error();
  bit locked;
  logic [7:0] data;
  real cycles;
  lock_from_reset(fref, locked);
  if (!locked) return;
  settle_in_lock();
  if (auto_restart) set_ctrl(CTRL_AUTO_RESTART, 1'b1);
  watch();
  pump_hold = 1'b1;
  osc_error = 0.10;
  wait_lol(ref_cycles_to_us(2.0 * LOSS_CYCLES));
  cycles = (lol_rise_at - watch_start) * ref_hz / 1.0e12;
  check(lol_rises > 0 && cycles <= LOSS_CYCLES, (lol_rises > 0)
        ? $sformatf("lol %.0f reference cycles after a 10 %% error with the pump held, limit %.0f", cycles, LOSS_CYCLES)
        : $sformatf("lol within %.0f reference cycles of a 10 %% error with the pump held", LOSS_CYCLES));
  check(lock_falls > 0, "lock falls");
  osc_error = 0.0;
  pump_hold = 1'b0;
  watch();
  if (!auto_restart) begin
    wait_us(20.0);
    check(lock_rises == 0 && lol, "without auto restart lol holds lock low after the error goes");
    watch();
    clear_lol();
  end
  wait_lock(40.0);
  check(lock_rises > 0, (lock_rises > 0)
        ? $sformatf("lock again %.2f us after %s", microseconds(lock_rise_at - watch_start),
                    choose(auto_restart, "the error goes", "STATUS is written"))
        : $sformatf("lock again within 40 us of %s", choose(auto_restart, "the error going", "STATUS being written")));
  if (lock_rises == 0) return;
  hold_lock();
  wait_us(5.0);
  check_lock_held("lock high and lol low for 5 us from the new lock");
  read_reg(RETRIES, data);
  check(auto_restart ? data >= 1 : data == 0, $sformatf("RETRIES counts %s (%0d)",
        choose(auto_restart, "the rerun", "no rerun without auto restart"), data));
endtask

// The reference stops low for stop_us. With the pump on, the watchdog counts 4 div_clk cycles
// without a reference edge, and 8 more are allowed for its synchroniser and the reset synchroniser.
// Without a reference the pump pulls vctrl down and div_clk slows, so a longer count would let
// lock stand through a short stop. Without auto restart the held lol keeps lock low until STATUS
// is written.
localparam int REF_LOST_CYCLES = 12;

task automatic scenario_ref_stop();
  bit locked;
  realtime last_edge;
  longint div_at_stop;
  longint lock_cycles, mon_en_cycles;
  lock_from_reset(fref, locked);
  if (!locked) return;
  settle_in_lock();
  if (auto_restart) set_ctrl(CTRL_AUTO_RESTART, 1'b1);
  check(`PLL_CTRL.mon_en, "mon_en high before the reference stops");
  @(negedge ref_in);
  ref_running = 1'b0;
  watch();
  last_edge = last_ref_edge;
  div_at_stop = div_at_last_ref;
  wait_us(stop_us);
  lock_cycles = div_at_lock_fall - div_at_stop;
  mon_en_cycles = div_at_mon_en_fall - div_at_stop;
  check(lock_falls > 0 && lock_cycles <= REF_LOST_CYCLES, (lock_falls > 0)
        ? $sformatf("lock falls %0d div_clk cycles (%.3f us) after the last reference edge, limit %0d",
                    lock_cycles, microseconds(lock_fall_at - last_edge), REF_LOST_CYCLES)
        : $sformatf("lock falls while the reference is stopped for %.1f us", stop_us));
  check(mon_en_falls > 0 && mon_en_cycles <= REF_LOST_CYCLES, (mon_en_falls > 0)
        ? $sformatf("mon_en falls %0d div_clk cycles after the last reference edge, limit %0d", mon_en_cycles,
                    REF_LOST_CYCLES)
        : $sformatf("mon_en falls while the reference is stopped for %.1f us", stop_us));
  check(lol && lol_rises > 0, "lol rises while the reference is stopped");
  check(lock_rises == 0 && !lock, "lock stays low while the reference is stopped");
  check(flag_rises == 0, "mon_flag never rises while the reference is stopped");
  note($sformatf("vctrl %.3f V and %0d div_clk cycles in %.1f us without a reference", vctrl,
                 div_edges - div_at_stop, stop_us));
  ref_running = 1'b1;
  watch();
  if (lock) begin
    wait_unlock(20.0);
    note($sformatf("lock still high when the reference returns, and %s", (lock_falls > 0)
                   ? $sformatf("it falls %.2f us later", microseconds(lock_fall_at - watch_start))
                   : "it holds for 20 us"));
    watch();
  end
  if (!auto_restart) begin
    wait_us(20.0);
    check(lock_rises == 0 && lol, "without auto restart lol holds lock low after the reference returns");
    watch();
    clear_lol();
  end
  wait_lock(40.0);
  check(lock_rises > 0, (lock_rises > 0)
        ? $sformatf("lock again %.2f us after %s", microseconds(lock_rise_at - watch_start),
                    choose(auto_restart, "the reference returns", "STATUS is written"))
        : "lock again within 40 us");
  check(flag_rises == 0, "mon_flag never rises while the loop locks again");
  if (lock_rises == 0) return;
  hold_lock();
  wait_us(5.0);
  check_lock_held("lock high and lol low for 5 us from the new lock");
endtask

// A dead div_clk, from lock or from reset. In lock the toggle seen from the reference side drops
// lock four to six reference cycles after the last div_clk edge. From reset the count handshake
// times out and reads zero, so the search fails.
task automatic scenario_div_dead();
  bit locked;
  logic [7:0] data;
  realtime last_div;
  real cycles;
  if (side == "start") begin
    div_dead = 1'b1;
    start(fref);
    wait_fail(ref_cycles_to_us(2500.0));
    check(fail_rises > 0, (fail_rises > 0)
          ? $sformatf("cal_fail %.2f us after reset release", microseconds(fail_rise_at - released_at))
          : "cal_fail within 2500 reference cycles of reset release");
  end else begin
    lock_from_reset(fref, locked);
    if (!locked) return;
    settle_in_lock();
    check(`PLL_CTRL.mon_en, "mon_en high before div_clk stops");
    // the stop comes just after a div_clk edge, or just before the next one
    @(posedge `PLL_CTRL.div_clk);
    if (side == "late") #(0.9e12 / ref_hz);
    watch();
    last_div = last_div_edge;
    div_dead = 1'b1;
    wait_unlock(ref_cycles_to_us(20.0));
    cycles = (lock_fall_at - last_div) * ref_hz / 1.0e12;
    check(lock_falls > 0 && cycles >= 3.5 && cycles <= 6.5, (lock_falls > 0)
          ? $sformatf("lock falls %.2f reference cycles after the last div_clk edge, 4 to 6 expected", cycles)
          : "lock falls within 20 reference cycles of div_clk stopping");
    check(mon_en_falls > 0 && mon_en_fall_at == lock_fall_at, "mon_en falls with lock");
    check(lol_rises > 0 && lol_rise_at == lock_fall_at, "lol rises with the fall of lock");
  end
  wait_us(10.0);
  read_reg(COUNT, data);
  check(data == 0, $sformatf("COUNT reads 0 after the handshake times out (0x%02h)", data));
  read_reg(STATUS, data);
  note($sformatf("STATUS 0x%02h with div_clk dead", data));
  check(lock_rises == 0 && !lock, "lock never rises while div_clk is dead");
  if (side == "start") begin
    check(cal_fail, "cal_fail holds");
    return;
  end
  check(lol && lol_falls == 0, "lol holds while div_clk is dead");
  div_dead = 1'b0;
  wait_us(5.0);
  check(lock_rises == 0, "lock stays low after div_clk returns until STATUS is written");
  watch();
  clear_lol();
  wait_lock(40.0);
  check(lock_rises > 0, (lock_rises > 0)
        ? $sformatf("lock again %.2f us after STATUS is written", microseconds(lock_rise_at - watch_start))
        : "lock again within 40 us of STATUS being written");
endtask

// a 3 % oscillator error with the pump held, from lock with the monitor running
task automatic scenario_detect();
  bit locked;
  realtime forced_at;
  lock_from_reset(fref, locked);
  if (!locked) return;
  settle_in_lock();
  check(flag_rises == 0, "mon_flag stays low in lock");
  check(`PLL_CTRL.mon_en, "mon_en high in lock");
  watch();
  forced_at = $realtime;
  pump_hold = 1'b1;
  osc_error = 0.03 * sign;
  wait_flag(4.0);
  check(flag_rises > 0 && flag_rise_at - forced_at <= 2.0 * US, (flag_rises > 0)
        ? $sformatf("mon_flag %.3f us after a %s3 %% error, limit 2 us", microseconds(flag_rise_at - forced_at),
                    choose(sign > 0, "+", "-"))
        : $sformatf("mon_flag within 2 us of a %s3 %% error", choose(sign > 0, "+", "-")));
endtask

// band override: a neighbour that locks well inside the window, then a band far from the target
task automatic scenario_reg_band();
  bit locked;
  int band, icp, neighbour, far;
  real found_vctrl, forced_vctrl;
  logic [7:0] data;
  lock_from_reset(fref, locked);
  if (!locked) return;
  settle_in_lock();
  read_result(band, icp);
  found_vctrl = vctrl;
  neighbour = in_reach(inner, band - 1) ? band - 1 : band + 1;
  check(in_reach(inner, neighbour),
        $sformatf("a neighbour of band %0d holds %s 0.15 V inside the window (bands %s do)", band, mhz(16.0 * fref),
                  band_list(inner)));
  if (!in_reach(inner, neighbour)) return;

  // The override takes the band at once, so it is set while the restart holds lock low.
  write_reg(BAND, {2'b00, 2'(icp), 4'(neighbour)});
  watch();
  restart();
  set_ctrl(CTRL_BAND_OVERRIDE, 1'b1);
  wait_lock(40.0);
  check(lock_rises > 0, $sformatf("lock with band %0d forced", neighbour));
  check(`PLL_CTRL.band == 4'(neighbour), $sformatf("band output follows the override (%0d)", `PLL_CTRL.band));
  settle_in_lock();
  forced_vctrl = vctrl;
  note($sformatf("vctrl %.3f V on band %0d, %.3f V on band %0d", found_vctrl, band, forced_vctrl, neighbour));
  check((neighbour > band) ? forced_vctrl > found_vctrl + 0.01 : forced_vctrl < found_vctrl - 0.01,
        $sformatf("vctrl moves %s on the %s band", choose(neighbour > band, "up", "down"),
                  choose(neighbour > band, "slower", "faster")));

  far = (band >= 8) ? 0 : 15;
  check(!in_reach(reach, far), $sformatf("band %0d can't hold %s", far, mhz(16.0 * fref)));
  watch();
  restart();
  write_reg(BAND, {2'b00, 2'(icp), 4'(far)});
  wait_us(20.0);
  check(lock_rises == 0 && !lock, $sformatf("no lock with band %0d forced", far));
  check(`PLL_CTRL.band == 4'(far), $sformatf("band output follows the override (%0d)", `PLL_CTRL.band));
  read_reg(COUNT, data);
  check((far == 0) ? data > 34 : data < 30,
        $sformatf("COUNT %0d shows band %0d %s", data, far, choose(far == 0, "fast", "slow")));

  set_ctrl(CTRL_BAND_OVERRIDE, 1'b0);
  watch();
  restart();
  wait_lock(40.0);
  check(lock_rises > 0, "lock again with the override off");
  read_result(band, icp);
  check_band(band, reach, fref);
endtask

// largest pump current into the filter since it was cleared
real peak_current = 0.0;
always @(dut.current) if (dut.current > peak_current || -dut.current > peak_current)
  peak_current = (dut.current > 0.0) ? dut.current : -dut.current;

// pump override: a step two away from the one chosen
task automatic scenario_reg_pump();
  bit locked;
  int band, icp, forced;
  real chosen_peak;
  lock_from_reset(fref, locked);
  if (!locked) return;
  settle_in_lock();
  read_result(band, icp);
  peak_current = 0.0;
  wait_us(2.0);
  chosen_peak = peak_current;
  forced = (icp >= 2) ? icp - 2 : icp + 2;
  write_reg(BAND, {2'b00, 2'(forced), 4'(band)});
  set_ctrl(CTRL_PUMP_OVERRIDE, 1'b1);
  watch();
  restart();
  wait_lock(40.0);
  check(lock_rises > 0, $sformatf("lock with pump step %0d forced", forced));
  check(`PLL_CTRL.icp == 2'(forced), $sformatf("icp output follows the override (%0d, chosen %0d)", `PLL_CTRL.icp, icp));
  peak_current = 0.0;
  hold_lock();
  wait_us(10.0);
  check_lock_held("lock high and lol low for 10 us on the forced step");
  check((forced > icp) ? peak_current > 1.1 * chosen_peak : peak_current < chosen_peak / 1.1,
        $sformatf("the model's pump runs %.1f uA on step %0d against %.1f uA on step %0d",
                  peak_current * 1.0e6, forced, chosen_peak * 1.0e6, icp));
  set_ctrl(CTRL_PUMP_OVERRIDE, 1'b0);
  watch();
  restart();
  wait_lock(40.0);
  check(lock_rises > 0, "lock again with the override off");
  check(`PLL_CTRL.icp == 2'(icp), $sformatf("icp back to the chosen step (%0d)", `PLL_CTRL.icp));
endtask

// enable off and on
task automatic scenario_reg_enable();
  bit locked;
  int band, icp;
  lock_from_reset(fref, locked);
  if (!locked) return;
  settle_in_lock();
  watch();
  set_ctrl(CTRL_ENABLE, 1'b0);
  wait_us(5.0);
  check(!lock && lock_falls > 0, "lock falls with enable off");
  check(!`PLL_CTRL.bias_en && !`PLL_CTRL.vco_en && !`PLL_CTRL.cp_en, "bias, oscillator and pump off");
  check(!`PLL_CTRL.mon_en, "mon_en low");
  check(lock_rises == 0 && fail_rises == 0, "no lock and no cal_fail while disabled");
  watch();
  set_ctrl(CTRL_ENABLE, 1'b1);
  wait_lock(40.0);
  check(lock_rises > 0, (lock_rises > 0)
        ? $sformatf("lock %.2f us after enable", microseconds(lock_rise_at - watch_start))
        : "lock within 40 us of enable");
  read_result(band, icp);
  check_band(band, reach, fref);
endtask

// restart from lock
task automatic scenario_reg_restart();
  bit locked;
  int band, icp;
  logic [7:0] data;
  lock_from_reset(fref, locked);
  if (!locked) return;
  settle_in_lock();
  watch();
  preset_cycles = 0;
  restart();
  read_reg(CTRL, data);
  check(!data[CTRL_RESTART], $sformatf("restart clears itself (CTRL 0x%02h)", data));
  wait_lock(40.0);
  check(lock_falls > 0 && preset_cycles > 0, "a restart drops lock and searches again");
  check(lock_rises > 0, (lock_rises > 0)
        ? $sformatf("lock %.2f us after the restart", microseconds(lock_rise_at - watch_start))
        : "lock within 40 us of the restart");
  read_result(band, icp);
  check_band(band, reach, fref);
  check(fail_rises == 0, "cal_fail stays low");
endtask

// monitor enable off from reset, then on, then a 3 % error
task automatic scenario_reg_monitor();
  logic [7:0] data;
  realtime forced_at;
  start(fref);
  set_ctrl(CTRL_MONITOR, 1'b0);
  wait_lock(40.0);
  check(lock_rises > 0, "lock with the monitor off");
  if (lock_rises == 0) return;
  settle_in_lock();
  check(mon_en_rises == 0 && !`PLL_CTRL.mon_en, "mon_en stays low with the monitor off");
  read_reg(MONHITS, data);
  check(data == 0, $sformatf("MONHITS stays 0 (%0d)", data));
  watch();
  set_ctrl(CTRL_MONITOR, 1'b1);
  check(mon_en_rises > 0 && `PLL_CTRL.mon_en, "mon_en rises at once with the monitor on, its hold long past");
  forced_at = $realtime;
  pump_hold = 1'b1;
  osc_error = 0.03;
  wait_flag(4.0);
  check(flag_rises > 0 && flag_rise_at - forced_at <= 2.0 * US, (flag_rises > 0)
        ? $sformatf("mon_flag %.3f us after a 3 %% error, limit 2 us", microseconds(flag_rise_at - forced_at))
        : "mon_flag within 2 us of a 3 % error");
  check(lock_falls == 0 || flag_rise_at <= lock_fall_at, "mon_flag rises before the counting detector drops lock");
endtask

// Four hits in four cycles never come from a 3 % error, which hits about every second cycle, and
// the default of two in sixteen flags it. The counting detector drops lock on the error within one
// long window, which ends the strict part, and the default is tried after a fresh lock.
localparam logic [7:0] MONCFG_STRICT = {6'd4, 2'd3};

task automatic scenario_reg_moncfg();
  bit locked;
  logic [7:0] data;
  realtime forced_at;
  lock_from_reset(fref, locked);
  if (!locked) return;
  settle_in_lock();
  write_reg(MONCFG, MONCFG_STRICT);
  read_reg(MONCFG, data);
  note($sformatf("MONCFG 0x%02h", data));
  watch();
  pump_hold = 1'b1;
  osc_error = 0.03;
  wait_unlock(ref_cycles_to_us(2.0 * LOSS_CYCLES));
  check(lock_falls > 0, "the counting detector drops lock on the error");
  check(flag_rises == 0, "no mon_flag under a 3 % error with MONCFG at four hits in four cycles");
  read_reg(MONHITS, data);
  check(data > 0, $sformatf("MONHITS counts the hits (%0d)", data));
  osc_error = 0.0;
  pump_hold = 1'b0;
  write_reg(MONCFG, MONCFG_RESET);
  watch();
  clear_lol();
  wait_lock(40.0);
  check(lock_rises > 0, "lock again after STATUS is written");
  if (lock_rises == 0) return;
  settle_in_lock();
  watch();
  forced_at = $realtime;
  pump_hold = 1'b1;
  osc_error = 0.03;
  wait_flag(4.0);
  check(flag_rises > 0 && flag_rise_at - forced_at <= 2.0 * US, (flag_rises > 0)
        ? $sformatf("mon_flag %.3f us after the error with MONCFG restored", microseconds(flag_rise_at - forced_at))
        : "mon_flag within 2 us of the error with MONCFG restored");
endtask

// every register read in lock
task automatic scenario_reg_read();
  bit locked;
  logic [7:0] data, result;
  lock_from_reset(fref, locked);
  if (!locked) return;
  settle_in_lock();
  read_reg(STATUS, data);
  check(data[STATUS_LOCK] && !data[STATUS_LOL] && !data[STATUS_FLAG] && !data[STATUS_FAIL],
        $sformatf("STATUS shows lock alone (0x%02h)", data));
  read_reg(RESULT, data);
  check(data[3:0] == `PLL_CTRL.band && data[5:4] == `PLL_CTRL.icp,
        $sformatf("RESULT 0x%02h matches band %0d and pump step %0d", data, `PLL_CTRL.band, `PLL_CTRL.icp));
  read_reg(COUNT, data);
  check(data >= 31 && data <= 33, $sformatf("COUNT %0d in lock", data));
  read_reg(MONHITS, data);
  check(data == 0, $sformatf("MONHITS %0d in lock", data));
  read_reg(CTRL, data);
  check(data == CTRL_RESET, $sformatf("CTRL reads its reset value (0x%02h)", data));
  read_reg(BAND, data);
  check(data == BAND_RESET, $sformatf("BAND reads its reset value (0x%02h)", data));
  read_reg(MONCFG, data);
  check(data == MONCFG_RESET, $sformatf("MONCFG reads its reset value (0x%02h)", data));
  read_reg(RETRIES, data);
  check(data == 0, $sformatf("RETRIES %0d after a lock from reset", data));
  for (int address = 8; address < 16; address++) begin
    read_reg(4'(address), data);
    check(data == 0, $sformatf("unused address 0x%0h reads 0 (0x%02h)", address, data));
  end
  write_reg(BAND, 8'h2A);
  read_reg(BAND, data);
  check(data == 8'h2A, $sformatf("BAND reads back what was written (0x%02h)", data));
  write_reg(BAND, BAND_RESET);
  read_reg(RESULT, result);
  for (int address = int'(STATUS); address <= int'(RETRIES); address++)
    if (address != int'(MONCFG)) write_reg(4'(address), 8'hFF);
  read_reg(STATUS, data);
  check(data[STATUS_LOCK] && !data[STATUS_FAIL], $sformatf("a write leaves STATUS alone (0x%02h)", data));
  read_reg(RESULT, data);
  check(data == result, $sformatf("a write leaves RESULT alone (0x%02h)", data));
  check(lock, "lock holds through the register accesses");
endtask

// A held error with the monitor gated: the counting detector alone must raise lol, and lock must
// not rise again while the error stands, since lock and loss both test the 256-cycle window.
task automatic scenario_gated();
  realtime forced_at;
  real limit_us = 20.0;
  start(fref);
  set_ctrl(CTRL_MONITOR, 1'b0);
  wait_lock(40.0);
  check(lock_rises > 0, (lock_rises > 0)
        ? $sformatf("lock %.2f us after reset release with the monitor gated", microseconds(lock_rise_at - released_at))
        : "lock within 40 us with the monitor gated");
  if (lock_rises == 0) return;
  settle_in_lock();
  wait_us(offset_us);
  watch();
  forced_at = $realtime;
  pump_hold = 1'b1;
  osc_error = sign * error_size;
  wait_lol(limit_us);
  check(lol_rises > 0, (lol_rises > 0)
        ? $sformatf("lol %.2f us after a %s%.0f %% error, limit %.0f us", microseconds(lol_rise_at - forced_at),
                    choose(sign > 0, "+", "-"), 100.0 * error_size, limit_us)
        : $sformatf("lol within %.0f us of the error", limit_us));
  check(lock_falls > 0 && !lock, "lock falls");
  watch();
  wait_us(60.0);
  check(lock_rises == 0, "lock never rises again in 60 us while the error stands");
  check(lol && lol_falls == 0, "lol stays high");
  check(mon_en_rises == 0 && flag_rises == 0, "mon_en and mon_flag stay low with the monitor gated");
endtask

// No lock within 1250 reference cycles of the pump's enable: the pump is held from reset, and the
// reference lies 2 % off the band's vmid frequency, beyond the 256-cycle test.
localparam real TIMEOUT_CYCLES = 1250.0;

task automatic scenario_no_lock();
  logic [7:0] data;
  realtime enabled_at;
  real cycles;
  int presets;
  pump_hold = 1'b1;
  start(fref);
  if (auto_restart) set_ctrl(CTRL_AUTO_RESTART, 1'b1);
  fork
    wait (`PLL_CTRL.cp_en);
    wait_us(ref_cycles_to_us(TIMEOUT_CYCLES));
  join_any
  disable fork;
  check(`PLL_CTRL.cp_en, "the search ends with the pump enabled");
  if (!`PLL_CTRL.cp_en) return;
  enabled_at = $realtime;
  wait_lol(ref_cycles_to_us(TIMEOUT_CYCLES + 50.0));
  cycles = (lol_rise_at - enabled_at) * ref_hz / 1.0e12;
  check(lol_rises > 0 && cycles >= TIMEOUT_CYCLES - 0.5 && cycles <= TIMEOUT_CYCLES + 4.0, (lol_rises > 0)
        ? $sformatf("lol %.1f reference cycles (%.2f us) after the pump's enable, %.0f expected", cycles,
                    microseconds(lol_rise_at - enabled_at), TIMEOUT_CYCLES)
        : $sformatf("lol within %.0f reference cycles of the pump's enable", TIMEOUT_CYCLES + 50.0));
  check(lock_rises == 0, "lock never rises");
  presets = preset_cycles;
  wait_us(10.0);
  read_reg(RETRIES, data);
  if (auto_restart) begin
    check(preset_cycles > presets && data >= 1,
          $sformatf("auto restart searches again (RETRIES %0d, %0d preset cycles since lol)", data, preset_cycles - presets));
    pump_hold = 1'b0;
    watch();
    wait_lock(100.0);
    check(lock_rises > 0, (lock_rises > 0)
          ? $sformatf("lock %.2f us after the pump is released", microseconds(lock_rise_at - watch_start))
          : "lock within 100 us of the pump being released");
  end else begin
    check(preset_cycles == presets && data == 0, $sformatf("no search without auto restart (RETRIES %0d)", data));
    check(lol && lol_falls == 0 && cal_fail == 0, "lol holds, cal_fail stays low");
    read_reg(STATUS, data);
    check(data[6:4] == STATE_TRACK && data[STATUS_LOL], $sformatf("STATUS shows lol in TRACK (0x%02h)", data));
  end
endtask

// A fault that never locks, with auto restart on: a held error with the monitor gated, from lock
// (side "error"), or the pump held from reset with the reference 2 % off the band's vmid frequency
// (side "pump"). Each rerun searches again and times out again, and lol must stay high from its
// first rise through all of them. A write to STATUS clears it, and so does the lock that follows
// once the fault is taken away.
task automatic scenario_never_lock();
  logic [7:0] data, reruns;
  int presets;
  if (side == "pump") pump_hold = 1'b1;
  start(fref);
  set_ctrl(CTRL_AUTO_RESTART, 1'b1);
  if (side == "error") begin
    set_ctrl(CTRL_MONITOR, 1'b0);
    wait_lock(40.0);
    check(lock_rises > 0, "lock with the monitor gated before the error");
    if (lock_rises == 0) return;
    settle_in_lock();
    pump_hold = 1'b1;
    osc_error = sign * error_size;
  end
  watch();
  wait_lol(ref_cycles_to_us(2.0 * TIMEOUT_CYCLES));
  check(lol_rises > 0, (lol_rises > 0)
        ? $sformatf("lol %.2f us after the fault", microseconds(lol_rise_at - watch_start))
        : $sformatf("lol within %.0f reference cycles of the fault", 2.0 * TIMEOUT_CYCLES));
  if (lol_rises == 0) return;
  presets = preset_cycles;
  hold_lol();
  wait_us(quiet_us);
  check_lol_held($sformatf("lol high from its first rise through %.0f us of reruns", quiet_us));
  check(lock_rises == 0 && !lock, "lock never rises while the fault stands");
  read_reg(RETRIES, reruns);
  check(preset_cycles > presets && reruns >= 2,
        $sformatf("auto restart keeps searching again (RETRIES %0d, %0d preset cycles)", reruns, preset_cycles - presets));
  read_reg(STATUS, data);
  check(data[STATUS_LOL] && !data[STATUS_LOCK], $sformatf("STATUS shows lol without lock (0x%02h)", data));

  // a register write clears the shown lol, and the next timeout sets it again
  clear_lol();
  check(!lol, "a write to STATUS clears lol");
  watch();
  wait_lol(ref_cycles_to_us(2.0 * TIMEOUT_CYCLES));
  check(lol_rises > 0, "lol again while the fault stands");

  // lock clears lol on the edge it rises
  watch();
  pump_hold = 1'b0;
  osc_error = 0.0;
  wait_lock(100.0);
  check(lock_rises > 0, (lock_rises > 0)
        ? $sformatf("lock %.2f us after the fault is taken away", microseconds(lock_rise_at - watch_start))
        : "lock within 100 us of the fault being taken away");
  if (lock_rises == 0) return;
  check(lol_falls == 1 && lol_fall_at == lock_rise_at, "lol falls on the edge that lock rises");
  hold_lock();
  wait_us(5.0);
  check_lock_held("lock high and lol low for 5 us from the new lock");
endtask

// The reference lies out of range until cal_fail, then returns into range. With auto restart the
// retry, every 1024 reference cycles, finds it, and cal_fail holds until the retry's search ends.
localparam real RETRY_CYCLES = 1024.0;

bit rerun_seen = 1'b0;
always @(posedge ref_in) if (`PLL_CTRL.rerun) rerun_seen = 1'b1;

task automatic scenario_fail_return();
  logic [7:0] data;
  int band, icp;
  start(fref);
  set_ctrl(CTRL_AUTO_RESTART, 1'b1);
  wait_fail(ref_cycles_to_us(1250.0));
  check(fail_rises > 0, $sformatf("cal_fail at %s", mhz(16.0 * fref)));
  if (fail_rises == 0) return;
  // above the range a retry is short, so one is let run and fail again first
  if (fref > 62.5e6) begin
    wait (`PLL_CTRL.rerun);
    wait (!`PLL_CTRL.rerun);
    repeat (4) @(negedge ref_in);
    read_reg(STATUS, data);
    check(data[6:4] == STATE_FAIL && data[STATUS_FAIL] && !data[STATUS_RERUN] && fail_falls == 0,
          $sformatf("a retry that fails again leaves FAIL with cal_fail held and no rerun shown (STATUS 0x%02h)", data));
  end
  wait_us(1.0);
  watch();
  rerun_seen = 1'b0;
  ref_hz = fref_step;
  wait_lock(ref_cycles_to_us(RETRY_CYCLES) + 45.0);
  check(lock_rises > 0, (lock_rises > 0)
        ? $sformatf("lock %.2f us after the reference returns to %s", microseconds(lock_rise_at - watch_start), mhz(fref_step))
        : $sformatf("lock within one retry and 45 us of the reference returning to %s", mhz(fref_step)));
  check(rerun_seen, "STATUS shows a rerun while the retry searches");
  check(fail_falls <= 1 && (fail_falls == 0 || lock_rises > 0 && !cal_fail), "cal_fail holds until the retry's search ends");
  if (lock_rises == 0) return;
  wait_us(5.0);
  read_result(band, icp);
  check_band(band, reach_step, fref_step);
  read_reg(STATUS, data);
  check(data[STATUS_LOCK] && !data[STATUS_FAIL] && !data[STATUS_RERUN] && !data[STATUS_LOL],
        $sformatf("STATUS shows lock alone (0x%02h)", data));
  read_reg(RETRIES, data);
  check(data >= 1, $sformatf("RETRIES counts the retries (%0d)", data));
endtask

// A register write during a retry takes effect at once: a restart, a disable or a band override.
task automatic scenario_retry_write();
  logic [7:0] data;
  int presets;
  start(fref);
  set_ctrl(CTRL_AUTO_RESTART, 1'b1);
  wait_fail(ref_cycles_to_us(1250.0));
  check(fail_rises > 0, $sformatf("cal_fail at %s", mhz(16.0 * fref)));
  if (fail_rises == 0) return;
  fork
    wait (`PLL_CTRL.rerun && `PLL_CTRL.state_code == STATE_SEARCH);
    wait_us(ref_cycles_to_us(2.0 * RETRY_CYCLES));
  join_any
  disable fork;
  check(`PLL_CTRL.rerun && `PLL_CTRL.state_code == STATE_SEARCH && cal_fail, "a retry searches with cal_fail held");
  watch();
  ref_hz = fref_step;
  if (side == "restart") begin
    restart();
    read_reg(STATUS, data);
    check(!data[STATUS_RERUN] && !data[STATUS_FAIL], $sformatf("a restart ends the retry and clears cal_fail (STATUS 0x%02h)", data));
    wait_lock(40.0);
    check(lock_rises > 0, (lock_rises > 0)
          ? $sformatf("lock %.2f us after the restart", microseconds(lock_rise_at - watch_start))
          : "lock within 40 us of the restart");
  end else if (side == "disable") begin
    set_ctrl(CTRL_ENABLE, 1'b0);
    read_reg(STATUS, data);
    check(data[6:4] == STATE_IDLE && !data[STATUS_RERUN] && !data[STATUS_FAIL] && !`PLL_CTRL.bias_en,
          $sformatf("a disable ends the retry, clears cal_fail and turns the PLL off (STATUS 0x%02h)", data));
    presets = preset_cycles;
    wait_us(ref_cycles_to_us(2.5 * RETRY_CYCLES));
    check(preset_cycles == presets && !`PLL_CTRL.bias_en && !cal_fail && lock_rises == 0,
          "no retry while disabled");
    watch();
    set_ctrl(CTRL_ENABLE, 1'b1);
    wait_lock(40.0);
    check(lock_rises > 0, "lock within 40 us of enable");
  end else begin
    write_reg(BAND, {4'b0000, 4'(forced_band)});
    set_ctrl(CTRL_BAND_OVERRIDE, 1'b1);
    read_reg(STATUS, data);
    check(data[6:4] == STATE_TRACK && !data[STATUS_RERUN] && !data[STATUS_FAIL] && `PLL_CTRL.cp_en &&
          `PLL_CTRL.band == 4'(forced_band),
          $sformatf("a band override ends the retry in TRACK on band %0d (STATUS 0x%02h)", forced_band, data));
    wait_lock(40.0);
    check(lock_rises > 0, $sformatf("lock on the forced band %0d within 40 us", forced_band));
  end
  check(!cal_fail, "cal_fail low at the end");
endtask

// Long lock with seeded reference jitter: neither the counting tests nor the divided-clock toggle
// may see a loss. Lock and lol are held from the lock's rise, so that a drop during the settling
// wait counts too. The run of equal toggle samples is measured here rather than read from the
// toggle's own counter, which saturates at the length that stops it.
int toggle_run = 0, toggle_run_most = 0, toggle_locked_edges = 0;
always @(posedge `PLL_CTRL.ref_clk) begin
  if (`PLL_CTRL.toggle.toggle_ref == `PLL_CTRL.toggle.toggle_last) toggle_run++;
  else toggle_run = 0;
  if (lock) begin
    toggle_locked_edges++;
    if (toggle_run + 1 > toggle_run_most) toggle_run_most = toggle_run + 1;
  end
end

task automatic scenario_quiet();
  bit locked;
  lock_from_reset(fref, locked);
  if (!locked) return;
  hold_lock();
  toggle_run_most = 0;
  toggle_locked_edges = 0;
  settle_in_lock();
  wait_us(quiet_us);
  note($sformatf("at most %0d equal toggle samples in a row over %0d reference edges in lock", toggle_run_most,
                 toggle_locked_edges));
  check_lock_held($sformatf("lock high and lol low from lock through %.0f us more with %.0f ps rms jitter",
                            quiet_us, jitter_ps));
  check(lock_falls == 0 && lol_rises == 0 && flag_rises == 0,
        $sformatf("no lock drop, lol or mon_flag from reset release (%0d, %0d, %0d)", lock_falls, lol_rises, flag_rises));
  check(toggle_locked_edges > 0 && toggle_run_most <= 3,
        $sformatf("the toggle reads at most three equal samples in a row in lock (%0d)", toggle_run_most));
endtask

// The reference steps during the search (at the middle of its step_count-th count) or in lock. The
// end state must be a lock on a band that holds the new reference inside the window, or a flag.
task automatic scenario_ref_step();
  int seen = 0;
  int band, icp;
  realtime step_at;
  bit locked;
  bit flagged;
  start(fref);
  if (auto_restart) set_ctrl(CTRL_AUTO_RESTART, 1'b1);
  if (step_count == 0) begin
    wait_lock(40.0);
    check(lock_rises > 0, "lock before the step");
    if (lock_rises == 0) return;
    settle_in_lock();
  end else begin
    while (seen < step_count) begin
      @(posedge ref_in);
      if (`PLL_CTRL.count_start && `PLL_CTRL.state_code == STATE_SEARCH) seen++;
    end
    repeat (16) @(posedge ref_in);
    check(`PLL_CTRL.state_code == STATE_SEARCH, $sformatf("the step comes in the search's count %0d", step_count));
  end
  watch();
  step_at = $realtime;
  ref_hz = fref_step;
  if (step_count == 0) begin
    wait_lol(ref_cycles_to_us(2.0 * LOSS_CYCLES));
    check(lol_rises > 0 && lock_falls > 0, "lock falls and lol rises after a step in lock");
  end
  if (auto_restart) begin
    wait_lock(100.0);
    check(lock_rises > 0, (lock_rises > 0)
          ? $sformatf("lock %.2f us after the step to %s", microseconds(lock_rise_at - step_at), mhz(fref_step))
          : $sformatf("lock within 100 us of the step to %s", mhz(fref_step)));
    if (lock_rises == 0) return;
    wait_us(10.0);
  end else begin
    wait_us(60.0);
  end
  read_result(band, icp);
  note($sformatf("%s: band %0d, vctrl %.3f V, lock %0d, lol %0d, cal_fail %0d", choose(auto_restart, "auto", "manual"),
                 band, vctrl, lock, lol, cal_fail));
  flagged = lol || cal_fail;
  check(lock != flagged, "the end state is a lock or a flag, not both and not neither");
  if (lock) begin
    check_band(band, reach_step, fref_step);
    check(vctrl >= pll_params::value("window_low") && vctrl <= pll_params::value("window_high"),
          $sformatf("vctrl %.3f V inside the window in lock", vctrl));
    check(lock_last_fall_at < lock_rise_at, (lock_last_fall_at < lock_rise_at)
          ? "lock holds from its first rise after the step"
          : $sformatf("lock holds from its first rise after the step (it fell at %.2f us after the step)",
                      microseconds(lock_last_fall_at - step_at)));
  end
  if (auto_restart || lock) return;
  watch();
  restart();
  wait_lock(40.0);
  check(lock_rises > 0, "a restart locks on the new reference within 40 us");
  if (lock_rises == 0) return;
  read_result(band, icp);
  check_band(band, reach_step, fref_step);
endtask

task automatic run_scenario();
  if (scenario == "lock") scenario_lock();
  else if (scenario == "edge") scenario_edge();
  else if (scenario == "unreachable") scenario_unreachable();
  else if (scenario == "lol_step") scenario_lol_step();
  else if (scenario == "lol_error") scenario_lol_error();
  else if (scenario == "ref_stop") scenario_ref_stop();
  else if (scenario == "div_dead") scenario_div_dead();
  else if (scenario == "detect") scenario_detect();
  else if (scenario == "reg_band") scenario_reg_band();
  else if (scenario == "reg_pump") scenario_reg_pump();
  else if (scenario == "reg_enable") scenario_reg_enable();
  else if (scenario == "reg_restart") scenario_reg_restart();
  else if (scenario == "reg_monitor") scenario_reg_monitor();
  else if (scenario == "reg_moncfg") scenario_reg_moncfg();
  else if (scenario == "reg_read") scenario_reg_read();
  else if (scenario == "gated") scenario_gated();
  else if (scenario == "no_lock") scenario_no_lock();
  else if (scenario == "never_lock") scenario_never_lock();
  else if (scenario == "fail_return") scenario_fail_return();
  else if (scenario == "retry_write") scenario_retry_write();
  else if (scenario == "quiet") scenario_quiet();
  else if (scenario == "ref_step") scenario_ref_step();
  else $fatal(1, "unknown scenario %s", scenario);
endtask
