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
  wait_us(10.0);
  read_result(band, icp);
  note($sformatf("band %0d, pump step %0d, vctrl %.3f V", band, icp, vctrl));
  check_band(band, reach, fref);
  check(fail_rises == 0 && !cal_fail, "cal_fail stays low");
  check(flag_rises == 0, "mon_flag never rises");
  check(lol_rises == 0, "lol never rises");
  check(lock && lock_falls == 0, "lock holds for 10 us");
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
  wait_us(10.0);
  read_result(band, icp);
  note($sformatf("band %0d, pump step %0d, vctrl %.3f V", band, icp, vctrl));
  check_band(band, reach, fref);
  check(fail_rises == 0, "cal_fail stays low");
  check(lock && lol_rises == 0, "lock holds for 10 us");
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
    check(lock_rises == 0, "without auto restart lock stays low while the band can't reach");
    watch();
    step_at = $realtime;
    restart();
    wait_lock(40.0);
    check(lock_rises > 0, (lock_rises > 0)
          ? $sformatf("a restart locks again after %.2f us", microseconds(lock_rise_at - step_at))
          : "a restart locks again within 40 us");
  end
  if (lock_rises == 0) return;
  wait_us(5.0);
  read_result(band, icp);
  note($sformatf("band %0d, pump step %0d, vctrl %.3f V", band, icp, vctrl));
  check_band(band, reach_step, fref_step);
  check(lock, "lock holds");
endtask

// The oscillator is forced 10 % fast with the pump held for 4 us, then both are released.
task automatic scenario_lol_error();
  bit locked;
  realtime cleared_at;
  lock_from_reset(fref, locked);
  if (!locked) return;
  settle_in_lock();
  if (auto_restart) set_ctrl(CTRL_AUTO_RESTART, 1'b1);
  watch();
  pump_hold = 1'b1;
  osc_error = 0.10;
  wait_lol(4.0);
  check(lol_rises > 0, (lol_rises > 0)
        ? $sformatf("lol %.2f us after a 10 %% error with the pump held", microseconds(lol_rise_at - watch_start))
        : "lol within 4 us of a 10 % error with the pump held");
  check(lock_falls > 0, "lock falls");
  wait_us(4.0 - microseconds($realtime - watch_start));
  osc_error = 0.0;
  pump_hold = 1'b0;
  cleared_at = $realtime;
  watch();
  wait_lock(40.0);
  check(lock_rises > 0, (lock_rises > 0)
        ? $sformatf("lock again %.2f us after the error goes", microseconds(lock_rise_at - cleared_at))
        : "lock again within 40 us of the error going");
  if (lock_rises == 0) return;
  wait_us(5.0);
  check(lock && lock_falls == 0, "lock holds for 5 us");
endtask

// The reference stops low for 5 us. Lock and mon_en must fall through the watchdog, which counts
// 64 div_clk cycles, so 8 more cycles are allowed for its synchroniser.
task automatic scenario_ref_stop();
  bit locked;
  realtime last_edge;
  longint div_at_stop;
  longint lock_cycles, mon_en_cycles;
  lock_from_reset(fref, locked);
  if (!locked) return;
  settle_in_lock();
  check(`PLL_CTRL.mon_en, "mon_en high before the reference stops");
  @(negedge ref_in);
  ref_running = 1'b0;
  watch();
  last_edge = last_ref_edge;
  div_at_stop = div_at_last_ref;
  wait_us(5.0);
  lock_cycles = div_at_lock_fall - div_at_stop;
  mon_en_cycles = div_at_mon_en_fall - div_at_stop;
  check(lock_falls > 0 && lock_cycles <= 72, (lock_falls > 0)
        ? $sformatf("lock falls %0d div_clk cycles (%.2f us) after the last reference edge, limit 72",
                    lock_cycles, microseconds(lock_fall_at - last_edge))
        : "lock falls while the reference is stopped");
  check(mon_en_falls > 0 && mon_en_cycles <= 72, (mon_en_falls > 0)
        ? $sformatf("mon_en falls %0d div_clk cycles after the last reference edge, limit 72", mon_en_cycles)
        : "mon_en falls while the reference is stopped");
  check(lol, "lol high while the reference is stopped");
  check(lock_rises == 0 && !lock, "lock stays low while the reference is stopped");
  check(flag_rises == 0, "mon_flag never rises while the reference is stopped");
  note($sformatf("vctrl %.3f V after 5 us without a reference", vctrl));
  ref_running = 1'b1;
  watch();
  wait_lock(40.0);
  check(lock_rises > 0, (lock_rises > 0)
        ? $sformatf("lock again %.2f us after the reference returns", microseconds(lock_rise_at - watch_start))
        : "lock again within 40 us of the reference returning");
  check(flag_rises == 0, "mon_flag never rises while the loop locks again");
endtask

// A dead div_clk, from lock or from reset: the count handshake times out and reads zero.
task automatic scenario_div_dead();
  bit locked;
  logic [7:0] data;
  realtime dead_at;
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
    watch();
    dead_at = $realtime;
    div_dead = 1'b1;
    wait_unlock(ref_cycles_to_us(400.0));
    check(lock_falls > 0, (lock_falls > 0)
          ? $sformatf("lock falls %.2f us after div_clk stops", microseconds(lock_fall_at - dead_at))
          : "lock falls within 400 reference cycles of div_clk stopping");
    wait_lol(ref_cycles_to_us(400.0));
    check(lol_rises > 0, "lol rises");
    check(!`PLL_CTRL.mon_en, "mon_en falls");
  end
  read_reg(COUNT, data);
  check(data == 0, $sformatf("COUNT reads 0 after the handshake times out (0x%02h)", data));
  wait_us(10.0);
  read_reg(STATUS, data);
  note($sformatf("STATUS 0x%02h with div_clk dead", data));
  check(lock_rises == 0 && !lock, "lock never rises while div_clk is dead");
  if (side == "start") begin
    check(cal_fail, "cal_fail holds");
    return;
  end
  div_dead = 1'b0;
  watch();
  wait_lock(40.0);
  check(lock_rises > 0, (lock_rises > 0)
        ? $sformatf("lock again %.2f us after div_clk returns", microseconds(lock_rise_at - watch_start))
        : "lock again within 40 us of div_clk returning");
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
  wait_us(10.0);
  check(lock && lol_rises == 0, "lock holds for 10 us on the forced step");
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

// monitor enable off from reset, then on under a 3 % error
task automatic scenario_reg_monitor();
  bit locked;
  logic [7:0] data;
  realtime enabled_at;
  start(fref);
  set_ctrl(CTRL_MONITOR, 1'b0);
  wait_lock(40.0);
  check(lock_rises > 0, "lock with the monitor off");
  if (lock_rises == 0) return;
  settle_in_lock();
  pump_hold = 1'b1;
  osc_error = 0.03;
  wait_us(4.0);
  check(mon_en_rises == 0 && !`PLL_CTRL.mon_en, "mon_en stays low with the monitor off");
  check(flag_rises == 0, "no mon_flag with the monitor off under a 3 % error");
  read_reg(MONHITS, data);
  check(data == 0, $sformatf("MONHITS stays 0 (%0d)", data));
  check(lock, "the counting detector alone keeps lock under a 3 % error");
  watch();
  enabled_at = $realtime;
  set_ctrl(CTRL_MONITOR, 1'b1);
  wait_flag(4.0);
  check(mon_en_rises > 0, "mon_en rises with the monitor on");
  check(flag_rises > 0 && flag_rise_at - enabled_at <= 2.0 * US, (flag_rises > 0)
        ? $sformatf("mon_flag %.3f us after the monitor is enabled, limit 2 us", microseconds(flag_rise_at - enabled_at))
        : "mon_flag within 2 us of the monitor being enabled");
endtask

// Four hits in four cycles never come from a 3 % error, which hits about every second cycle, and
// the default of two in sixteen flags it.
localparam logic [7:0] MONCFG_STRICT = {6'd4, 2'd3};

task automatic scenario_reg_moncfg();
  bit locked;
  logic [7:0] data;
  realtime restored_at;
  lock_from_reset(fref, locked);
  if (!locked) return;
  settle_in_lock();
  write_reg(MONCFG, MONCFG_STRICT);
  read_reg(MONCFG, data);
  note($sformatf("MONCFG 0x%02h", data));
  watch();
  pump_hold = 1'b1;
  osc_error = 0.03;
  wait_us(4.0);
  check(flag_rises == 0, "no mon_flag under a 3 % error with MONCFG at four hits in four cycles");
  read_reg(MONHITS, data);
  check(data > 0, $sformatf("MONHITS counts the hits (%0d)", data));
  watch();
  restored_at = $realtime;
  write_reg(MONCFG, MONCFG_RESET);
  wait_flag(4.0);
  check(flag_rises > 0 && flag_rise_at - restored_at <= 2.0 * US, (flag_rises > 0)
        ? $sformatf("mon_flag %.3f us after MONCFG is restored", microseconds(flag_rise_at - restored_at))
        : "mon_flag within 2 us of MONCFG being restored");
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
  for (int address = 7; address < 16; address++) begin
    read_reg(4'(address), data);
    check(data == 0, $sformatf("unused address 0x%0h reads 0 (0x%02h)", address, data));
  end
  write_reg(BAND, 8'h2A);
  read_reg(BAND, data);
  check(data == 8'h2A, $sformatf("BAND reads back what was written (0x%02h)", data));
  write_reg(BAND, BAND_RESET);
  read_reg(RESULT, result);
  for (int address = int'(STATUS); address <= int'(MONHITS); address++)
    if (address != int'(MONCFG)) write_reg(4'(address), 8'hFF);
  read_reg(STATUS, data);
  check(data[STATUS_LOCK] && !data[STATUS_FAIL], $sformatf("a write leaves STATUS alone (0x%02h)", data));
  read_reg(RESULT, data);
  check(data == result, $sformatf("a write leaves RESULT alone (0x%02h)", data));
  check(lock, "lock holds through the register accesses");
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
  else $fatal(1, "unknown scenario %s", scenario);
endtask
