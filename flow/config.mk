export DESIGN_NAME = jacl_counter
export PLATFORM = sky130hd

# SOURCES
export JACL_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(JACL_FLOW_DIR)/../rtl/jacl_counter.sv)
export SDC_FILE = $(JACL_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The half-adder map turns the 16-bit count into a ripple chain that misses DIV at the slow corner.
export ADDER_MAP_FILE :=

# CORNERS
# No file covers 1.62 V, 1.98 V or 125 C. The ss file at 1.60 V and -40 C is slower than the one
# at 100 C, because cold is slow at this low supply, and the ff file at 1.95 V and -40 C is the
# fastest there is.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# ROUTE
export OR_SEED = 7

# REPORTS
export POST_FINAL_REPORT_TCL = $(JACL_FLOW_DIR)/corner_slack.tcl
