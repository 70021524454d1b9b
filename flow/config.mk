# pga_ctrl flow configuration

export PGA_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export PGA_ROOT := $(abspath $(PGA_FLOW_DIR)/..)
export PGA_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pga_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(PGA_ROOT)/rtl/pga_ctrl.sv
export SDC_FILE = $(PGA_FLOW_DIR)/pga_ctrl.sdc

# Repair both Liberty corners
# The slow view is the kit's ss at 1.60 V and -40 C, which times slower than
# its 100 C view at that supply. The fast view is ff at 1.95 V and -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PGA_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PGA_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.35
