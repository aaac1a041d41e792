current_design rx_ctrl

# Deserialiser output timing against rising clk200, the least output_setup_ns (ss) and the least
# output_hold_ns (ff) that python3 -m benches.lane printed at tt, ss, ff and ss_lowr in the
# clean-clone CI runs of commits 3feca01 and 8bd2343 (transistor lane with the extracted DFE
# core). Both least figures are those of 3feca01, 1 and 2 ps under those of 8bd2343.
set lane_setup_ns 2.47802
set lane_hold_ns 2.34098

# clocks
set clk200_period 5.0
set pclk_period 20.0

create_clock -name clk200 -period $clk200_period [get_ports clk200]

# The word clock is clk200 divided by two in rx_ctrl. It is defined on the buffer after the
# divider, because a generated clock on the divider's own output stops the clock tree builder.
create_generated_clock -name clk_word -source [get_ports clk200] -divide_by 2 \
  [get_pins u_word_clk_buf/X]
create_clock -name pclk -period $pclk_period [get_ports pclk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# deserialiser outputs into the logic
set lane_inputs [get_ports {d_even[*] d_odd[*]}]
set_input_delay -clock clk200 -max [expr {$clk200_period - $lane_setup_ns}] $lane_inputs
set_input_delay -clock clk200 -min $lane_hold_ns $lane_inputs

# other ports, 20 % of the period outside
set word_period [expr {2 * $clk200_period}]
set lane_outputs [get_ports {off_ep[*] off_en[*] off_op[*] off_on[*] h1[*] cal calb}]
set_output_delay -clock clk_word -max [expr {0.2 * $word_period}] $lane_outputs
set_output_delay -clock clk_word -min 0 $lane_outputs

set host_inputs [get_ports {prst_n psel penable pwrite paddr[*] pwdata[*]}]
set host_outputs [get_ports {prdata[*] pready pslverr done irq}]
set_input_delay -clock pclk -max [expr {0.2 * $pclk_period}] $host_inputs
set_input_delay -clock pclk -min 0 $host_inputs
set_output_delay -clock pclk -max [expr {0.2 * $pclk_period}] $host_outputs
set_output_delay -clock pclk -min 0 $host_outputs

# The only clk200 paths into the word clock end on the gearbox's word register. Its sources
# load only on the clk200 edges between two word clock edges, so new data arrives one clk200
# cycle after the word clock edge that captured the old. Set-up keeps its single clk200 cycle,
# and hold is checked against that next clk200 edge.
set_multicycle_path -hold -start 1 -from [get_clocks clk200] -to [get_clocks clk_word]

# Every path between pclk and the data clocks goes through a two-flop synchroniser or a toggle
# handshake, so the crossings keep only a bound of one clk200 period on their data path. This
# holds each handshake's data bus well inside the two synchroniser cycles of its request.
set data_clocks [get_clocks {clk200 clk_word}]
set_max_delay $clk200_period -ignore_clock_latency -from [get_clocks pclk] -to $data_clocks
set_max_delay $clk200_period -ignore_clock_latency -from $data_clocks -to [get_clocks pclk]
set_false_path -hold -from [get_clocks pclk] -to $data_clocks
set_false_path -hold -from $data_clocks -to [get_clocks pclk]

# prst_n resets both data clock domains at once, and rx_reset_sync retimes each release
set_false_path -from [get_ports prst_n] -to $data_clocks
