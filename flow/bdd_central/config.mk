# Block bdd_central on the Urmux platform
export DESIGN_NAME = bdd_central
export PLATFORM = urmux
URMUX_ROOT ?= $(abspath $(DESIGN_DIR)/../..)

# the mapped netlists of block.toml, written by python -m urmux.block netlists
BLOCK_NETLISTS ?= $(URMUX_ROOT)/build/block/bdd_central/netlist
export SYNTH_NETLIST_FILES = $(addprefix $(BLOCK_NETLISTS)/,adder_cmos.v adder_ptl.v f_cmos.v f_ptl.v bdd_central.v)
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# 10 rows of 96 sites; the core's lower left corner is a whole number of rows and sites from
# the die's, so the tracks of the die fall on the site centres and the row's Metal1 tracks
export CORE_AREA = 20.16 23.10 66.24 69.30
export DIE_AREA = 0 0 86.40 92.40
export PLACE_DENSITY = 0.80

# The central block holds the central cells only, so that the central stage of make check routes
# it before any other cell is built. Port buffers would add 42 urmux_buf_2 (559 um2), which the
# core of 2129 um2 at 76% can't take.
export DONT_BUFFER_PORTS = 1
