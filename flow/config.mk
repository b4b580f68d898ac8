SANDERLING_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SANDERLING_ROOT := $(patsubst %/,%,$(dir $(SANDERLING_FLOW)))
SANDERLING_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sanderling_logic
export DESIGN_NICKNAME = sanderling_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SANDERLING_ROOT)/rtl/sanderling_cal.sv $(SANDERLING_ROOT)/rtl/sanderling_track.sv \
	$(SANDERLING_ROOT)/rtl/sanderling_logic.sv
export SDC_FILE = $(SANDERLING_FLOW)/sanderling_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# The search keeps a module of its own through synthesis, so the tracker's
# logic does not reshape its decision paths at the 1.7 ns period. slang names
# the module after its instance.
export SYNTH_KEEP_MODULES = sanderling_cal$$sanderling_logic.search

# LIBERTY
# The kit's release of the Liberty, which is newer than the platform's copy.
export SLOW_LIB_FILES = $(SANDERLING_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SANDERLING_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(SANDERLING_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast

# FLOORPLAN
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(SANDERLING_FLOW)/make_tracks.tcl

# CLOCK TREE AND REPAIR
# Liberty's fanout limit of 8 holds on the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.05

# Aimed high, because detailed routing takes back about 50 ps of what the
# repair after global routing wins on the decision paths.
export SETUP_SLACK_MARGIN = 0.3

# ROUTING
export FASTROUTE_TCL = $(SANDERLING_FLOW)/fastroute.tcl

# The platform also fills with decap cells, which are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
