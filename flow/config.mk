# Synthesizer logic on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = synth_logic
export PLATFORM = sky130hd

# Read the logic through slang, which takes the SystemVerilog as written
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Leave adders to ABC
# The platform's full-adder map built the stuck-bit check's subtractor as a ripple of fa and ha cells, which
# missed setup at the slow corner by 4.5 ns after repair.
export ADDER_MAP_FILE :=

# Repair at the slow and fast corners
# The kit has no Liberty at 1.71 V, so the slow corner is ss at 1.60 V, cold because at that supply the cells are
# slower at -40 C than at 100 C. The fast corner is ff at 1.95 V and -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair setup to 0.3 ns, since without a margin the worst path fell to -0.1 ns at global routing and
# ended at 0.15 ns only through the last repair
export SETUP_SLACK_MARGIN = 0.3

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# make lvs is left out: it fails as installed
