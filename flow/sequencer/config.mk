# Sequencer on the stock sky130hd flow

SEQUENCER_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(SEQUENCER_DIR)/../..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_DIR)/constraint.sdc

# Repair at both ends of the supply and temperature range
# Of the kit's 1.60 V and 1.95 V files, hot ss and cold ff gave this block the smaller slacks.
# No fast file reaches 1.98 V, so hold is repaired to a margin.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.35

# Leave the ports unbuffered
# The flow's port buffers made every whole-channel bench about a sixth slower in ngspice,
# and each output drives only a short wire to a block's input inverter or to the valid pin.
export DONT_BUFFER_PORTS = 1
