# Urmux platform for OpenROAD-flow-scripts

# The technology LEF, layer map, RC and global-routing settings are the kit platform's, read
# where ORFS installs them. ORFS must be given PLATFORM = urmux and PLATFORM_DIR = this folder.
export PROCESS = ihp-sg13g2
KIT_PLATFORM = $(FLOW_HOME)/platforms/ihp-sg13g2
URMUX_ROOT ?= $(abspath $(PLATFORM_DIR)/../..)

# technology and library
export TECH_LEF = $(KIT_PLATFORM)/lef/sg13g2_tech.lef
export SC_LEF = $(URMUX_ROOT)/build/lef/urmux.lef
export LIB_FILES = $(URMUX_ROOT)/build/lib/urmux_typ_1p20V_25C.lib
export GDS_FILES = $(sort $(wildcard $(URMUX_ROOT)/build/gds/urmux_*.gds))
export DONT_USE_CELLS =

# cells with a task in the flow
export TIEHI_CELL_AND_PORT = urmux_tiehi HI
export TIELO_CELL_AND_PORT = urmux_tielo LO
export FILL_CELLS ?= urmux_fill_1 urmux_fill_2 urmux_fill_4

# Each tie cell keeps the loads that urmux map gave it. repair_tie_fanout would put a tie cell
# beside every load and change the mapped netlist.
export SKIP_REPAIR_TIE_FANOUT = 1

# Sizing may change a drive, never a MUX2 style.
export MATCH_CELL_FOOTPRINT = 1
export PRE_GLOBAL_ROUTE_TCL ?= $(PLATFORM_DIR)/grt_hook.tcl

# Dead-logic elimination keeps every three-state driver of a shared bus.
export PRE_FLOORPLAN_TCL ?= $(PLATFORM_DIR)/floorplan_hook.tcl

# The repair steps find the buffer in the Liberty file. Synthesis is told it here.
export MIN_BUF_CELL_AND_PORTS = urmux_buf_2 A Y
export ABC_DRIVER_CELL = urmux_buf_2

# The library has no antenna diode.
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# floorplan
export PLACE_SITE = urmux_site
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3

# The margin is a whole number of sites and of Metal1 tracks (42 x 0.48 and 48 x 0.42 um), and
# wide enough that the block's pins clear the supply ring's via stacks. With CORE_UTILIZATION the
# floorplan moves the core's bottom edge up to the next whole row, 23.10 um.
export CORE_MARGIN ?= 20.16

# place
export PLACE_DENSITY ?= 0.65

# route
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL = $(KIT_PLATFORM)/fastroute.tcl
export LAYER_PARASITICS_FILE = $(KIT_PLATFORM)/setRC.tcl
export RCX_RULES = $(KIT_PLATFORM)/rcx_patterns.rules

# finish
export FILL_CONFIG = $(KIT_PLATFORM)/fill.json
# ORFS writes its copy of the tech file to another folder, where the tech file's relative map path
# finds nothing, so the GDS merge is given the map by its full path.
export KLAYOUT_TECH_FILE = $(KIT_PLATFORM)/sg13g2.lyt
export GDS_LAYER_MAP = $(KIT_PLATFORM)/sg13g2.map
export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1
