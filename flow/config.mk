export DESIGN_NAME = zcd_test
export DESIGN_NICKNAME = zcd_test
export PLATFORM = sky130hd

# SOURCES
RTL_DIR = $(abspath $(DESIGN_DIR)/../rtl)
export VERILOG_FILES = $(RTL_DIR)/zcd_test.sv $(RTL_DIR)/zcd_test_control.sv $(RTL_DIR)/zcd_ring_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# ABC reads the SDC's period in ns as ps, so it is given the ring domain's period here
export ABC_CLOCK_PERIOD_IN_PS = 10000

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.5
export IO_CONSTRAINTS = $(DESIGN_DIR)/pins.tcl

# CORNERS
PDK_ROOT ?= /opt/pdk
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# REPORTS
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corners.tcl
