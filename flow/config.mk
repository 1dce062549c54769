LIFTCOLUMN_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
LIFTCOLUMN_ROOT := $(abspath $(LIFTCOLUMN_FLOW)/..)

# DESIGN
export DESIGN_NAME = lc_digital
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(LIFTCOLUMN_ROOT)/rtl/lc_seq.sv \
                       $(LIFTCOLUMN_ROOT)/rtl/lc_reg.sv \
                       $(LIFTCOLUMN_ROOT)/rtl/lc_digital.sv
export SDC_FILE      = $(LIFTCOLUMN_FLOW)/lc_digital.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The flow repairs one corner unless it is given both.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# The platform's tracks miss the cell grid. On these tracks, with a layer adjustment
# of 0.3, global and detailed routing took 100 s against 248 s.
export MAKE_TRACKS   = $(LIFTCOLUMN_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(LIFTCOLUMN_FLOW)/fastroute.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 binds the clock tree as well. With buffers 100 um
# apart the root buffer drove 16 branches.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# ROUTING
# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
