// Register file on ref_clk; reads are a mux of the address, writes take effect at the clock edge
module pll_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  output logic       enable,
  output logic       restart,
  output logic       monitor_enable,
  output logic       auto_restart,
  output logic       band_override,
  output logic       pump_override,
  output logic [3:0] band_set,
  output logic [1:0] icp_set,
  output logic [1:0] hits_less_one,
  output logic [5:0] hit_window,
  output logic       clear_hits,
  output logic       clear_lol,

  input  logic       lock,
  input  logic       lol,
  input  logic       mon_flag,
  input  logic       cal_fail,
  input  logic       rerun,
  input  logic       rerun_start,
  input  logic [2:0] state,
  input  logic [3:0] band,
  input  logic [1:0] icp,
  input  logic [7:0] count,
  input  logic [7:0] hit_count
);

  localparam logic [3:0] CTRL    = 4'h0;
  localparam logic [3:0] BAND    = 4'h1;
  localparam logic [3:0] STATUS  = 4'h2;
  localparam logic [3:0] RESULT  = 4'h3;
  localparam logic [3:0] COUNT   = 4'h4;
  localparam logic [3:0] MONCFG  = 4'h5;
  localparam logic [3:0] MONHITS = 4'h6;
  localparam logic [3:0] RETRIES = 4'h7;

  logic [7:0] reruns;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable         <= 1'b1;
      restart        <= 1'b0;
      monitor_enable <= 1'b1;
      auto_restart   <= 1'b0;
      band_override  <= 1'b0;
      pump_override  <= 1'b0;
      band_set       <= '0;
      icp_set        <= '0;
      hits_less_one  <= 2'd1;
      hit_window     <= 6'd16;
      clear_hits     <= 1'b0;
      clear_lol      <= 1'b0;
    end else begin
      restart    <= reg_we && reg_addr == CTRL && reg_wdata[1];
      clear_hits <= reg_we && reg_addr == MONHITS;
      clear_lol  <= reg_we && reg_addr == STATUS;
      if (reg_we)
        case (reg_addr)
          CTRL: begin
            enable         <= reg_wdata[0];
            monitor_enable <= reg_wdata[2];
            auto_restart   <= reg_wdata[3];
            band_override  <= reg_wdata[4];
            pump_override  <= reg_wdata[5];
          end
          BAND: begin
            band_set <= reg_wdata[3:0];
            icp_set  <= reg_wdata[5:4];
          end
          MONCFG: begin
            hits_less_one <= reg_wdata[1:0];
            hit_window    <= reg_wdata[7:2];
          end
          default: ;
        endcase
    end

  // search reruns started by the logic itself
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reruns <= '0;
    else if (reg_we && reg_addr == RETRIES)
      reruns <= '0;
    else if (rerun_start && reruns != 8'hff)
      reruns <= reruns + 8'd1;

  always_comb
    case (reg_addr)
      CTRL:    reg_rdata = {2'b00, pump_override, band_override, auto_restart, monitor_enable, 1'b0, enable};
      BAND:    reg_rdata = {2'b00, icp_set, band_set};
      STATUS:  reg_rdata = {rerun, state, cal_fail, mon_flag, lol, lock};
      RESULT:  reg_rdata = {2'b00, icp, band};
      COUNT:   reg_rdata = count;
      MONCFG:  reg_rdata = {hit_window, hits_less_one};
      MONHITS: reg_rdata = hit_count;
      RETRIES: reg_rdata = reruns;
      default: reg_rdata = '0;
    endcase

endmodule
