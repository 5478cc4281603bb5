# himtherm digital constraints

set clk_period 100.0
set port_budget [expr {0.2 * $clk_period}]

# Create the 10 MHz clock
create_clock -name clk -period $clk_period [get_ports clk]

# Propagate the clock once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Drive and load the ports
set data_inputs [get_ports {bs trim[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports rst_n]
set_load 0.01 [all_outputs]

# Budget the data ports
set_input_delay -clock clk -max $port_budget $data_inputs
set_input_delay -clock clk -min 0.0 $data_inputs
set_output_delay -clock clk -max $port_budget [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Bound the asynchronous reset
# rst_n has no input delay, so a maximum delay bounds its spread to the registers and its
# removal is not hold-checked.
set_max_delay -ignore_clock_latency $port_budget -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
