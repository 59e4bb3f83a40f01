# Calibration logic through the sky130hd flow; flow.sh sets WORK_HOME to its run folder
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = paisa_cal
export DESIGN_NICKNAME = paisa_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/paisa_cal.sv
export SDC_FILE = $(FLOW_DIR)/paisa_cal.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 15625

# repair at both corners
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# The port delays count from the built tree, so timing repair waits for the hook, which
# reads the SDC again after the tree is in place. The CTS stage unsets SDC_FILE, so the hook
# gets the path under a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export PAISA_CAL_SDC = $(SDC_FILE)

export NUM_CORES = 2
