# Test controller on sky130hd
TCTL_ROOT ?= $(CURDIR)
CELL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = lonchop_tctl
export DESIGN_NICKNAME = lonchop_tctl
export PLATFORM = sky130hd

export VERILOG_FILES = $(TCTL_ROOT)/rtl/lonchop_tctl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TCTL_ROOT)/flow/constraint.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the path is passed again.
export TCTL_SDC = $(TCTL_ROOT)/flow/constraint.sdc

# Repair at both sign-off corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.5

# Repair after the tree is built, with propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TCTL_ROOT)/flow/post_cts.tcl

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

export ADDER_MAP_FILE :=
export REMOVE_CELLS_FOR_EQY = sky130_fd_sc_hd__tapvpwrvgnd*
