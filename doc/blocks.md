# Routed blocks

The Urmux cells are placed and routed with OpenROAD-flow-scripts (ORFS) on the platform `urmux` in
`flow/platform/`. The platform takes a netlist that is already mapped onto the library, such as
the output of `urmux map`, and skips synthesis. It holds only its own files. The technology LEF,
the KLayout tech file and layer map, the layer RC and the global-routing settings are read from the
kit platform that ORFS installs (`$FLOW_HOME/platforms/ihp-sg13g2`), and the library's LEF, Liberty
and GDS from this repository's `build/` folder.

## Routing your own netlist

First build the library with `make`, which writes the LEF, the Liberty files and a GDS file per
cell into `build/`. Then write your equations, map them onto a style (see the BDD tool's guide)
and give the mapped netlist to `make route`. The example below routes the blocked-order F of the
BDD tool's cases, which no block of the project uses, in the pass-transistor style:

```
.venv/bin/urmux bdd tests/cases/bdd/f3_blocked.eqn -o build/mine/f3_blocked.v
.venv/bin/urmux map --style ptl build/mine/f3_blocked.v -o build/mine/f3_blocked_ptl.v
make route NETLIST=build/mine/f3_blocked_ptl.v DESIGN=f3_blocked EQN=tests/cases/bdd/f3_blocked.eqn
```

`DESIGN` is the module that `urmux bdd` wrote, which is named after the equation file unless you
gave `--module`. The command runs these steps in `build/block/f3_blocked/` and prints each of them:

1. It counts the cells of the netlist and its MUX2 cells per style. It stops at a module that
   holds logic other than cell instances and assigns of one net, such as the generic models that
   `urmux bdd` and `urmux map --mux4` write, which have no layout.
2. It chooses a core of whole rows and sites, nearest to a square, whose utilisation with the
   estimated taps and port buffers is at most `UTIL` percent, and places the core 20.16 um and
   23.10 um inside the die (section Floorplan).
3. It runs ORFS to the end on `flow/platform` with `NUM_CORES` cores, from the netlist as it is.
4. It counts the MUX2 cells per style in the routed netlist and fails when a count differs from the
   mapped netlist's, so a repair step that changed a style is found.
5. With `EQN`, it runs every input vector through the routed netlist in Icarus Verilog against the
   equations, whose inputs and outputs must be the ports of `DESIGN`. A netlist of more than 16
   inputs is proven equal to the equations with ABC's `cec` instead, and the output says that it
   is a proof and not a simulation. A netlist that holds `urmux_mux2cpl_1` (`urmux map --style
   cpl`) has the complement of each output beside it, and every complement is checked against the
   complement of its output too. For such a netlist of more than 16 inputs the proof covers each
   complement as its output inverted.
6. It measures the farthest point of every row from a tap in it, which must be at most 15 um.
7. It writes `signoff.toml`, a sign-off configuration that lists the library's cells that the block
   holds, and judges the block with `signoff run ... --only routed --out
   build/block/f3_blocked/signoff`. The check demands that the block use every cell that the
   configuration lists, runs the kit's KLayout DRC on the GDS and compares the extracted GDS with
   the netlist in Netgen. Each block has its own output folder, so you can judge several blocks
   one after the other and keep every report.

The command ends with `PASS` or `FAIL` and the faults it found, and with exit status 1 on a fault
and 2 on a netlist, equation file or option that it can't use. The folder then holds `6_final.odb`,
`6_final.def`, `6_final.v` (the netlist without taps and fill), `6_final.gds`, the ORFS
configuration `config.mk`, the flow's `work/` folder, `route.json` with the figures and faults,
and `signoff/` with the report of the sign-off.

| Variable | Default | Meaning |
|---|---|---|
| `NETLIST` | none | the mapped netlist files, separated by spaces (every part and the top, for a block of several parts) |
| `DESIGN` | none | the top module |
| `EQN` | none | the equation file whose inputs and outputs are the ports of `DESIGN`; without it the function is not checked |
| `UTIL` | 70 | the highest utilisation of the core in percent, taps and port buffers included |
| `NAME` | `DESIGN` | the block's folder in `build/block/` |
| `NUM_CORES` | 2 | cores of ORFS and of the sign-off |
| `CORE`, `DIE` | none | the core (`"X0 Y0 X1 Y1"`) and the die (`"WIDTH HEIGHT"`) in um, instead of `UTIL` |
| `DENSITY_ADDON` | 0.1 | ORFS's `PLACE_DENSITY_LB_ADDON` |
| `ROUTE_SET` | none | further ORFS variables, as `NAME=VALUE` separated by spaces |
| `CONFIG` | written for the block | a sign-off configuration of your own, or `none` to skip the sign-off |
| `ROUTE_PLATFORM` | `urmux` | `kit` routes a netlist of the kit's cells on ORFS's `ihp-sg13g2` platform, with `CORE` and `DIE`, and skips the taps and the sign-off |

The platform buffers every port with `urmux_buf_2`, and the floorplan counts one buffer per port.
Give `ROUTE_SET=DONT_BUFFER_PORTS=1` to route the netlist without them. `make route` also sets
`GPL_TIMING_DRIVEN = 0`, because timing-driven global placement removes the buffers of the
netlist (the select-line drivers of `urmux map --buffer-selects` among them, section The block
`bdd_demo`) and the platform signs off no timing. A setting in `ROUTE_SET` replaces it.

The example above ran at commit abbb0bd on this eight-core machine, with the defaults
(`UTIL=70`, `NUM_CORES=2`), while other flows shared the machine. The whole command took 72 s.

| Figure | Value |
|---|---|
| mapped netlist | 14 `urmux_mux2ptl_1`, 1 `urmux_tiehi`, 1 `urmux_tielo` |
| core and die | 6 rows of 53 sites (25.44 by 27.72 um) in a die of 65.76 by 73.92 um |
| ORFS flow, wall time | 49 s |
| detailed-route iterations, violations after each | 1, 0 |
| wire length | 448 um |
| utilisation, taps and port buffers included | 69.18% (69.87% estimated by the floorplan) |
| cells added by the flow | 7 `urmux_buf_2` on the ports, 16 `urmux_tap`, fill 12, 7 and 18 |
| Icarus | 64 vectors, no mismatch |
| farthest point of a row from a tap | 11.76 um |
| `routed` check | 10 of 10 items passed, with 172 devices matched in LVS and no DRC marker, in 22 s |

The routability study routes its points with the same command (Routability study, section
Method). It gives the core and the die of each point, turns port buffers off and timing-driven
placement on, and judges each Urmux point with the configuration of its style,
`signoff/study_cmos.toml`, `study_ptl.toml` or `study_tg.toml`.

### Blocks of several parts

A block of several mapped netlists is easier to describe in a block file, as `flow/bdd_central/`
does. `block.toml` names the block and lists its parts, each an equation file with a style and
optionally the options of `urmux map` (`simplify = true`, `strong_roots = true`,
`buffer_selects = N`):

```
.venv/bin/python -m urmux.block netlists flow/bdd_central/block.toml --out build/block/bdd_central/netlist
```

maps every part and writes a top module that brings each part's ports out under the part's name
(`adder_cmos_a0`, `f_ptl_F`). A part in the dual-rail style `cpl` brings out the complement of
each output beside it (`f_cpl_F` and `f_cpl_F_n`), and the command stops when the mapped part's
complement ports are not those that the top joins. Give every file it wrote to `make route` as `NETLIST` and the block's
name as `DESIGN`, and leave out `EQN`, because the ports of the top are not those of one equation
file. After routing,

```
.venv/bin/python -m urmux.block check flow/bdd_central/block.toml --netlist 6_final.v --work sim --odb 6_final.odb
```

prints the masters of each part, fails when a part holds a MUX2 of another style than it was mapped
to (or a MUX2 sits outside every part), runs every input vector of every part through the routed
netlist in Icarus Verilog against its equations, and fails when a point of a row lies more than
15 um from a tap in its row. The project's own blocks are routed by `make block` and judged by the
`routed` check of `signoff/central.toml` and `signoff/urmux.toml`, which demand that the block use
every cell that they list (sections The block `bdd_central` and The block `bdd_demo`).

### Shared output buses

Parts that compute the same function can drive one shared output of the top through tri-state
buffers. A `[[bus]]` entry of the block file names the bus, its driver parts and the output of
those parts that it carries, as in `flow/bdd_demo/block.toml`:

```
[[bus]]
name = "f_bus"
drivers = ["f_cmos", "f_ptl", "f_tg"]
output = "F"
```

`python -m urmux.block netlists` then places one `urmux_ebufn_2` per driver in the top module
(`f_bus_driver_f_cmos` for the part `f_cmos`), with its A on the part's output port and its Z on
the bus. The parts keep their own ports, and the top gains these ports:

| Port | Direction | Function |
|---|---|---|
| `f_bus` | output | the bus, driven by the one driver that is enabled and floating when none is |
| `f_bus_te_b_f_cmos` | input | TE_B of the driver of `f_cmos`, low to enable it (one such input per driver) |

Only one driver may be enabled at a time. The drivers must drive the same value, so the block file
is refused unless every driver part has the output, reads the same inputs (in any order) and
computes the same function of them on every input vector. A bus needs at least two drivers, and
its drivers may read at most 16 inputs, because every vector is compared and simulated. A bus name
that is no plain Verilog name, or a port or instance name of the top that something else already
uses, is refused as well.

`python -m urmux.block check` simulates every bus of the routed netlist in every enable state that
the rule allows, each driver enabled alone and none enabled. In each state it runs every input
vector of the drivers' equations, with the same vector on the inputs of every driver part, the
inputs of the other parts held at 0 and every other bus disabled. With a driver enabled, the bus
must equal the equations' output. With none enabled, it must read neither 0 nor 1 (z, or x behind
a port buffer). The command prints the vectors and mismatches of each state, and it fails on a
mismatch, on a state that was not simulated, and when the block's count of `urmux_ebufn_2` differs
from the number of drivers in its bus entries. Every driver is disabled while the parts themselves
are simulated.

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
| `PRE_GLOBAL_ROUTE_TCL` | `grt_hook.tcl` | sets `MATCH_CELL_FOOTPRINT` again for the repairs after global routing, because ORFS erases it before that step |
| `MIN_BUF_CELL_AND_PORTS`, `ABC_DRIVER_CELL` | `urmux_buf_2 A Y`, `urmux_buf_2` | the library's buffer |
| `SKIP_ANTENNA_REPAIR`, `SKIP_ANTENNA_REPAIR_POST_DRT` | 1 | the library has no antenna diode; `check_antennas` still reports |
| `setRC.tcl` | sources `LAYER_PARASITICS_FILE` | the detailed-placement step reads `setRC.tcl` from the platform folder by name |

Every buffering and repair step of ORFS runs as the flow sets it up: the floorplan's timing
repair, port buffering, timing-driven global placement, `repair_design` after placement and after
global routing, and clock tree synthesis with its timing repair. They find `urmux_buf_2` in the
Liberty file as the library's only buffer, and synthesis is told it by name. A combinational block
has no clock, so clock tree synthesis reports that it found no clock net and goes on.

Sizing stays within a Liberty `cell_footprint`, so a repair may resize `urmux_inv_1` to
`urmux_inv_4` or `urmux_mux2_1` to `urmux_mux2_2` but never turn a MUX2 into one of another style.
The ORFS that is installed lists `MATCH_CELL_FOOTPRINT` for the floorplan, place, CTS and route
steps only and erases it before global routing, so its `repair_design` and `repair_timing` there
ran without `-match_cell_footprint` in a first run. `grt_hook.tcl` sets the variable again at the
start of that step, and the logs of every step now show the option. If you set
`PRE_GLOBAL_ROUTE_TCL` yourself, source the platform's hook from your script. `make block-check`
still counts the masters of each style after routing. Timing is not signed off on this platform.

Port buffering puts a `urmux_buf_2` on every input and output port of the block. Give the core
room for them (13.3 um2 each), or set `DONT_BUFFER_PORTS = 1` in your design configuration.

## The block `bdd_central`

`bdd_central` is the block that the sign-off's `routed` check judges. It holds the 4-bit ripple
adder and the interleaved-order F of the BDD tool's cases, each mapped to `cmos` and to `ptl`, with
tie cells for the terminals and `--simplify` on the CMOS adder, so that every central row cell
is used. `make block` maps the parts, runs ORFS in `build/block/bdd_central/work/` and
copies `6_final.odb`, `6_final.def`, `6_final.v` and `6_final.gds` to `build/block/bdd_central/`.
ORFS uses two cores unless you give `NUM_CORES`, and `ORFS_EXTRA` passes further ORFS
variables (`make block NUM_CORES=4 ORFS_EXTRA="DETAILED_ROUTE_END_ITERATION=10"`).
`make block-check` writes the figures of the run to `build/block/bdd_central/figures.md` and runs
the checks of `python -m urmux.block check` on it.

The block holds the central cells only, so that `make check` can route and judge it in its first
stage, before any other cell is built (CI times, section Stages of `make check`). Its design
configuration therefore sets `DONT_BUFFER_PORTS = 1`, and the Makefile gives ORFS the committed
`lef/urmux.lef` and typical Liberty file and the GDS files of the central cells only. The
committed LEF is what the sign-off's `lef` check holds true of the drawn cells, and the committed
Liberty files are what its `rebuilt` check holds equal to a fresh characterisation, so the first
stage needs no characterisation. After a change to a cell, run `make views` before `make block`.
The configuration `signoff/central.toml` lists the central cells and this block, and its `routed`
check demands that the block uses every central cell. `signoff/urmux.toml` lists every cell and
judges `bdd_demo` instead.

| Part | Equations | Style | Cells |
|---|---|---|---|
| `adder_cmos` | `adder4.eqn` | `cmos`, `--simplify` | 24 `urmux_mux2_1`, 4 `urmux_inv_1`, 2 tie cells |
| `adder_ptl` | `adder4.eqn` | `ptl` | 32 `urmux_mux2ptl_1`, 2 tie cells |
| `f_cmos` | `f3_interleaved.eqn` | `cmos` | 6 `urmux_mux2_1`, 2 tie cells |
| `f_ptl` | `f3_interleaved.eqn` | `ptl` | 6 `urmux_mux2ptl_1`, 2 tie cells |

The core is 10 rows of 96 sites (46.08 by 46.20 um) in a die of 86.40 by 92.40 um.

## The block `bdd_demo`

`bdd_demo` is the block that the `routed` check of `signoff/urmux.toml` judges, and it uses every
row cell of the library. It holds the four parts of `bdd_central`, mapped with the options of
`urmux map` that give a block its drives, a fifth part `f_tg`, the interleaved-order F in the
transmission-gate style, a sixth part `f_testable`, the interleaved-order F made testable
(`testable = true`, which passes `--testable` to `urmux bdd`), and a seventh part `f_cpl`, the
interleaved-order F in the dual-rail style. Every node that drives an output is a stronger cell
(`--strong-roots`), except in `f_tg` and `f_cpl`, because the transmission-gate and dual-rail
styles have no stronger cells yet, and in `f_testable`, which is kept as small as it can be. In the adders,
`--buffer-selects 2` drives each a line, which selects four MUX2 cells, through `urmux_inv_4` with
the children of its MUX2 cells swapped, and each carry line (and in the pass-transistor adder each
b line), which selects two, through `urmux_buf_2`. `make demo` builds the library, maps the
parts, runs ORFS in `build/block/bdd_demo/work/` with the committed LEF and typical Liberty file
and the GDS of every cell, and runs the checks of `make block-check` on the result.

| Part | Equations | Options | Cells |
|---|---|---|---|
| `adder_cmos` | `adder4.eqn` | `cmos`, `--simplify --strong-roots --buffer-selects 2` | 16 `urmux_mux2_1`, 8 `urmux_mux2_2`, 4 `urmux_inv_1`, 4 `urmux_inv_4`, 4 `urmux_buf_2`, 2 tie cells |
| `adder_ptl` | `adder4.eqn` | `ptl`, `--strong-roots --buffer-selects 2` | 24 `urmux_mux2ptl_1`, 8 `urmux_mux2ptl_2`, 4 `urmux_inv_4`, 8 `urmux_buf_2`, 2 tie cells |
| `f_cmos` | `f3_interleaved.eqn` | `cmos`, `--strong-roots` | 5 `urmux_mux2_1`, 1 `urmux_mux2_2`, 2 tie cells |
| `f_ptl` | `f3_interleaved.eqn` | `ptl`, `--strong-roots` | 5 `urmux_mux2ptl_1`, 1 `urmux_mux2ptl_2`, 2 tie cells |
| `f_tg` | `f3_interleaved.eqn` | `tg` | 6 `urmux_mux2tg_1`, 2 tie cells |
| `f_testable` | `f3_interleaved.eqn` | `cmos`, `--testable` in `urmux bdd` | 6 `urmux_mux2_1`, 1 `urmux_inv_1` |
| `f_cpl` | `f3_interleaved.eqn` | `cpl` | 6 `urmux_mux2cpl_1`, 6 `urmux_inv_1`, 2 tie cells |

The testable part takes the extra input `f_testable_t`. Its 0-terminal is that input and its
1-terminal the input's complement from `urmux_inv_1`, so it computes F while `f_testable_t` is 0 and
!F while it is 1 ([testability.md](testability.md)). The block's Icarus run checks both, 64
vectors each. The part computes the F of the three bus parts in their smallest mapping, with no
stronger cell, and adds 7 cells and 8 ports, about 220 um2 with their port buffers. That would take
the block from 82.1% to about 88% of the core, above the highest utilisation that routed clean in
any style of the small netlist of the routability study (78.26% to 84.62%). The core therefore gained a thirteenth row, which kept
the utilisation near 82% by estimate, and the run below is the first that routes `f_testable`.

The dual-rail part takes the inputs `f_cpl_a1` to `f_cpl_b3` and drives the outputs `f_cpl_F` and
`f_cpl_F_n`, its complement. Every node is one `urmux_mux2cpl_1`, every input gets its complement
from one `urmux_inv_1`, and the constants are the tie pair (BDD tool, section Dual-rail netlists).
The block's Icarus run checks `f_cpl_F` against F and `f_cpl_F_n` against !F on each of the 64
vectors, so a rail of the wrong polarity inside the part fails it even where F is right. The part
adds 14 cells and 8 ports, about 306 um2 with their port buffers. With `f_testable` and `f_cpl`,
13 rows of 130 sites would hold the block at about 90%, estimated with the taps per row of the
floorplan of `make route` and the 62 port buffers below. The core therefore grew to 14 rows of 136
sites, 80.4% by the same estimate and 80.6% achieved.

The core is 14 rows of 136 sites (65.28 by 64.68 um) in a die of 105.60 by 110.88 um. It was 13
rows of 130 sites (62.40 by 60.06 um in a die of 102.72 by 106.26 um) with `f_testable` alone,
and 12 rows (62.40 by 55.44 um in a die of 102.72 by 101.64 um) before it. Port
buffering is on, so the platform puts a `urmux_buf_2` on every port that does not already drive a
single buffer. The six inputs whose only load is a select-line buffer keep it as their port
buffer, and the repair step leaves the bus output `f_bus` unbuffered, because its drivers are
three-state. The block therefore has 62 port buffers for its 69 ports, where it had 46 for 53
before `f_testable` and `f_cpl`, whose eight ports each got one. The core was not grown for `f_tg`.

The three parts of F drive the shared output `f_bus` through three `urmux_ebufn_2` cells, which add
the inputs `f_bus_te_b_f_cmos`, `f_bus_te_b_f_ptl` and `f_bus_te_b_f_tg` and the output `f_bus` to
the top (section Shared output buses). The block then holds every row cell of the library. The core
was not grown for the bus either.

ORFS's floorplan step runs `eliminate_dead_logic`, which keeps one driver of a net that has several
and removed two of the three `urmux_ebufn_2` in a first run ("Removed 2 unused instances"), so
that the bus check found the f_cmos and f_ptl states floating. The platform's
`floorplan_hook.tcl` (`PRE_FLOORPLAN_TCL`) marks every driver of a three-state pin dont-touch for
that command alone and clears the mark after it, and all three drivers then stayed.

The design configuration turns timing-driven global placement off (`GPL_TIMING_DRIVEN = 0`).
With it on, global placement starts by removing every buffer of the netlist, and a first run lost
all twelve select-line buffers this way. Setting the drivers dont-touch before the floorplan kept
them, but the power grid's `global_connect` then left the supply pins of those twenty instances
unconnected in the database, and the `routed` LVS found 40 nets of the schematic with no match.
The block has no clock and no timing constraint, so placement without timing loses nothing. Every
other buffering and repair step runs as in `bdd_central`.

The figures below are those that `make demo` printed on this eight-core machine at commit
b26ad30, the first run with `f_testable`, `f_cpl` and 14 rows of 136 sites, with the committed LEF
and typical Liberty of that commit and the GDS that `make` drew there. The run was
`taskset -c 6,7 make demo NUM_CORES=2`, restricted to two cores while other work shared the
machine. Against the run at commit a3a59bb, with 12 rows and neither part, the block gained 21
cells and 16 port buffers, its wire length went from 3273 to 4217 um and its utilisation from 82.1%
to 80.6%.

| Figure | Value |
|---|---|
| ORFS flow, wall time on 2 cores | 61 s |
| sum of the step times | 25.8 s |
| global route | 4.4 s |
| detailed route | 8.2 s |
| detailed-route iterations | 4 |
| violations after each iteration | 18, 3, 2, 0 |
| antenna violations (`check_antennas`) | 0 |
| wire length | 4217 um |
| core area | 4222.3 um2 (14 rows of 136 sites) |
| instance area, taps included, fill excluded | 3401.8 um2 |
| utilisation, taps included | 80.6% |
| farthest point of a row from a tap in it | 14.40 um |
| Icarus runs of the routed netlist | 512, 512, 64, 64 and 64 vectors for the parts of `bdd_central` and `f_tg`, 64 for `f_testable` at each value of its test input, 64 for `f_cpl` with F and F_n each checked, 64 for each of the four states of `f_bus`, no mismatch |

| Master | Instances |
|---|---|
| `urmux_mux2_1` | 27 |
| `urmux_mux2_2` | 9 |
| `urmux_mux2ptl_1` | 29 |
| `urmux_mux2ptl_2` | 9 |
| `urmux_mux2tg_1` | 6 |
| `urmux_mux2cpl_1` | 6 |
| `urmux_inv_1` | 11 |
| `urmux_inv_4` | 8 |
| `urmux_buf_2` | 74 (12 select-line drivers, 62 port buffers) |
| `urmux_ebufn_2` | 3 |
| `urmux_tiehi` | 6 |
| `urmux_tielo` | 6 |
| `urmux_tap` | 60 |
| `urmux_fill_1` | 52 |
| `urmux_fill_2` | 41 |
| `urmux_fill_4` | 59 |

`taskset -c 6,7 signoff run signoff/urmux.toml --only routed -j 2` on the same build passed the
`routed` check on this block with 18 of 18 items in 20 s: every row cell of the library as drawn,
`urmux_mux2cpl_1` and `urmux_ebufn_2` included, the kit's KLayout deck with no marker, and LVS of
the extracted GDS with 1529 devices matched. The run at commit a3a59bb had passed 17 of 17
items, because the configuration did not list `urmux_mux2cpl_1` then.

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

## The block with the buffering and repair steps on

Once `urmux_buf_2` was in the library, the platform's stand-ins for a buffer were removed: the
hooks `resize_hook.tcl` and `cts_hook.tcl` and the settings `DONT_BUFFER_PORTS`,
`REMOVE_ABC_BUFFERS`, `GPL_TIMING_DRIVEN`, `SKIP_CTS_REPAIR_TIMING` and `SKIP_INCREMENTAL_REPAIR`.
`bdd_central` was routed by `make block-check NUM_CORES=2` on this eight-core machine, once on a
clone of commit 2be2184 (the platform with the stand-ins) and once at commit 07304b7, one right
after the other.

| Figure | Commit 2be2184 | Commit 07304b7 |
|---|---|---|
| ORFS flow, wall time on 2 cores | 65 s | 71 s |
| sum of the step times | 26.1 s | 29.5 s |
| clock tree synthesis step | 0.4 s (skipped by the hook) | 3.0 s |
| global route step | 3.8 s | 4.2 s (with the repairs after it) |
| detailed route step | 9.7 s | 9.1 s |
| detailed-route iterations, violations after each | 4, 17 3 2 0 | 4, 17 3 2 0 |
| wire length | 2502 um | 2502 um |
| instance area, taps included | 1623.3 um2 | 1623.3 um2 |
| utilisation, taps included | 76.2% | 76.2% |
| instances | 118 and 89 fill | 118 and 89 fill |
| Icarus runs, master count per style | pass | pass |

The routed block did not change. The DEF files of the two runs hold the same components, pins and
nets, wires included, and `6_final.v` is the same netlist. With no clock and no timing
constraint, the floorplan's timing repair, `repair_design` after placement and after global
routing, and `repair_timing` after clock tree synthesis and after global routing found nothing to
repair (`repair_design` reports 110 nets checked, 0 resized, 0 buffers), and clock tree synthesis
found no clock net. Every repair ran with `-match_cell_footprint`, and `make block-check` counted
only MUX2 cells of each part's own style. The central stage (`signoff run signoff/central.toml
--only drc,abutment,lvs,lef,original,routed`) passed `routed` with 11 of 11 items at commit
07304b7.

Port buffering is off in `bdd_central` alone. A trial run with it on put 30 input and 12 output
buffers (`urmux_buf_2`, 559 um2) into the block, whose instance area then came to 2182 um2 against
a core of 2129 um2, and global placement stopped with GPL-0301 (107.7% utilisation). A block with
port buffers also holds a cell outside the central set, which the central stage can't build.
