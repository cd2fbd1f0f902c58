export DESIGN_NAME = lna_cal
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../../rtl/lna_cal.sv
export SDC_FILE      = $(DESIGN_DIR)/lna_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# the flow reads the SDC's period as picoseconds, and the SDC is in nanoseconds
export ABC_CLOCK_PERIOD_IN_PS = 100000

# floorplan
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 5 5 75 75
export PLACE_DENSITY = 0.60

# repair at both corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
