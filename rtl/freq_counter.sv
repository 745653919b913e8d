// Counts div_clk cycles in a window of 32, 128 or 256 ref_clk cycles, chosen at start.
// The window crosses into the div_clk domain through a two-flop synchroniser, and the count comes
// back with a four-phase request and acknowledge. A request that has not arrived 64 reference cycles
// after the window closed ends the measurement with a count of zero, so a stopped div_clk never
// holds up the reference domain.
module freq_counter #(
  parameter int SHORT_CYCLES   = 32,
  parameter int RECOUNT_CYCLES = 128,
  parameter int LONG_CYCLES    = 256,
  parameter int TIMEOUT_CYCLES = 64,
  parameter int COUNT_BITS     = 10
) (
  input  logic                  ref_clk,
  input  logic                  ref_rst_n,
  input  logic                  div_clk,
  input  logic                  div_rst_n,
  input  logic                  start,
  input  logic [1:0]            length,
  output logic                  busy,
  output logic                  done,
  output logic [1:0]            done_length,
  output logic [COUNT_BITS-1:0] count
);

  localparam logic [1:0] SHORT = 2'd0, RECOUNT = 2'd1, LONG = 2'd2;

  typedef enum logic [1:0] {
    IDLE,
    WINDOW,
    WAIT
  } phase_t;

  phase_t     phase;
  logic [7:0] timer;
  logic [7:0] last_cycle;
  logic       window;
  logic       ack;
  logic       request_cleared;
  logic       request_ref;

  logic                  window_div;
  logic                  window_last;
  logic                  ack_div;
  logic                  request;
  logic [COUNT_BITS-1:0] cycles;

  // reference side
  sync_2ff request_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(request), .q(request_ref));

  assign busy = phase != IDLE;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      phase           <= IDLE;
      timer           <= '0;
      last_cycle      <= 8'(SHORT_CYCLES - 1);
      window          <= 1'b0;
      ack             <= 1'b0;
      request_cleared <= 1'b0;
      done            <= 1'b0;
      done_length     <= SHORT;
      count           <= '0;
    end else begin
      done <= 1'b0;
      if (!request_ref)
        ack <= 1'b0;

      case (phase)
        IDLE:
          if (start) begin
            phase           <= WINDOW;
            timer           <= '0;
            window          <= 1'b1;
            request_cleared <= 1'b0;
            done_length     <= length;
            case (length)
              RECOUNT: last_cycle <= 8'(RECOUNT_CYCLES - 1);
              LONG:    last_cycle <= 8'(LONG_CYCLES - 1);
              default: last_cycle <= 8'(SHORT_CYCLES - 1);
            endcase
          end

        WINDOW: begin
          if (!request_ref)
            request_cleared <= 1'b1;
          if (timer == last_cycle) begin
            phase  <= WAIT;
            timer  <= '0;
            window <= 1'b0;
          end else begin
            timer <= timer + 8'd1;
          end
        end

        WAIT: begin
          if (!request_ref)
            request_cleared <= 1'b1;
          // The count bus is stable while the request is high, so it is sampled here directly.
          if (request_ref && request_cleared) begin
            phase <= IDLE;
            count <= cycles;
            done  <= 1'b1;
            ack   <= 1'b1;
          end else if (timer == 8'(TIMEOUT_CYCLES - 1)) begin
            phase <= IDLE;
            count <= '0;
            done  <= 1'b1;
          end else begin
            timer <= timer + 8'd1;
          end
        end

        default: phase <= IDLE;
      endcase
    end

  // divided-clock side
  sync_2ff window_sync (.clk(div_clk), .rst_n(div_rst_n), .d(window), .q(window_div));
  sync_2ff ack_sync (.clk(div_clk), .rst_n(div_rst_n), .d(ack), .q(ack_div));

  always_ff @(posedge div_clk or negedge div_rst_n)
    if (!div_rst_n) begin
      window_last <= 1'b0;
      request     <= 1'b0;
      cycles      <= '0;
    end else begin
      window_last <= window_div;

      if (window_div && !window_last) begin
        cycles  <= COUNT_BITS'(1);
        request <= 1'b0;
      end else begin
        if (window_div && cycles != '1)
          cycles <= cycles + COUNT_BITS'(1);
        if (!window_div && window_last)
          request <= 1'b1;
        else if (ack_div)
          request <= 1'b0;
      end
    end

endmodule
