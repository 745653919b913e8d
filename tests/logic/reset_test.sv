// Counts the output bits of pll_ctrl that are X or Z in reset, shortly after its release and in the search
`timescale 1ns/1ps
module reset_test;

  logic       ref_clk = 1'b0;
  logic       div_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       mon_hit = 1'b0;
  logic [3:0] reg_addr = 4'h0;
  logic [7:0] reg_wdata = 8'h00;
  logic       reg_we = 1'b0;

  logic       bias_en, vco_en, cp_en, preset, preset_lo, preset_hi;
  logic       mon_en, lock, lol, mon_flag, cal_fail;
  logic [3:0] band;
  logic [1:0] icp;
  logic [7:0] reg_rdata;

  pll_ctrl dut (.*);

  // the divided clock runs apart from the reference, as it does before lock
  always #8 ref_clk = ~ref_clk;
  always #6.5 div_clk = ~div_clk;

  localparam int PINS = 17;

  function automatic string pin_name(input int index);
    case (index)
      16: return "bias_en";
      15: return "vco_en";
      14, 13, 12, 11: return $sformatf("band[%0d]", index - 11);
      10, 9: return $sformatf("icp[%0d]", index - 9);
      8: return "cp_en";
      7: return "preset";
      6: return "preset_lo";
      5: return "preset_hi";
      4: return "mon_en";
      3: return "lock";
      2: return "lol";
      1: return "mon_flag";
      default: return "cal_fail";
    endcase
  endfunction

  logic [PINS-1:0] unknown_pins = '0;
  logic [7:0]      unknown_rdata = '0;

  function automatic logic unknown(input logic bit_value);
    return bit_value === 1'bx || bit_value === 1'bz;
  endfunction

  // every read address is tried, since reg_rdata follows reg_addr
  task automatic sample();
    logic [PINS-1:0] pins;
    pins = {bias_en, vco_en, band, icp, cp_en, preset, preset_lo, preset_hi, mon_en, lock, lol,
            mon_flag, cal_fail};
    for (int i = 0; i < PINS; i++)
      if (unknown(pins[i]))
        unknown_pins[i] = 1'b1;
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #0.1;
      for (int i = 0; i < 8; i++)
        if (unknown(reg_rdata[i]))
          unknown_rdata[i] = 1'b1;
    end
    reg_addr = 4'h0;
  endtask

  initial begin
    int total;

    repeat (6) @(posedge ref_clk);
    @(negedge ref_clk);
    sample();

    rst_n = 1'b1;
    repeat (6) @(posedge ref_clk);
    @(negedge ref_clk);
    sample();

    // past PRESET, with the divided-clock side out of reset and one count done
    fork
      wait (dut.state_code == 3'd3 && vco_en === 1'b1);
      repeat (200) @(posedge ref_clk);
    join_any
    disable fork;
    if (!(dut.state_code == 3'd3 && vco_en === 1'b1))
      $fatal(1, "the sequencer did not reach SEARCH with vco_en high within 200 reference cycles");
    repeat (64) @(posedge ref_clk);
    @(negedge ref_clk);
    sample();

    total = 0;
    for (int i = 0; i < PINS; i++)
      if (unknown_pins[i]) begin
        $display("unknown: %s", pin_name(i));
        total++;
      end
    for (int i = 0; i < 8; i++)
      if (unknown_rdata[i]) begin
        $display("unknown: reg_rdata[%0d]", i);
        total++;
      end
    $display("x_outputs = %0d", total);
    $finish;
  end

endmodule
