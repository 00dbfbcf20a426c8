export DESIGN_NAME = bodix_code
export PLATFORM    = sky130hd

export VERILOG_FILES = $(BODIX_ROOT)/rtl/bodix_code.sv
export SDC_FILE      = $(BODIX_ROOT)/flow/constraint.sdc

KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# the flow repairs both corners, not only the typical one it synthesises with
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# a 30 um core leaves the power grid no room for its met5 straps
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.5
