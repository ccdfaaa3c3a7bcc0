# Correction logic at the conversion rate (20 MS/s)
# The platform reads clk_period to set the clock period of ABC.
set clk_period 50.0
set port_budget [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The post-CTS hook and the final timing set clock_tree_built before they read this file.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Ports
# No budget has been set yet for the comparator latches or the block that takes dout,
# so each side gets a fifth of the period.
set data_inputs [get_ports {rst_n stage_codes[*] flash_code[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load 0.010 [all_outputs]

set_input_delay -clock clk -max $port_budget $data_inputs
set_input_delay -clock clk -min 0.0 $data_inputs
set_output_delay -clock clk -max $port_budget [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# 5% derate, early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
