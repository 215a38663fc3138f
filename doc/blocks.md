# Routed blocks

The Urmux cells are placed and routed with OpenROAD-flow-scripts (ORFS) on the platform `urmux` in
`flow/platform/`. The platform takes a netlist that is already mapped onto the library, such as
the output of `urmux map`, and skips synthesis. It holds only its own files. The technology LEF,
the KLayout tech file and layer map, the layer RC and the global-routing settings are read from the
kit platform that ORFS installs (`$FLOW_HOME/platforms/ihp-sg13g2`), and the library's LEF, Liberty
and GDS from this repository's `build/` folder.

## Routing your own netlist

First build the library with `make`, which writes `build/lef/urmux.lef`, the Liberty files in
`build/lib/` and a GDS file per cell in `build/gds/`. Then map your netlist (see the BDD tool's
guide) and write a design configuration for ORFS beside it:

```
export DESIGN_NAME = my_block
export PLATFORM = urmux
export SYNTH_NETLIST_FILES = /path/to/my_block_cmos.v /path/to/my_block_top.v
export SDC_FILE = /path/to/my_block.sdc
export CORE_AREA = 20.16 23.10 66.24 69.30
export DIE_AREA = 0 0 86.40 92.40
export PLACE_DENSITY = 0.80
```

ORFS needs an SDC file even for a block without a clock, and a file with only comments will do.
Run ORFS in a folder of its own and name the platform explicitly:

```
mkdir -p build/my_block && cd build/my_block
env -u PDK make -f $FLOW_HOME/Makefile DESIGN_CONFIG=/path/to/config.mk \
    PLATFORM=urmux PLATFORM_DIR=/path/to/urmux/flow/platform \
    WORK_HOME=$PWD FLOW_HOME=$FLOW_HOME finish
```

Pass `PLATFORM` and `PLATFORM_DIR` on the command line, and keep the environment variable `PDK`
out of the flow, because some machines set it for another kit. The results are in
`results/urmux/my_block/base/`: `6_final.odb`, `6_final.def`, `6_final.v` (the netlist without taps
and fill) and `6_final.gds`, which holds the layout of every cell.

A block of several mapped netlists is easier to describe in a block file, as `flow/bdd_central/`
does. `block.toml` names the block and lists its parts, each an equation file with a style and
optionally `simplify = true`:

```
python -m urmux.block netlists flow/bdd_central/block.toml --out build/block/bdd_central/netlist
```

maps every part and writes a top module that brings each part's ports out under the part's name
(`adder_cmos_a0`, `f_ptl_F`). After routing,

```
python -m urmux.block check flow/bdd_central/block.toml --netlist 6_final.v --work sim --odb 6_final.odb
```

prints the masters of each part, fails when a part holds a MUX2 of another style than it was mapped
to (or a MUX2 sits outside every part), runs every input vector of every part through the routed
netlist in Icarus Verilog against its equations, and fails when a point of a row lies more than
15 um from a tap in its row.

The kit's DRC and LVS of a routed block are run by the `routed` check of `signoff`. Its
`[routed]` entry in `signoff/urmux.toml` reads `build/block/$point/6_final.odb` and `.gds`, and the
variable `point` is `bdd_central` unless you give another. To judge your own block the same way,
copy its `6_final.odb` and `6_final.gds` into `build/block/NAME/` and run
`signoff run signoff/urmux.toml -D point=NAME --only routed`. The check also demands that the block
uses every row cell of the library, so a block of one style fails the items `uses/CELL` of the cells
that it does not hold, while its DRC and LVS are judged as separate items.

## Floorplan

Give the die and the core explicitly, and place the core's lower left corner a whole number of
sites (0.48 um) and of rows (4.62 um) from the die's origin. The tracks start at the die's origin,
so the site centres then lie on the Metal2 tracks and the Metal1 tracks of the rows on the die's.
The floorplan moves a core whose bottom edge is not on a whole row up to the next one. A margin of
20.16 um (42 sites) at the sides and 23.10 um (5 rows) at the bottom and top keeps the block's pins
clear of the supply ring's via stacks. With `CORE_UTILIZATION` instead, the platform's
`CORE_MARGIN` of 20.16 um is used and the floorplan moves the core's bottom edge up to 23.10 um.

A block of about a hundred cells has only ten rows or so, so the utilisation that you ask for is
not the one you get. Fix the rows and the core width in whole sites, and read the achieved
utilisation, taps included, from the final report.

## Platform settings

| Setting | Value | Reason |
|---|---|---|
| `PLACE_SITE` | `urmux_site` | the 0.48 by 4.62 um site of the library |
| `TECH_LEF`, `FASTROUTE_TCL`, `LAYER_PARASITICS_FILE`, `RCX_RULES`, `FILL_CONFIG` | the kit platform's files | named where ORFS installs them |
| `SC_LEF`, `LIB_FILES`, `GDS_FILES` | `build/lef/urmux.lef`, the typical Liberty, every `build/gds/urmux_*.gds` | the library as last built |
| `KLAYOUT_TECH_FILE`, `GDS_LAYER_MAP` | the kit platform's `sg13g2.lyt` and `sg13g2.map` | the map is given by its full path, because ORFS copies the tech file to another folder, where a relative map path breaks the GDS merge |
| `make_tracks.tcl` | Metal1 to Metal5 at x pitch 0.48 um (offset 0.24) and y pitch 0.42 um (offset 0.21) | the template's tracks; the kit platform's are transposed |
| `tapcell.tcl` | `tapcell -distance 15 -tapcell_master urmux_tap -endcap_master urmux_tap` | the template's line, which ties both row ends |
| `pdn.tcl` | Metal1 follow-pins 0.44 um wide, a TopMetal1 and TopMetal2 ring, TopMetal1 straps every 20.16 um | the kit's straps (75.6 um pitch) do not fit a core under about 80 um |
| `TIEHI_CELL_AND_PORT`, `TIELO_CELL_AND_PORT` | `urmux_tiehi HI`, `urmux_tielo LO` | the library's tie cells |
| `SKIP_REPAIR_TIE_FANOUT` | 1 | each tie cell keeps the loads that `urmux map` gave it |
| `FILL_CELLS` | `urmux_fill_1 urmux_fill_2 urmux_fill_4` | every empty site is filled, so NWell and pSD run through the row |
| `MATCH_CELL_FOOTPRINT` | 1 | a repair may change a drive, never a MUX2 style |
| `DONT_BUFFER_PORTS`, `GPL_TIMING_DRIVEN` | 1, 0 | no port buffers, and no buffer removal before placement |
| `REMOVE_ABC_BUFFERS` | 1 | the floorplan step removes buffers instead of repairing timing, which stops with RSZ-0022 |
| `SKIP_CTS_REPAIR_TIMING`, `SKIP_INCREMENTAL_REPAIR` | 1 | no timing repair, which needs a buffer |
| `SKIP_ANTENNA_REPAIR`, `SKIP_ANTENNA_REPAIR_POST_DRT` | 1 | the library has no antenna diode; `check_antennas` still reports |
| `PRE_RESIZE_TCL` | `resize_hook.tcl` | skips `repair_design`, which stops with RSZ-0022 and has no ORFS variable |
| `PRE_CTS_TCL` | `cts_hook.tcl` | skips `clock_tree_synthesis` in a block without a clock, where it stops with RSZ-0110 |
| `setRC.tcl` | sources `LAYER_PARASITICS_FILE` | the detailed-placement step reads `setRC.tcl` from the platform folder by name |

The library has no buffer yet, so every step of ORFS that inserts or removes buffers is switched
off. Where ORFS has a variable for that, the platform sets it. Where it has none, a hook stands in.
`resize_hook.tcl` replaces the flow's `repair_design_helper` in the resize step, and
`cts_hook.tcl` wraps `clock_tree_synthesis` so that it returns at once when the block has no
clock. A clocked block therefore still stops in CTS, and it can't be routed on this platform until
the library has a buffer. If you set `PRE_RESIZE_TCL` or `PRE_CTS_TCL` yourself, source the
platform's hook from your script. Timing is not repaired or signed off on this platform.

## The block `bdd_central`

`bdd_central` is the block that the sign-off's `routed` check judges. It holds the 4-bit ripple
adder and the interleaved-order F of the BDD tool's cases, each mapped to `cmos` and to `ptl`, with
tie cells for the terminals and `--simplify` on the CMOS adder, so that every row cell of the
library is used. `make block` maps the parts, runs ORFS in `build/block/bdd_central/work/` and
copies `6_final.odb`, `6_final.def`, `6_final.v` and `6_final.gds` to `build/block/bdd_central/`.
ORFS uses every core unless you give `NUM_CORES`, and `ORFS_EXTRA` passes further ORFS
variables (`make block NUM_CORES=2 ORFS_EXTRA="DETAILED_ROUTE_END_ITERATION=10"`).
`make block-check` writes the figures of the run to `build/block/bdd_central/figures.md` and runs
the checks of `python -m urmux.block check` on it. `make check` routes the block in its first
stage and runs the drawn checks of `signoff` on the central cells and the block before anything
else.

| Part | Equations | Style | Cells |
|---|---|---|---|
| `adder_cmos` | `adder4.eqn` | `cmos`, `--simplify` | 24 `urmux_mux2_1`, 4 `urmux_inv_1`, 2 tie cells |
| `adder_ptl` | `adder4.eqn` | `ptl` | 32 `urmux_mux2ptl_1`, 2 tie cells |
| `f_cmos` | `f3_interleaved.eqn` | `cmos` | 6 `urmux_mux2_1`, 2 tie cells |
| `f_ptl` | `f3_interleaved.eqn` | `ptl` | 6 `urmux_mux2ptl_1`, 2 tie cells |

The core is 10 rows of 96 sites (46.08 by 46.20 um) in a die of 86.40 by 92.40 um.

## Figures of `bdd_central`

The figures below are those that `make block-check` printed in `.ci/run` on a clean clone of
commit 0b3d08f, restricted to two cores with `taskset -c 0,1` and ORFS run with `NUM_CORES=2`,
while other simulations loaded the same eight-core machine. The run ended `SIGNOFF OPEN`, and its
`routed` check passed 11 of 11 items: every row cell as now drawn, the kit's KLayout deck with no
marker, and LVS of the extracted GDS with 726 devices matched.

| Figure | Value |
|---|---|
| ORFS flow, wall time | 74 s |
| global route | 4.8 s |
| detailed route | 10.1 s |
| detailed-route iterations | 4 |
| violations after each iteration | 17, 3, 2, 0 |
| antenna violations (`check_antennas`) | 0 |
| wire length | 2502 um |
| core area | 2128.9 um2 (10 rows of 96 sites) |
| instance area, taps included, fill excluded | 1623.3 um2 |
| utilisation, taps included | 76.2% |
| farthest point of a row from a tap in it | 14.40 um |
| Icarus runs of the routed netlist | 512, 512, 64 and 64 vectors, no mismatch |

| Master | Instances |
|---|---|
| `urmux_mux2_1` | 30 |
| `urmux_mux2ptl_1` | 38 |
| `urmux_inv_1` | 4 |
| `urmux_tiehi` | 4 |
| `urmux_tielo` | 4 |
| `urmux_tap` | 38 (20 endcaps and 18 taps) |
| `urmux_fill_1` | 28 |
| `urmux_fill_2` | 22 |
| `urmux_fill_4` | 39 |

The sum of the ORFS step times was 38.3 s, of which global placement took 10.3 s. The rest of the
wall time goes to starting OpenROAD and Yosys for each step and to the reports between them.
