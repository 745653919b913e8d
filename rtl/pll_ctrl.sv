// Control logic of the PLL: start-up, band search, lock detection, monitor filter and registers.
// Everything runs on ref_clk except the div_clk sides of the frequency counter, the reference
// watchdog and the divided-clock toggle. The lock detector sits on a reset of its own, asserted by
// the watchdog, so that lock and mon_en fall without a reference clock and are released by it when
// it returns.
module pll_ctrl (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       div_clk,
  input  logic       mon_hit,
  output logic       bias_en,
  output logic       vco_en,
  output logic [3:0] band,
  output logic [1:0] icp,
  output logic       cp_en,
  output logic       preset,
  output logic       preset_lo,
  output logic       preset_hi,
  output logic       mon_en,
  output logic       lock,
  output logic       lol,
  output logic       mon_flag,
  output logic       cal_fail,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata
);

  logic       ref_rst_n;
  logic       div_rst_n;
  logic       lock_rst_n;
  logic       ref_lost;

  logic       enable;
  logic       restart;
  logic       monitor_enable;
  logic       auto_restart;
  logic       band_override;
  logic       pump_override;
  logic [3:0] band_set;
  logic [1:0] icp_set;
  logic [1:0] hits_less_one;
  logic [5:0] hit_window;
  logic       clear_hits;
  logic       clear_lol;
  logic [7:0] hit_count;

  localparam int COUNT_BITS = 10;
  localparam logic [1:0] SHORT_WINDOW = 2'd0, LONG_WINDOW = 2'd2;

  logic                  count_start;
  logic [1:0]            count_length;
  logic                  count_busy;
  logic                  count_done;
  logic [1:0]            done_length;
  logic [COUNT_BITS-1:0] count;
  logic [7:0]            short_count;
  logic                  track_done;
  logic                  want_long;
  logic                  div_stopped;
  logic [2:0]            state_code;
  logic                  tracking;
  logic                  startup;
  logic                  rerun;
  logic                  rerun_start;
  logic                  lost_held;
  logic                  lol_held;
  logic                  lol_armed;

  // resets
  reset_sync ref_reset (.clk(ref_clk), .arst_n(rst_n), .rst_n(ref_rst_n));
  // The divided-clock side is held in reset while the oscillator is off. A div_clk that stops in
  // the middle of a count window would otherwise keep its cycles and add them to a later count.
  reset_sync div_reset (.clk(div_clk), .arst_n(rst_n && vco_en), .rst_n(div_rst_n));
  reset_sync lock_reset (.clk(ref_clk), .arst_n(rst_n && !ref_lost), .rst_n(lock_rst_n));

  ref_watchdog watchdog (
    .ref_clk, .ref_rst_n, .div_clk, .div_rst_n, .pump_on(cp_en), .ref_lost
  );

  div_toggle toggle (
    .ref_clk, .ref_rst_n, .div_clk, .div_rst_n, .stopped(div_stopped)
  );

  freq_counter #(.COUNT_BITS(COUNT_BITS)) counter (
    .ref_clk, .ref_rst_n, .div_clk, .div_rst_n,
    .start(count_start), .length(count_length), .busy(count_busy), .done(count_done), .done_length,
    .count
  );

  pll_seq #(.COUNT_BITS(COUNT_BITS)) sequencer (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .enable, .restart, .auto_restart, .band_override, .pump_override, .band_set, .icp_set,
    .lost(lost_held && lol_armed), .want_long,
    .count_start, .count_length, .count_busy, .count_done, .count, .track_done,
    .state_code, .tracking, .startup, .rerun, .rerun_start,
    .bias_en, .vco_en, .band, .icp, .cp_en, .preset, .preset_lo, .preset_hi, .cal_fail
  );

  lock_detect #(.COUNT_BITS(COUNT_BITS)) detector (
    .clk(ref_clk), .rst_n(lock_rst_n),
    .enable(tracking), .startup, .rerun, .clear(clear_lol), .monitor_enable,
    .done(track_done), .long_window(done_length == LONG_WINDOW), .count, .div_stopped,
    .want_long, .lock, .lost(lost_held), .lol(lol_held), .mon_en
  );

  // COUNT shows the last 32-cycle window, saturating at 255
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      short_count <= '0;
    else if (count_done && done_length == SHORT_WINDOW)
      short_count <= (count > COUNT_BITS'(255)) ? 8'hff : count[7:0];

  // The held flags come out of reset set, so they count only once the first start-up has cleared
  // them. A watchdog reset after that shows at once.
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      lol_armed <= 1'b0;
    else if (!lol_held)
      lol_armed <= 1'b1;

  assign lol = lol_held && lol_armed;

  mon_filter filter (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .mon_hit, .mon_en, .hits_less_one, .window(hit_window), .clear_hits,
    .mon_flag, .hit_count
  );

  pll_regs registers (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .enable, .restart, .monitor_enable, .auto_restart, .band_override, .pump_override,
    .band_set, .icp_set, .hits_less_one, .hit_window(hit_window), .clear_hits, .clear_lol,
    .lock, .lol, .mon_flag, .cal_fail, .rerun, .rerun_start, .state(state_code), .band, .icp,
    .count(short_count), .hit_count
  );

endmodule
