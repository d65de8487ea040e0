FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = lna_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(FLOW_DIR)/../rtl/lna_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/lna_ctrl.sdc

# CORNERS
# vdig runs from 1.71 to 1.89 V at -40 to 85 C. Slow is ss at 1.60 V and -40 C (colder is slower
# than 100 C at this voltage), fast is ff at 1.95 V and -40 C, so both lie beyond the rail's range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45

# PORT BUFFERS
# The mode bench drives the core's hl pin from a transistor-level buf_2, so every port gets one.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# CLOCK TREE
# Port budgets count from the built tree, so timing is repaired after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export LNA_CTRL_SDC = $(SDC_FILE)

# RUN
export OR_SEED = 1
export NUM_CORES = 2
