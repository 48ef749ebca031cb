# ----------------------------------------------------------------------------
# config.mk: ORFS design configuration of the OTP read path
# ----------------------------------------------------------------------------
# CEDARO_ROOT is set by flow/run.sh.

export DESIGN_NAME        = cedaro_otp_read
export DESIGN_NICKNAME    = cedaro_otp_read
export PLATFORM           = sky130hd

# Sources
export VERILOG_FILES      = $(CEDARO_ROOT)/rtl/cedaro_otp_read.sv
export SDC_FILE           = $(CEDARO_ROOT)/flow/cedaro_otp_read.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
SKY130_HD_LIB             = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.5

# Floorplan
export DIE_AREA           = 0 0 70 70
export CORE_AREA          = 5.52 5.44 64.4 64.6
export PLACE_DENSITY      = 0.55
