# Stico decimator flow

STICO_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
FLOW_DIR := $(STICO_ROOT)/flow

export DESIGN_NAME = stico_sinc2
export DESIGN_NICKNAME = stico_sinc2
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(STICO_ROOT)/rtl/stico_sinc2.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/stico_sinc2.sdc

# The kit's Liberty is slow at 1.08 V and 125 C and fast at 1.32 V and
# -40 C, which spans the specification's supply and temperature range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# Leaves stay at 8 sinks because the kit's Liberty limits fanout to 8,
# clock nets included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The SDC is read again once the tree exists, with the clock propagated,
# and timing is repaired in the post-CTS hook. The flow erases SDC_FILE
# before that hook, so its path is passed as STICO_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export STICO_SDC = $(SDC_FILE)

# Tracks follow the cells' grid (0.48 um in x, 0.42 um in y), which the
# platform's own tracks miss.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner slack beside the final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_slack.tcl
