# Conversion control: 250 MHz conversion clock and the asynchronous start
set clk_period 4.0
set outside [expr {0.25 * $clk_period}]
set kit_buffer 0.2

# Clocks
create_clock -name clk -period $clk_period [get_ports clk]

# The start flops are clocked by hit and by trigger. Their periods only shape
# the report, because every path between them and clk is bounded as a
# crossing further down.
create_clock -name hit -period $clk_period [get_ports hit]
create_clock -name trigger -period $clk_period [get_ports trigger]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {hit above}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n trigger range int_cycles[*]}]
set_load 0.005 [all_outputs]

# Ports
set_input_delay -clock clk -max $outside [get_ports {rst_n above range int_cycles[*]}]
set_input_delay -clock clk -min 0.2 [get_ports {rst_n above range int_cycles[*]}]
set_output_delay -clock clk -max $kit_buffer [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Crossings. hit and trigger reach the clk domain through two-flop
# synchronisers (the start flops' output and hit itself), and armed clears the
# start flops, which gives a recovery check against each. The range register
# loads only while the start flops are held clear. hit and trigger have no
# phase to clk, so each crossing keeps a bound of one clk period and loses its
# hold and removal check.
foreach start {hit trigger} {
  set_max_delay $clk_period -ignore_clock_latency -from [get_clocks $start] -to [get_clocks clk]
  set_false_path -hold -from [get_clocks $start] -to [get_clocks clk]
  set_max_delay $clk_period -ignore_clock_latency -from [get_clocks clk] -to [get_clocks $start]
  set_false_path -hold -from [get_clocks clk] -to [get_clocks $start]
}
set_clock_groups -asynchronous -group [get_clocks hit] -group [get_clocks trigger]

# The start flops open the soft reset and hold the servo within 1 ns of their
# edge, kit buffers included, without waiting for the clock
set_max_delay 1.0 -from [get_clocks {hit trigger}] -to [get_ports {soft_rst connect hold busy}]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
