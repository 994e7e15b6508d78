FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBRARY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = sar_cal
export DESIGN_NICKNAME = sar_cal
export PLATFORM = sky130hd
export VERILOG_FILES = $(FLOW_DIR)/../rtl/sar_cal.sv
export SDC_FILE = $(FLOW_DIR)/sar_cal.sdc

# The SDC is in ns, while the synthesis script takes picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 20000

# CORNERS
# The fast Liberty stops at 1.95 V while the supply reaches 1.98 V, so hold is
# repaired with a margin and the last 30 mV rest on that margin.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBRARY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBRARY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
