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

# Keep out the kit's clkdlybuf4s15_1, whose layout fails Magic's licon.8a rule
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.35

# Pins, power grid and routing layers for the macro
# The signal pins sit on met2 and met3 at fixed places on the die edge and
# the supply on met4 straps, and routing stops at met4 to keep met5 free.
export IO_CONSTRAINTS = $(PGA_FLOW_DIR)/pins.tcl
export PDN_TCL = $(PGA_FLOW_DIR)/pdn.tcl
export MAX_ROUTING_LAYER = met4
export PWR_NETS_VOLTAGES = vdd 1.8
export GND_NETS_VOLTAGES = vss 0.0

# Write the routed netlist with its supply pins after the final report
export POST_FINAL_REPORT_TCL = $(PGA_FLOW_DIR)/netlist.tcl
