# Routability study

The study routes two BDD netlists in each MUX2 style of the library and, beside them, the same
netlists mapped onto the kit's `sg13g2_mux2_1`, at a series of core widths. It reports for every
style the highest achieved utilisation at which the detailed route ends with no violation.

## Method

Each netlist is mapped with `urmux map` to three styles. `cmos` uses `urmux_mux2_1` and `ptl` uses
`urmux_mux2ptl_1`, each with `urmux_tiehi` and `urmux_tielo`, and both are routed on the project's
platform `urmux` as it is (Routed blocks, section Platform settings). `kit` uses `sg13g2_mux2_1`,
`sg13g2_tiehi` and `sg13g2_tielo` and is routed on ORFS's own `ihp-sg13g2` platform. No netlist
is mapped with `--simplify`, so all three styles hold the same MUX2 nodes and tie cells.

| Netlist | Equations | MUX2 cells | Tie cells | Rows | Die (um) | Check of the function |
|---|---|---|---|---|---|---|
| `small` | the 4-bit adder and the interleaved-order F of the BDD tool's cases (`adder4.eqn`, `f3_interleaved.eqn`) | 38 | 4 | 6 | 97.92 by 73.92 | Icarus on every input vector of each part (512 and 64) |
| `large` | the 32-bit ripple adder of the BDD benchmark | 256 | 2 | 16 | 184.32 by 120.12 | equivalence proof with ABC's `cec`, and 744 vectors through every bit slice in Icarus |

The die and the row count are fixed per netlist, and only the core width changes, in whole sites
of 0.48 um. The core's lower left corner lies 42 sites and five 4.62 um rows from the die's on the
Urmux platform, and 42 sites and six 3.78 um rows from it on the kit platform. The widths of every
style are listed in `flow/study/study.toml`. Each point runs ORFS to the end in its own folder
`build/block/POINT/work` (its `WORK_HOME`) with `NUM_CORES=1`, from the mapped netlist and with
no synthesis.

For every point the study records:

| Figure | Source |
|---|---|
| achieved utilisation | the area of every placed instance that is not of LEF class `CORE SPACER` over the core area, read from `6_final.odb` (from `2_floorplan.odb` where the flow stopped earlier) by `flow/study/measure.tcl`. Taps, endcaps and tie cells count, fill cells (and the kit's decap cells, which fill there) do not. |
| legalised | whether detailed placement wrote `3_5_place_dp.odb`, with the flow's first error where it did not |
| density | the global placement density that ORFS computed from `PLACE_DENSITY_LB_ADDON = 0.0`, which is the lower bound plus 0.01 |
| iterations, violations | the detailed-route iterations and the violations after the last of them, from `5_2_route.json` (ORFS stops at 64 iterations) |
| wall time | of the whole ORFS run of the point, single-threaded, with other work on the shared machine |
| function | as in the table above, on `6_final.v`, after a count of the masters that must equal the mapped netlist's and hold no MUX2 of another style. Urmux points are also measured for the farthest point of a row from a tap (15 um at most). |

A point is clean when the flow ends, the detailed route has zero violations and the function check
passes. The highest achieved utilisation of a clean point is reported per netlist and style. For the
two Urmux styles, that point's GDS is then judged by `signoff`'s `routed` check with
`signoff run signoff/urmux.toml -D point=NAME --only routed`. The kit style has no such check,
because its block holds no Urmux cell.

### Kit platform overrides

ORFS's `ihp-sg13g2` platform is used with these settings changed and no others. The first is needed
by the small core. The other two keep the netlist the same as in the Urmux styles, which route the
mapper's tie cells and add no port buffers, and the study fails a point whose routed netlist holds
other masters than the mapped one.

| Variable | Value | Reason |
|---|---|---|
| `PDN_TCL` | `flow/study/kit_pdn.tcl` | the kit's TopMetal1 and TopMetal2 straps, 75.6 um apart from a 13.6 um offset, stop the small core with PDN-0185 (45.6 um is too narrow). The study's grid is the kit's with the straps 20.16 um apart from a 5.04 um offset. |
| `SKIP_REPAIR_TIE_FANOUT` | 1 | the platform puts a tie cell beside every tied pin, 29 tie cells in the small netlist instead of its 4 |
| `DONT_BUFFER_PORTS` | 1 | the platform buffers every port, 21 `sg13g2_buf_1` in the small netlist |

`PLATFORM` and `PLATFORM_DIR` are given on the command line of every flow, and the environment
variable `PDK` is removed from it.

## Running the study

```
make study-routability                 # every point, three flows at a time
make study-routability STUDY_JOBS=2    # fewer flows at a time on a busy machine
```

The sweep maps the netlists into `build/study/netlists/`, runs the points, checks the function of
every routed point, runs the `routed` check on the highest clean Urmux points, and prints the
tables below at the end. It writes `flow/study/results.csv` (every point, read by CI) and the plot
`doc/routability.png`, both committed. `python -m urmux.study sweep --netlist small --style kit`
runs a part of the sweep.

`make check` runs `make study-ci` after its central stage. It routes the small netlist's point
nearest 70% achieved utilisation in every style, as recorded in `flow/study/results.csv`, two
single-threaded flows at a time. It fails when a point is not clean, unless the point has a row
`plan:study:POINT` in `signoff/pending`, and when a point's achieved utilisation differs from the
record by more than 0.01 points, which means that the library changed and the sweep must be run
again.
