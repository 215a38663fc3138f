# Block bdd_demo on the Urmux platform
export DESIGN_NAME = bdd_demo
export PLATFORM = urmux
URMUX_ROOT ?= $(abspath $(DESIGN_DIR)/../..)

# the mapped netlists of block.toml, written by python -m urmux.block netlists
BLOCK_NETLISTS ?= $(URMUX_ROOT)/build/block/bdd_demo/netlist
export SYNTH_NETLIST_FILES = $(addprefix $(BLOCK_NETLISTS)/,adder_cmos.v adder_ptl.v f_cmos.v f_ptl.v bdd_demo.v)
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# 12 rows of 130 sites, the core's lower left corner a whole number of rows and sites from the
# die's as in bdd_central. The platform buffers every port with urmux_buf_2.
export CORE_AREA = 20.16 23.10 82.56 78.54
export DIE_AREA = 0 0 102.72 101.64
export PLACE_DENSITY = 0.80

# the select-line drivers that urmux map placed stay in the block
export PRE_FLOORPLAN_TCL = $(DESIGN_DIR)/keep_drivers.tcl
