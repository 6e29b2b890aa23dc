# anp_cal on the stock flow
FLOW_DESIGN_DIR := $(realpath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(realpath $(FLOW_DESIGN_DIR)/../..)

export DESIGN_NAME = anp_cal
export DESIGN_NICKNAME = anp_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/anp_cal.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/anp_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both library corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Floorplan of a few dozen flops
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Kit settings
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Keep the pins off the left and right edges
# There the Metal1 rails end in via stacks up to the ring, and a pin on a rail's row left
# one spacing error that the detailed router took several minutes to give up.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
