// Flags a stopped reference from the divided-clock domain.
// A Gray count of reference cycles is sampled on div_clk, and ref_lost rises once the sampled word
// has not moved for 64 divided cycles, or for 4 once the pump is on. It falls again at the first
// change after the reference returns. A Gray word rather than a single toggle is sampled because a
// toggle would stand still whenever div_clk runs at exactly half the reference, as it can during
// the band search.
module ref_watchdog #(
  parameter int LIMIT_CYCLES = 64,
  parameter int PUMP_LIMIT_CYCLES = 4
) (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic div_clk,
  input  logic div_rst_n,
  input  logic pump_on,
  output logic ref_lost
);

  logic [3:0] beat;
  logic [3:0] beat_gray;
  logic [3:0] gray_div;
  logic [3:0] gray_last;
  logic [5:0] silent;
  logic [5:0] limit;
  logic       pump_div;

  // reference side
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      beat      <= '0;
      beat_gray <= '0;
    end else begin
      beat      <= beat + 4'd1;
      beat_gray <= (beat + 4'd1) ^ ((beat + 4'd1) >> 1);
    end

  // divided-clock side
  sync_2ff #(.WIDTH(4)) gray_sync (.clk(div_clk), .rst_n(div_rst_n), .d(beat_gray), .q(gray_div));
  sync_2ff pump_sync (.clk(div_clk), .rst_n(div_rst_n), .d(pump_on), .q(pump_div));

  // Without a reference the pump pulls vctrl to 0 V and div_clk slows down, so in tracking the
  // count must end long before 64 of those cycles have passed. div_clk then runs near the
  // reference, and the sampled word never stands still for more than two of its cycles.
  assign limit = pump_div ? 6'(PUMP_LIMIT_CYCLES - 1) : 6'(LIMIT_CYCLES - 1);

  always_ff @(posedge div_clk or negedge div_rst_n)
    if (!div_rst_n) begin
      gray_last <= '0;
      silent    <= '0;
      ref_lost  <= 1'b0;
    end else begin
      gray_last <= gray_div;
      if (gray_div != gray_last) begin
        silent   <= '0;
        ref_lost <= 1'b0;
      end else if (silent >= limit) begin
        ref_lost <= 1'b1;
      end else begin
        silent <= silent + 6'd1;
      end
    end

endmodule
