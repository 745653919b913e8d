// Counting lock detector, run on the reset that the reference watchdog also asserts.
// Lock rises after four windows in a row within 32 +- 1 and falls after two windows in a row
// outside 32 +- 2. The loss-of-lock flag is set by that fall and by the reset itself, so a stopped
// reference clears lock and mon_en and raises lol at once. The flag is cleared when the start-up
// begins again or lock is regained. mon_en follows lock only after MONITOR_HOLD cycles in lock,
// so that the loop has settled its phase before the monitor samples.
module lock_detect #(
  parameter int TARGET       = 32,
  parameter int LOCK_SPAN    = 1,
  parameter int LOSS_SPAN    = 2,
  parameter int LOCK_WINDOWS = 4,
  parameter int LOSS_WINDOWS = 2,
  parameter int MONITOR_HOLD = 128
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       startup,
  input  logic       monitor_enable,
  input  logic       done,
  input  logic [7:0] count,
  output logic       lock,
  output logic       lol,
  output logic       mon_en
);

  logic [2:0] good_run;
  logic [2:0] bad_run;
  logic       good;
  logic       bad;
  logic       lock_next;
  logic       lost_now;

  localparam int AGE_BITS = $clog2(MONITOR_HOLD + 1);
  logic [AGE_BITS-1:0] lock_age;
  logic                settled;

  assign good = (count >= 8'(TARGET - LOCK_SPAN)) && (count <= 8'(TARGET + LOCK_SPAN));
  assign bad  = (count < 8'(TARGET - LOSS_SPAN)) || (count > 8'(TARGET + LOSS_SPAN));
  assign settled = lock_age == AGE_BITS'(MONITOR_HOLD);

  always_comb begin
    lock_next = lock;
    lost_now  = 1'b0;
    if (!enable) begin
      lock_next = 1'b0;
    end else if (done) begin
      if (!lock && good && good_run == 3'(LOCK_WINDOWS - 1))
        lock_next = 1'b1;
      if (lock && bad && bad_run == 3'(LOSS_WINDOWS - 1)) begin
        lock_next = 1'b0;
        lost_now  = 1'b1;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lock     <= 1'b0;
      lol      <= 1'b1;
      mon_en   <= 1'b0;
      lock_age <= '0;
      good_run <= '0;
      bad_run  <= '0;
    end else begin
      lock   <= lock_next;
      mon_en <= lock_next && settled && monitor_enable;

      if (!lock_next)
        lock_age <= '0;
      else if (!settled)
        lock_age <= lock_age + AGE_BITS'(1);

      if (!enable || lock_next != lock) begin
        good_run <= '0;
        bad_run  <= '0;
      end else if (done) begin
        good_run <= (!lock && good) ? good_run + 3'd1 : '0;
        bad_run  <= (lock && bad) ? bad_run + 3'd1 : '0;
      end

      if (startup || (lock_next && !lock))
        lol <= 1'b0;
      else if (lost_now)
        lol <= 1'b1;
    end

endmodule
