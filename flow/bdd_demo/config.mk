# Block bdd_demo on the Urmux platform
export DESIGN_NAME = bdd_demo
export PLATFORM = urmux
URMUX_ROOT ?= $(abspath $(DESIGN_DIR)/../..)

# the mapped netlists of block.toml, written by python -m urmux.block netlists
BLOCK_NETLISTS ?= $(URMUX_ROOT)/build/block/bdd_demo/netlist
export SYNTH_NETLIST_FILES = $(addprefix $(BLOCK_NETLISTS)/,adder_cmos.v adder_ptl.v f_cmos.v f_ptl.v f_tg.v f_testable.v f_cpl.v bdd_demo.v)
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# 14 rows of 136 sites, the core's lower left corner a whole number of rows and sites from the
# die's as in bdd_central. The platform buffers every port with urmux_buf_2.
export CORE_AREA = 20.16 23.10 85.44 87.78
export DIE_AREA = 0 0 105.60 110.88
export PLACE_DENSITY = 0.80

# Timing-driven global placement first removes every buffer of the netlist, the select-line
# drivers of urmux map included. The block has no clock and no timing constraint, so it places
# without timing. Setting the drivers dont-touch instead kept them, but global_connect then left
# their supply pins unconnected in the database, and the routed LVS failed.
export GPL_TIMING_DRIVEN = 0
