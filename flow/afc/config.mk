# ermlc_afc on sky130hd

export DESIGN_NAME = ermlc_afc
export PLATFORM = sky130hd

AFC_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(abspath $(AFC_DIR)/../..)
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Sources
export VERILOG_FILES = $(PROJECT_DIR)/rtl/ermlc_afc.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(AFC_DIR)/constraint.sdc

# The stock period guess takes the first -period in the SDC and reads it as ps.
# Give ABC the fdiv period instead, the tighter of the two clocks.
export ABC_CLOCK_PERIOD_IN_PS = 5750

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# Timing corners
# The platform holds only the typical Liberty, so both corners come from the PDK.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Repair after the tree
# SDC_FILE is cleared before the CTS step, so the POST_CTS_TCL finds the SDC by its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(AFC_DIR)/post_cts.tcl
export AFC_SDC_FILE = $(AFC_DIR)/constraint.sdc
