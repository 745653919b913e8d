// Counting lock detector, run on the reset that the reference watchdog also asserts.
// While tracking it asks for 32-cycle windows until four in a row read 32 +- 1, then for one
// 256-cycle window, and lock rises when that reads 256 +- 1. In lock the windows alternate short and
// long. A long window outside 256 +- 1, two short ones in a row outside 32 +- 2, a stopped divided
// clock, or no lock within LOCK_TIMEOUT cycles of tracking sets lost and lol. lost holds lock low
// until a start-up or a write to STATUS, so lock can't toggle on a clock near the test's limits.
// lol is what the outside sees, and it stays high through the reruns of auto restart until lock
// rises again, a start-up written to CTRL begins, or STATUS is written.
module lock_detect #(
  parameter int SHORT_TARGET = 32,
  parameter int LONG_TARGET  = 256,
  parameter int LOCK_SPAN    = 1,
  parameter int LOSS_SPAN    = 2,
  parameter int LONG_SPAN    = 1,
  parameter int LOCK_WINDOWS = 4,
  parameter int LOSS_WINDOWS = 2,
  parameter int LOCK_TIMEOUT = 1250,
  parameter int MONITOR_HOLD = 128,
  parameter int COUNT_BITS   = 10
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  enable,
  input  logic                  startup,
  input  logic                  rerun,
  input  logic                  clear,
  input  logic                  monitor_enable,
  input  logic                  done,
  input  logic                  long_window,
  input  logic [COUNT_BITS-1:0] count,
  input  logic                  div_stopped,
  output logic                  want_long,
  output logic                  lock,
  output logic                  lost,
  output logic                  lol,
  output logic                  mon_en
);

  localparam int TIMER_BITS = $clog2(LOCK_TIMEOUT);
  localparam int AGE_BITS   = $clog2(MONITOR_HOLD + 1);

  logic [2:0]            good_run;
  logic [1:0]            bad_run;
  logic [TIMER_BITS-1:0] waiting;
  logic [AGE_BITS-1:0]   lock_age;
  logic                  short_good;
  logic                  short_bad;
  logic                  long_good;
  logic                  settled;
  logic                  timed_out;
  logic                  lock_next;
  logic                  lost_now;

  assign short_good = count >= COUNT_BITS'(SHORT_TARGET - LOCK_SPAN) && count <= COUNT_BITS'(SHORT_TARGET + LOCK_SPAN);
  assign short_bad  = count < COUNT_BITS'(SHORT_TARGET - LOSS_SPAN) || count > COUNT_BITS'(SHORT_TARGET + LOSS_SPAN);
  assign long_good  = count >= COUNT_BITS'(LONG_TARGET - LONG_SPAN) && count <= COUNT_BITS'(LONG_TARGET + LONG_SPAN);
  assign settled    = lock_age == AGE_BITS'(MONITOR_HOLD);
  assign timed_out  = enable && !lock && !lost && waiting == TIMER_BITS'(LOCK_TIMEOUT - 1);

  // lock and loss decisions
  always_comb begin
    lock_next = lock;
    lost_now  = 1'b0;
    if (!enable) begin
      lock_next = 1'b0;
    end else if (lock) begin
      if (div_stopped ||
          done && long_window && !long_good ||
          done && !long_window && short_bad && bad_run == 2'(LOSS_WINDOWS - 1)) begin
        lock_next = 1'b0;
        lost_now  = 1'b1;
      end
    end else if (timed_out) begin
      lost_now = 1'b1;
    end else if (!lost && done && long_window && want_long && long_good) begin
      lock_next = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lock      <= 1'b0;
      lost      <= 1'b1;
      lol       <= 1'b1;
      mon_en    <= 1'b0;
      lock_age  <= '0;
      good_run  <= '0;
      bad_run   <= '0;
      want_long <= 1'b0;
      waiting   <= '0;
    end else begin
      lock   <= lock_next;
      mon_en <= lock_next && settled && monitor_enable;

      // monitor hold
      if (!lock_next)
        lock_age <= '0;
      else if (!settled)
        lock_age <= lock_age + AGE_BITS'(1);

      // lock timeout
      if (!enable || lock || lost)
        waiting <= '0;
      else if (!timed_out)
        waiting <= waiting + TIMER_BITS'(1);

      // window sequence
      if (!enable || lock_next != lock || lost) begin
        good_run  <= '0;
        bad_run   <= '0;
        want_long <= 1'b0;
      end else if (done) begin
        if (lock) begin
          bad_run   <= (!long_window && short_bad) ? bad_run + 2'd1 : long_window ? bad_run : '0;
          want_long <= !long_window;
        end else if (long_window) begin
          good_run  <= '0;
          want_long <= 1'b0;
        end else if (short_good) begin
          good_run  <= (good_run == 3'(LOCK_WINDOWS)) ? good_run : good_run + 3'd1;
          want_long <= good_run == 3'(LOCK_WINDOWS - 1);
        end else begin
          good_run  <= '0;
          want_long <= 1'b0;
        end
      end

      // held loss flags
      // a loss in the same cycle as a clear is kept
      if (lost_now)
        lost <= 1'b1;
      else if (startup || clear)
        lost <= 1'b0;

      if (lost_now)
        lol <= 1'b1;
      else if (startup && !rerun || clear || lock_next && !lock)
        lol <= 1'b0;
    end

endmodule
