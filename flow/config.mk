# Tacmir logic on sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tacmir_logic
export DESIGN_NICKNAME = tacmir_logic
export PLATFORM = sky130hd

# Sources and constraints
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/tacmir_logic.sdc

# Repair against both ends of the kit's Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Repair hold to 0.1 ns, so that routing's small shifts leave it positive
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Buffer ports with buf_2, because the default input buffer is a delay cell that
# takes 0.45 ns of the 1 ns that C leaves before the edge
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
