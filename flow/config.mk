export DESIGN_NAME = cal_sar
export PLATFORM    = sky130hd

export VERILOG_FILES = $(GWAPS_ROOT)/rtl/cal_sar.sv
export SDC_FILE      = $(GWAPS_ROOT)/flow/cal_sar.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# both timing corners repaired, slow cold and fast hot
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export OR_SEED = 1
