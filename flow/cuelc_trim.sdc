current_design cuelc_trim

# CLOCK
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# INPUTS
# The comparator decides while clk is low and its latch holds while clk is high, so cmp
# changes only after the falling edge and is sampled on the next rise.
set_input_delay -clock clk -max [expr {$period / 2}] [get_ports cmp]
set_input_delay -clock clk -min [expr {$period / 2}] [get_ports cmp]

set system_inputs [get_ports {rst_n start fuse_valid fuse_code[*] band[*]}]
set_input_delay -clock clk -max [expr {$period * 0.2}] $system_inputs
set_input_delay -clock clk -min 0 $system_inputs

# OUTPUTS
# The tank's settling budget counts from the rising edge, so code must reach the DAC
# buffers within 5 ns of it.
set_output_delay -clock clk -max [expr {$period - 5}] [get_ports {code[*]}]
set_output_delay -clock clk -min 0 [get_ports {code[*]}]

set system_outputs [get_ports {busy done fuse_wr fuse_data[*]}]
set_output_delay -clock clk -max [expr {$period * 0.2}] $system_outputs
set_output_delay -clock clk -min 0 $system_outputs
