// Turns the monitor's hits into mon_flag.
// mon_hit is captured on the falling edge of ref_clk. The flag rises when the configured number of
// hits falls within the configured number of consecutive cycles, and clears after 64 cycles
// without a hit. The two cycles after mon_en rises are ignored because the monitor's last latch
// rank still holds an old word then. With mon_en low the filter is held clear.
module mon_filter #(
  parameter int CLEAN_CYCLES = 64,
  parameter int BLANK_CYCLES = 2
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       mon_hit,
  input  logic       mon_en,
  input  logic [1:0] hits_less_one,
  input  logic [5:0] window,
  input  logic       clear_hits,
  output logic       mon_flag,
  output logic [7:0] hit_count
);

  logic       hit_fall;
  logic [1:0] since_on;
  logic       hit;
  logic [5:0] age_first;
  logic [5:0] age_second;
  logic [5:0] age_third;
  logic [5:0] oldest;
  logic       burst;
  logic [5:0] clean;

  function automatic logic [5:0] older(input logic [5:0] cycles);
    return (cycles == '1) ? cycles : cycles + 6'd1;
  endfunction

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      hit_fall <= 1'b0;
    else
      hit_fall <= mon_hit;

  assign hit = mon_en && since_on == 2'(BLANK_CYCLES) && hit_fall;

  // ages of the three hits before this cycle, saturating at 63 (never within a window)
  always_comb
    case (hits_less_one)
      2'd0: oldest = '0;
      2'd1: oldest = age_first;
      2'd2: oldest = age_second;
      default: oldest = age_third;
    endcase

  assign burst = hit && (hits_less_one == 2'd0 || oldest < window);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      since_on <= '0;
      age_first  <= '1;
      age_second <= '1;
      age_third  <= '1;
      mon_flag <= 1'b0;
      clean    <= '0;
    end else if (!mon_en) begin
      since_on <= '0;
      age_first  <= '1;
      age_second <= '1;
      age_third  <= '1;
      mon_flag <= 1'b0;
      clean    <= '0;
    end else begin
      if (since_on != 2'(BLANK_CYCLES))
        since_on <= since_on + 2'd1;

      if (hit) begin
        age_first  <= 6'd1;
        age_second <= older(age_first);
        age_third  <= older(age_second);
      end else begin
        age_first  <= older(age_first);
        age_second <= older(age_second);
        age_third  <= older(age_third);
      end

      if (hit) begin
        clean <= '0;
        if (burst)
          mon_flag <= 1'b1;
      end else if (mon_flag) begin
        if (clean == 6'(CLEAN_CYCLES - 1)) begin
          mon_flag <= 1'b0;
          clean    <= '0;
        end else begin
          clean <= clean + 6'd1;
        end
      end
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      hit_count <= '0;
    else if (clear_hits)
      hit_count <= '0;
    else if (hit && hit_count != 8'hff)
      hit_count <= hit_count + 8'd1;

endmodule
