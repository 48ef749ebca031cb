current_design cedaro_otp_read
create_clock -name clk -period 100.0000 [get_ports {clk}]
set_timing_derate -late 1.0500
