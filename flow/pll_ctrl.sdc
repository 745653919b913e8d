# pll_ctrl at the fastest reference, 62.5 MHz
current_design pll_ctrl

set ref_period 16.0
set half_period [expr {$ref_period / 2}]

# clocks
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
# 1 GHz divided by 16
create_clock -name div_clk -period 16.0 [get_ports div_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The reference leaves its source with 200 ps edges and the receiver sharpens them, so 200 ps at the
# port is the slower bound. div_clk gets the same, for the divider's output inverter, about an inv_2,
# driving the tree's first buffer.
set_input_transition 0.2 [get_ports {ref_clk div_clk}]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# register port
set reg_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $reg_inputs
set_input_delay -clock ref_clk -max [expr {0.3 * $ref_period}] $reg_inputs
set_input_delay -clock ref_clk -min 0.1 $reg_inputs
set_output_delay -clock ref_clk -max [expr {0.3 * $ref_period}] [get_ports {reg_rdata[*]}]
set_output_delay -clock ref_clk -min 0.0 [get_ports {reg_rdata[*]}]

# status flags, read by the SoC on ref_clk
set flags [get_ports {lock lol mon_flag cal_fail}]
set_output_delay -clock ref_clk -max [expr {0.3 * $ref_period}] $flags
set_output_delay -clock ref_clk -min 0.0 $flags

# The analog controls are not sampled by a clock, so we only ask that each settles within the first
# quarter of its reference cycle.
set controls [get_ports {bias_en vco_en band[*] icp[*] cp_en preset preset_lo preset_hi mon_en}]
set_output_delay -clock ref_clk -max [expr {0.25 * $ref_period}] $controls
set_output_delay -clock ref_clk -min 0.0 $controls

set_load 0.01 [all_outputs]

# The monitor's fourth latch opens on the rising edge of ref_clk and holds mon_hit through the low
# phase, and the logic captures it on the falling edge. The monitor bench gives the latest change
# after the rising edge (mon_hit_delay_ns, 1.14 ns at ss and 31.25 MHz) and the least time from a
# falling edge to the next change (mon_hit_hold_ns, 8.28 ns at ff and 62.5 MHz). We add 1.0 ns to
# the delay for the route and the monitor's layout, which is not drawn yet, and take the hold as
# measured, since both only make mon_hit later.
set mon_hit_delay [expr {1.14 + 1.0}]
set mon_hit_hold 8.28
set_input_transition 0.2 [get_ports mon_hit]
set_input_delay -clock ref_clk -clock_fall -max [expr {$half_period + $mon_hit_delay}] [get_ports mon_hit]
set_input_delay -clock ref_clk -clock_fall -min $mon_hit_hold [get_ports mon_hit]

# The reset is asserted asynchronously and released through the synchronisers of each domain,
# so its arrival at their clear pins is free.
set_input_transition 0.2 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Crossings between ref_clk and div_clk: the synchronisers' first stages, the count bus that the
# handshake holds still, and the resets that vco_en and ref_lost assert across domains. We bound
# them at half a reference period, with no hold check, in place of asynchronous clock groups. The
# watchdog's Gray word then reaches its synchroniser within one step, and the count bus is settled
# long before the request comes through.
set_max_delay -ignore_clock_latency $half_period -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_max_delay -ignore_clock_latency $half_period -from [get_clocks div_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]
