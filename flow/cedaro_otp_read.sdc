# ----------------------------------------------------------------------------
# cedaro_otp_read.sdc: 10 MHz clock, port budgets, 5 % derate
# ----------------------------------------------------------------------------
current_design cedaro_otp_read

# Clock
# 10 MHz against the 8 MHz that the read budget needs, for margin.
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.5  [get_clocks clk]
set_clock_uncertainty -hold  0.1  [get_clocks clk]

# Inputs
set data_inputs [get_ports {otp_data[*] pin_mode s_pin[*] l_pin[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_input_delay -max 30.0 -clock clk $data_inputs
set_input_delay -min  0.0 -clock clk $data_inputs

# Reset
# rst_n is asynchronous at both edges and enters only the synchroniser, so
# no path from it is timed.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Outputs
set_load 0.02 [all_outputs]
set_output_delay -max 30.0 -clock clk [all_outputs]
set_output_delay -min  0.0 -clock clk [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
