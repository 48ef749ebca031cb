current_design cedaro_otp_read
set_timing_derate -early 0.9000
set_timing_derate -late 1.1000
