# tulip_ctrl on the stock flow

TULIP_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TULIP_ROOT := $(abspath $(TULIP_FLOW)/..)

export DESIGN_NAME = tulip_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(TULIP_ROOT)/rtl/tulip_ctrl.sv
export SDC_FILE = $(TULIP_FLOW)/tulip_ctrl.sdc

# Slow and fast corners from the kit
KIT_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The platform's TopMetal straps need a core at least 54 um wide, so the
# decoder and its port buffers fill about 2 percent of it. The margin of
# about 18 um holds the core ring.
export DIE_AREA = 0 0 95.52 94.5
export CORE_AREA = 17.76 18.9 77.76 75.6
export PLACE_DENSITY = 0.5

# Routing tracks on the cells' grid
# The platform's own tracks miss the cells' pin grid, which makes routing
# about three times slower.
export MAKE_TRACKS = $(TULIP_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(TULIP_FLOW)/fastroute.tcl

# Fill without decaps, placed before detailed routing
# The decap cells of the platform's list are left out because they were not
# clean with this kit. Fill placed ahead of the router was.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(TULIP_FLOW)/fill.tcl

export OR_SEED = 1
