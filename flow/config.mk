export DESIGN_NAME = sar_cal
export PLATFORM    = sky130hd

# Paths from this file, so that a copy of the project builds its own sources.
FLOW_DIR := $(dir $(DESIGN_CONFIG))

export VERILOG_FILES      = $(FLOW_DIR)../rtl/sar_cal.sv
export SDC_FILE           = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# Near 100 um a side, so that the power straps (about 27 um apart) cross the core.
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 10 10 90 90

# PORT BUFFERS
# The flow's own pick is a delay buffer, 0.55 to 0.69 ns at slow on each side of the path from cmp
# to the code, which has 3 ns.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# CORNERS
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
