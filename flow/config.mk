SEQUENCER_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SEQUENCER_LIBS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = wake_sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQUENCER_FLOW)/../rtl/wake_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SEQUENCER_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# the stock grid puts its TopMetal1 and TopMetal2 straps 13.6 um in from the
# core edge and needs a core about 60 um wide for them
export CORE_UTILIZATION = 12
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# clock tree
# the Liberty fanout limit of 8 holds on the clock nets too, so a leaf takes
# at most eight sinks
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS = $(SEQUENCER_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW)/fastroute.tcl

# fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
