// Start-up sequencer and band search.
// After bias_en and vco_en the control voltage is held at vmid while a binary search from the MSB
// down counts each trial band, and the band whose count lies nearest 32 is kept. A best count more
// than 1 from 32 is counted again over 128 cycles with vctrl preset to the window's end on the
// target's side, and passes only with one count of margin beyond 128. The pump then takes its step
// from the band and is enabled. With auto restart set, a failed search is retried every RETRY_CYCLES.
module pll_seq #(
  parameter int TARGET                = 32,
  parameter int RECOUNT_TARGET        = 128,
  parameter int RECOUNT_MARGIN        = 1,
  parameter int BIAS_CYCLES           = 16,
  parameter int PRESET_CYCLES         = 32,
  parameter int SETTLE_CYCLES         = 8,
  parameter int RECOUNT_SETTLE_CYCLES = 8,
  parameter int RETRY_CYCLES          = 1024,
  parameter int COUNT_BITS            = 10
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  enable,
  input  logic                  restart,
  input  logic                  auto_restart,
  input  logic                  band_override,
  input  logic                  pump_override,
  input  logic [3:0]            band_set,
  input  logic [1:0]            icp_set,
  input  logic                  lost,
  input  logic                  want_long,

  output logic                  count_start,
  output logic [1:0]            count_length,
  input  logic                  count_busy,
  input  logic                  count_done,
  input  logic [COUNT_BITS-1:0] count,
  output logic                  track_done,

  output logic [2:0]            state_code,
  output logic                  tracking,
  output logic                  startup,
  output logic                  rerun,
  output logic                  rerun_start,
  output logic                  bias_en,
  output logic                  vco_en,
  output logic [3:0]            band,
  output logic [1:0]            icp,
  output logic                  cp_en,
  output logic                  preset,
  output logic                  preset_lo,
  output logic                  preset_hi,
  output logic                  cal_fail
);

  typedef enum logic [2:0] {
    IDLE    = 3'd0,
    BIAS    = 3'd1,
    PRESET  = 3'd2,
    SEARCH  = 3'd3,
    RECOUNT = 3'd4,
    TRACK   = 3'd5,
    FAIL    = 3'd6
  } state_t;

  localparam logic [1:0] SHORT_WINDOW = 2'd0, RECOUNT_WINDOW = 2'd1, LONG_WINDOW = 2'd2;

  // Pump step for each band. The slower bands have less gain in Hz per volt, so they get more
  // current. Step 3 is left for the override: the model puts every band that locks at tt, ss and
  // ff between 0.76 and 2.18 MHz with this table.
  function automatic logic [1:0] pump_step(input logic [3:0] code);
    case (code)
      4'd0, 4'd1, 4'd2, 4'd3, 4'd4, 4'd5, 4'd6:       return 2'd0;
      4'd7, 4'd8, 4'd9, 4'd10, 4'd11, 4'd12, 4'd13:   return 2'd1;
      default:                                        return 2'd2;
    endcase
  endfunction

  function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] cycles);
    return (cycles > COUNT_BITS'(TARGET)) ? cycles - COUNT_BITS'(TARGET) : COUNT_BITS'(TARGET) - cycles;
  endfunction

  localparam int RETRY_BITS = $clog2(RETRY_CYCLES);

  state_t                  state;
  logic [7:0]              timer;
  logic [RETRY_BITS-1:0]   retry_timer;
  logic [3:0]              code;
  logic [3:0]              trial_bit;
  logic [3:0]              best_code;
  logic [COUNT_BITS-1:0]   best_count;
  logic                    recount_high;
  logic                    measuring;
  logic                    retrying;
  logic                    settled;
  logic                    nearer;
  logic                    searching;
  logic                    lost_restart;
  logic [3:0]              kept;
  logic [3:0]              next_best;
  logic [COUNT_BITS-1:0]   next_best_count;
  logic [3:0]              band_next;

  assign settled = timer == 8'((state == RECOUNT) ? RECOUNT_SETTLE_CYCLES : SETTLE_CYCLES);

  // the first trial always counts as nearest, and a tie keeps the code counted first
  assign nearer          = trial_bit == 4'b1000 || distance(count) < distance(best_count);
  assign next_best       = nearer ? code : best_code;
  assign next_best_count = nearer ? count : best_count;
  // a count above 32 means the band is still too fast, so its bit stays set
  assign kept            = (count > COUNT_BITS'(TARGET)) ? code : code & ~trial_bit;

  assign searching    = state == SEARCH || state == RECOUNT || state == FAIL;
  assign lost_restart = state == TRACK && auto_restart && lost;
  assign track_done   = state == TRACK && measuring && count_done;

  always_comb
    case (state)
      RECOUNT: count_length = RECOUNT_WINDOW;
      TRACK:   count_length = want_long ? LONG_WINDOW : SHORT_WINDOW;
      default: count_length = SHORT_WINDOW;
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      timer        <= '0;
      retry_timer  <= '0;
      code         <= 4'b1000;
      trial_bit    <= 4'b1000;
      best_code    <= 4'b1000;
      best_count   <= '0;
      recount_high <= 1'b0;
      measuring    <= 1'b0;
      count_start  <= 1'b0;
      rerun        <= 1'b0;
      rerun_start  <= 1'b0;
      retrying     <= 1'b0;
    end else begin
      count_start <= 1'b0;
      rerun_start <= 1'b0;
      if (state != FAIL || !auto_restart)
        retry_timer <= '0;

      // register writes take effect in any state, a retry's included
      if (!enable) begin
        state     <= IDLE;
        measuring <= 1'b0;
        rerun     <= 1'b0;
        retrying  <= 1'b0;
      end else if (restart || lost_restart) begin
        state       <= BIAS;
        timer       <= '0;
        measuring   <= 1'b0;
        rerun       <= !restart;
        rerun_start <= !restart;
        retrying    <= 1'b0;
      end else if (band_override && searching) begin
        state     <= TRACK;
        timer     <= '0;
        measuring <= 1'b0;
        rerun     <= 1'b0;
        retrying  <= 1'b0;
      end else begin
        case (state)
          IDLE: begin
            state <= BIAS;
            timer <= '0;
          end

          BIAS:
            if (timer == 8'(BIAS_CYCLES - 1)) begin
              state <= PRESET;
              timer <= '0;
            end else begin
              timer <= timer + 8'd1;
            end

          PRESET:
            if (timer == 8'(PRESET_CYCLES - 1)) begin
              timer      <= '0;
              code       <= 4'b1000;
              trial_bit  <= 4'b1000;
              best_code  <= 4'b1000;
              best_count <= '0;
              if (band_override) begin
                state    <= TRACK;
                rerun    <= 1'b0;
                retrying <= 1'b0;
              end else begin
                state <= SEARCH;
              end
            end else begin
              timer <= timer + 8'd1;
            end

          SEARCH, RECOUNT:
            if (!settled) begin
              timer <= timer + 8'd1;
            end else if (!measuring) begin
              if (!count_busy) begin
                count_start <= 1'b1;
                measuring   <= 1'b1;
              end
            end else if (count_done) begin
              measuring <= 1'b0;
              timer     <= '0;
              if (state == RECOUNT) begin
                // A band that reaches the target only outside the window must fail, hence the margin.
                if (recount_high ? count < COUNT_BITS'(RECOUNT_TARGET + RECOUNT_MARGIN)
                                 : count > COUNT_BITS'(RECOUNT_TARGET - RECOUNT_MARGIN)) begin
                  state    <= FAIL;
                  rerun    <= 1'b0;
                  retrying <= 1'b0;
                end else begin
                  state    <= TRACK;
                  rerun    <= 1'b0;
                  retrying <= 1'b0;
                end
              end else begin
                best_code  <= next_best;
                best_count <= next_best_count;
                if (trial_bit > 4'b0001) begin
                  code      <= kept | (trial_bit >> 1);
                  trial_bit <= trial_bit >> 1;
                end else if (trial_bit == 4'b0001 && kept == 4'b0000) begin
                  // every bit was cleared, so code 0 has not been counted yet
                  code      <= 4'b0000;
                  trial_bit <= 4'b0000;
                end else begin
                  code         <= next_best;
                  recount_high <= next_best_count < COUNT_BITS'(TARGET);
                  if (distance(next_best_count) <= COUNT_BITS'(1)) begin
                    state    <= TRACK;
                    rerun    <= 1'b0;
                    retrying <= 1'b0;
                  end else begin
                    state <= RECOUNT;
                  end
                end
              end
            end

          TRACK:
            if (!measuring) begin
              if (!count_busy) begin
                count_start <= 1'b1;
                measuring   <= 1'b1;
              end
            end else if (count_done) begin
              measuring <= 1'b0;
            end

          FAIL:
            if (auto_restart) begin
              if (retry_timer == RETRY_BITS'(RETRY_CYCLES - 1)) begin
                state       <= BIAS;
                timer       <= '0;
                rerun       <= 1'b1;
                rerun_start <= 1'b1;
                retrying    <= 1'b1;
              end else begin
                retry_timer <= retry_timer + RETRY_BITS'(1);
              end
            end

          default: state <= IDLE;
        endcase
      end
    end

  // registered outputs, one cycle behind the state
  assign band_next = band_override ? band_set : code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state_code <= '0;
      tracking   <= 1'b0;
      startup    <= 1'b1;
      bias_en    <= 1'b0;
      vco_en     <= 1'b0;
      band       <= 4'b1000;
      icp        <= '0;
      cp_en      <= 1'b0;
      preset     <= 1'b0;
      preset_lo  <= 1'b0;
      preset_hi  <= 1'b0;
      cal_fail   <= 1'b0;
    end else begin
      state_code <= state;
      tracking   <= state == TRACK;
      startup    <= state == IDLE || state == BIAS;
      bias_en    <= state != IDLE;
      vco_en     <= state != IDLE && state != BIAS;
      band       <= band_next;
      icp        <= (state != TRACK) ? 2'd0 : pump_override ? icp_set : pump_step(band_next);
      cp_en      <= state == TRACK;
      preset     <= state == PRESET || state == SEARCH || state == RECOUNT || state == FAIL;
      preset_lo  <= state == RECOUNT && !recount_high;
      preset_hi  <= state == RECOUNT && recount_high;
      // a retry keeps cal_fail until its search ends
      cal_fail   <= state == FAIL || retrying;
    end

endmodule
