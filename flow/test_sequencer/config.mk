# Test sequencer on sky130hd
export DESIGN_NAME = test_sequencer
export PLATFORM    = sky130hd

# Read the project's RTL and constraints
# The flow's own reader takes rtl/test_sequencer.sv as it is, so read_slang is not needed.
export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../../rtl/test_sequencer.sv)
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# Repair and time both corners
# The chip's VDDD runs from 1.6 to 1.95 V, so the slow corner is the 1.6 V view at 100 C
# and the fast one the 1.95 V view at -40 C.
PDK_ROOT ?= /opt/pdk
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Keep 0.1 ns of hold margin in repair, against the change from estimated to extracted wires.
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
