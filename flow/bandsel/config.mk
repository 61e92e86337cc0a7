BANDSEL_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BANDSEL_ROOT := $(abspath $(BANDSEL_HOME)/../..)

export DESIGN_NAME = vco_bandsel
export DESIGN_NICKNAME = bandsel
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BANDSEL_ROOT)/rtl/vco_bandsel.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BANDSEL_HOME)/constraint.sdc

# The flow unsets SDC_FILE after synthesis, so the clock tree step finds the SDC under this name
export BANDSEL_SDC = $(SDC_FILE)
export ABC_CLOCK_PERIOD_IN_PS = 5500

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(BANDSEL_HOME)/tracks.tcl
export FASTROUTE_TCL = $(BANDSEL_HOME)/fastroute.tcl

# The supply rings' via stacks stand at every row on the left and right edges, and a Metal3 pin beside
# one held a spacing violation through 20 iterations of detailed routing. Pins go on the top and bottom edges.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too. At 100 um between buffers the root of clk_ref
# drove all 16 leaf buffers, and 50 um adds a level under it.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Port delays count from the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BANDSEL_HOME)/post_cts.tcl

# FINISHING
# Decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
