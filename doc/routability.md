# Routability study

The study routes two BDD netlists in each MUX2 style of the library and, beside them, the same
netlists mapped onto the kit's `sg13g2_mux2_1`, at a series of core widths. It reports for every
style the highest achieved utilisation at which the detailed route ends with no violation.

## Method

Each netlist is mapped with `urmux map` to four styles. `cmos` uses `urmux_mux2_1`, `ptl` uses
`urmux_mux2ptl_1` and `tg` uses `urmux_mux2tg_1`, each with `urmux_tiehi` and `urmux_tielo`, and the
three are routed on the project's platform `urmux` as it is (Routed blocks, section Platform
settings). `kit` uses `sg13g2_mux2_1`, `sg13g2_tiehi` and `sg13g2_tielo` and is routed on ORFS's own
`ihp-sg13g2` platform. No netlist is mapped with `--simplify`, so all four styles hold the same MUX2
nodes and tie cells. The cells of `ptl` and `tg` are both ten sites wide, so the two styles place
the same cell area and share their width lists.

| Netlist | Equations | MUX2 cells | Tie cells | Rows | Die (um) | Check of the function |
|---|---|---|---|---|---|---|
| `small` | the 4-bit adder and the interleaved-order F of the BDD tool's cases (`adder4.eqn`, `f3_interleaved.eqn`) | 38 | 4 | 6 | 97.92 by 73.92 | Icarus on every input vector of each part (512 and 64) |
| `large` | the 32-bit ripple adder of the BDD benchmark | 256 | 2 | 16 | 184.32 by 120.12 | equivalence proof with ABC's `cec`, and 744 vectors through every bit slice in Icarus |

The die and the row count are fixed per netlist, and only the core width changes, in whole sites
of 0.48 um. The core's lower left corner lies 42 sites and five 4.62 um rows from the die's on the
Urmux platform, and 42 sites and six 3.78 um rows from it on the kit platform. The widths of every
style are listed in `flow/study/study.toml`. Each point is routed by `make route` (Routed blocks,
section Routing your own netlist) with the point's core and die, which runs ORFS to the end in the
folder `build/block/POINT/work` (its `WORK_HOME`) with `NUM_CORES=1`, from the mapped netlist and
with no synthesis.

For every point the study records:

| Figure | Source |
|---|---|
| achieved utilisation | the area of every placed instance that is not of LEF class `CORE SPACER` over the core area, read from `6_final.odb` (from `2_floorplan.odb` where the flow stopped earlier) by `flow/study/measure.tcl`. Taps, endcaps and tie cells count, fill cells (and the kit's decap cells, which fill there) do not. |
| legalised | whether detailed placement wrote `3_5_place_dp.odb`, with the flow's first error where it did not |
| density | the global placement density that ORFS computed from `PLACE_DENSITY_LB_ADDON = 0.0`, which is the lower bound plus 0.01 |
| iterations, violations | the detailed-route iterations and the violations after the last of them, from `5_2_route.json` (ORFS stops at 64 iterations) |
| wall time | of the point's `make route` (its ORFS run, single-threaded, and the master count and tap measure after it; for the `kit` rows of the run at 6dbcafc, of the ORFS run alone), with other work on the shared machine |
| function | as in the table above, on `6_final.v`, after a count of the masters that must equal the mapped netlist's and hold no MUX2 of another style. Urmux points are also measured for the farthest point of a row from a tap (15 um at most). |

A point is clean when the flow ends, the detailed route has zero violations and the function check
passes. The width lists step by 2 sites (small netlist) or 5 to 6 sites (32-bit adder). After
them, the sweep routes every whole site between each style's highest clean point and the least
utilised failing point above it, so the limit is found to one site. The highest achieved
utilisation of a clean point is then reported per netlist and style. For the
three Urmux styles, that point's GDS is then judged by `signoff`'s `routed` check with
`signoff run signoff/study_STYLE.toml -D point=NAME --only routed`. The configurations
`signoff/study_cmos.toml`, `study_ptl.toml` and `study_tg.toml` include the locked limits and list
only the cells that a point of their style holds (its MUX2, the tie cells, the tap and the three
fill cells), so the check judges the point whole: every listed cell used as now drawn, the kit's
KLayout DRC and LVS. The kit style has no such check, because its block holds no Urmux cell. Its
points are judged by the study's own checks alone, the function on every vector (or the proof)
and the master count, and its DRC and LVS are not run.

### Platform overrides

ORFS's `ihp-sg13g2` platform is used with these settings changed and no others. The first is needed
by the small core. The other two keep the netlist the same as in the Urmux styles, which route the
mapper's tie cells and add no port buffers, and the study fails a point whose routed netlist holds
other masters than the mapped one.

| Variable | Value | Reason |
|---|---|---|
| `PDN_TCL` | `flow/study/kit_pdn.tcl` | the kit's TopMetal1 and TopMetal2 straps, 75.6 um apart from a 13.6 um offset, stop the small core with PDN-0185 (45.6 um is too narrow). The study's grid is the kit's with the straps 20.16 um apart from a 5.04 um offset. |
| `SKIP_REPAIR_TIE_FANOUT` | 1 | the platform puts a tie cell beside every tied pin, 29 tie cells in the small netlist instead of its 4 |
| `DONT_BUFFER_PORTS` | 1 | the platform buffers every port, 21 `sg13g2_buf_1` in the small netlist |
| `GPL_TIMING_DRIVEN` | 1 | `make route` places without timing unless it is told otherwise, and the study keeps ORFS's default, timing-driven global placement |

The Urmux platform is used with `DONT_BUFFER_PORTS = 1` and `GPL_TIMING_DRIVEN = 1` and no
other change. Since `urmux_buf_2`
joined the library, the platform buffers every port (21 `urmux_buf_2`, 280 um2, in the small
netlist), and the points were recorded on the platform before that, when it buffered no port.
Without the override, `make study-ci` on commit 00842c5 found the CMOS point (85 sites) stopped in
global placement with FLW-0024 and the pass-transistor point (105 sites) not legalised (DPL-0036).
With it, the three CI points routed clean again at the recorded utilisation.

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
`doc/routability.png`, both committed.

`python -m urmux.study signoff` routes the highest clean point of every Urmux style and netlist of
`flow/study/results.csv` again with `make route`, judges each with its style's configuration,
fails when a point is no longer clean or its achieved utilisation differs from the record, and
writes its table to `build/study/signoff.md`. It takes `--netlist` and `--style` as the sweep does.

You can run a part of the sweep with `python -m urmux.study sweep --netlist small --style kit`.
Such a run replaces the rows of its own netlists and styles in `flow/study/results.csv`, keeps every
other row as it was, and adds a header line that names its command and commit for its rows. It reads
the record before it routes any point, so it fails at once when the record is missing or its first
line names no run. The plot is drawn again from the merged record, and
`python -m urmux.study plot` draws it from `flow/study/results.csv` alone.

`make check` runs `make study-ci` after its central stage. It routes the small netlist's point
nearest 70% achieved utilisation in every style, as recorded in `flow/study/results.csv`, two
single-threaded flows at a time, and judges each Urmux point with its style's configuration as
the sweep judges the highest clean points. It fails when a point is not clean or fails that check,
unless the point has a row
`plan:study:POINT` in `signoff/pending`, and when a point's achieved utilisation differs from the
record by more than 0.01 points, which means that the library changed and the sweep must be run
again.

## Results

The figures of the styles `cmos`, `ptl` and `tg` come from one run of
`python -m urmux.study sweep --style cmos --style ptl --style tg --jobs 5` at commit 8d2dce0, five
flows at a time through `make route` on the shared eight-core machine, which took 1865 s for 121
points (104 of the width lists and 17 of the refinement at every site below each limit). The
figures of the style `kit` come from the earlier run of `make study-routability` at commit 6dbcafc,
three flows at a time on the same machine, whose `kit` rows the later run left as they were. The
later run wrote its rows into `flow/study/results.csv` and drew the plot `doc/routability.png`
again from the merged record. The tables of every point are those of the merged record.

| Netlist | `cmos` (`urmux_mux2_1`) | `ptl` (`urmux_mux2ptl_1`) | `tg` (`urmux_mux2tg_1`) | `kit` (`sg13g2_mux2_1`) |
|---|---|---|---|---|
| `small` | 83.57% (71 sites) | 78.26% (92 sites) | 82.76% (87 sites) | 84.62% (78 sites) |
| `large` | 82.14% (168 sites) | 79.34% (216 sites) | 78.30% (220 sites) | 83.59% (192 sites) |

Each figure is the highest achieved utilisation, taps and ties included, of a point whose detailed
route ended with zero violations, whose function check passed and whose `routed` check passed
(section Routed check of the highest clean points). Every style reaches more than 70% on both
netlists. The Urmux CMOS style stays 1.05 points (small) and 1.45 points (large) below the kit's
MUX2, and the pass-transistor style 5.31 and 2.80 points below the CMOS style.

Since the run at 6dbcafc the pass-transistor MUX2 and the platform have changed (a larger output
stage and a shorter keeper in `urmux_mux2ptl_1`, and `urmux_buf_2` as the platform's buffer), and
the figures were taken again. They are those of the earlier run, with one exception. On the 32-bit
adder the pass-transistor style's highest clean point went from 214 sites (80.08%) to 216 sites
(79.34%), because 214 and 215 sites no longer legalised (DPL-0036), while 216 sites, which
had not legalised at 6dbcafc, routed clean.

The transmission-gate style places the same cell area as the pass-transistor style at each width,
because both cells are ten sites wide. On the large netlist it stays 1.04 points below the
pass-transistor style and 3.84 points below the CMOS style, since 218 sites (78.61%) did not
legalise. On the small netlist its figure of 82.76% at 87 sites is a single point. The widths of 86,
89 and 91 sites (83.72%, 80.90% and 79.12%) did not legalise, and the next clean width below is 93
sites at 78.14%. The refinement only routes the sites above the highest clean point, so 88, 90 and
92 sites were not in the sweep. They were routed after the run at ff7e5ec, at commit dbb301c, with
the study's own `run_points` called from Python, and are not in the record. 88 and 90 sites
(81.82% and 80.00%) did not legalise (DPL-0036), and 92 sites (78.26%) routed with no violation.
You should therefore read 78.26% as the limit of the small netlist in the `tg` style rather than
the single point at 87 sites.

Of the 121 Urmux points of the run at 8d2dce0, 73 legalised, and every one of them routed with no
violation in at most 6 iterations and passed its function check. The other 48 stopped in detailed
placement with DPL-0036, and no point stopped in global routing. Detailed placement set every limit.
Two points broke the order, `study_small_tg_w089` and `study_small_tg_w091`, which did not legalise
while 87 sites did, and both are listed in `signoff/pending`. Global placement ran at the density
that ORFS computed with `PLACE_DENSITY_LB_ADDON = 0.0`, the lower bound plus 0.01, and no other
placement setting was tried. Of the 118 points of the run at 6dbcafc, whose `kit` rows stand, the
`kit` style's 39 points include 28 that legalised, and all 28 routed clean.

![Violations against achieved utilisation per style](routability.png)

### Routed check of the highest clean points

At the end of the run at 8d2dce0, the sweep judged the highest clean point of each Urmux style and
netlist with `signoff run signoff/study_STYLE.toml -D point=NAME --only routed -v`. Each
configuration lists the cells of its style's points (the MUX2, `urmux_tiehi`, `urmux_tielo`,
`urmux_tap` and the three fill cells), so the check judges the point whole. It passed on all six,
with every item passing.

| Point | Achieved utilisation | Items | `lvs` | `drc/KLayout` |
|---|---|---|---|---|
| `study_small_cmos_w071` | 83.57% | 9 of 9 | 464 devices match | no violation |
| `study_small_ptl_w092` | 78.26% | 9 of 9 | 350 devices match | no violation |
| `study_small_tg_w087` | 82.76% | 9 of 9 | 388 devices match | no violation |
| `study_large_cmos_w168` | 82.14% | 9 of 9 | 3076 devices match | no violation |
| `study_large_ptl_w216` | 79.34% | 9 of 9 | 2308 devices match | no violation |
| `study_large_tg_w220` | 78.30% | 9 of 9 | 2564 devices match | no violation |

The kit style has no routed check, because its block holds no Urmux cell. Its points are judged by
the study's own function check and master count, and their DRC and LVS were not run.

### CI points

`make study-ci` chooses the points below from the record and routes each again with `make route`,
two single-threaded flows at a time, and judges each Urmux point with its style's configuration.
In `.ci/run` on a clean clone of commit ba18880, restricted to two cores with an empty HOME, the
step took 173 s against the 4-minute row of the plan. It printed `routability CI points: PASS, 0
faults, 0 listed misses`, every point achieved the utilisation of its record, and the `routed`
check passed on the three Urmux points. The wall times below are those of this run and include the
sign-off of the Urmux points. The `cmos` and `ptl` points run first, and the `tg` point runs
beside the kit point, which is the longest.

| Style | Point | Achieved utilisation | Iterations | Violations | `routed` check | Wall time (s) |
|---|---|---|---|---|---|---|
| `cmos` | `study_small_cmos_w085` | 69.8% | 2 | 0 | passed | 69 |
| `ptl` | `study_small_ptl_w105` | 69.84% | 2 | 0 | passed | 71 |
| `tg` | `study_small_tg_w105` | 69.84% | 4 | 0 | passed | 96 |
| `kit` | `study_small_kit_w095` | 69.47% | 3 | 0 | not run | 101 |

## Every point

The density column is the global placement density. The wall time is that of the point's
`make route`, which runs ORFS and the master count and tap measure after it, with four other flows
and other work on the machine for the Urmux rows. The `kit`
rows come from the run at 6dbcafc and the other rows from the run at 8d2dce0.

### Netlist `large`

| Style | Sites | Core width (um) | Achieved utilisation | Legalised | Density | Iterations | Violations | Wall time (s) | Function |
|---|---|---|---|---|---|---|---|---|---|
| cmos | 142 | 68.16 | 96.39% | no DPL-0036 Detailed placement failed. | 0.980 |  |  | 28 | not run |
| cmos | 147 | 70.56 | 93.11% | no DPL-0036 Detailed placement failed. | 0.940 |  |  | 28 | not run |
| cmos | 152 | 72.96 | 90.05% | no DPL-0036 Detailed placement failed. | 0.910 |  |  | 28 | not run |
| cmos | 157 | 75.36 | 87.34% | no DPL-0036 Detailed placement failed. | 0.880 |  |  | 27 | not run |
| cmos | 162 | 77.76 | 85.19% | no DPL-0036 Detailed placement failed. | 0.860 |  |  | 25 | not run |
| cmos | 167 | 80.16 | 82.63% | no DPL-0036 Detailed placement failed. | 0.830 |  |  | 26 | not run |
| cmos | 168 | 80.64 | 82.14% | yes | 0.830 | 4 | 0 | 122 | cec proof, 744 slice vectors, pass |
| cmos | 169 | 81.12 | 81.66% | yes | 0.820 | 4 | 0 | 124 | cec proof, 744 slice vectors, pass |
| cmos | 170 | 81.6 | 81.18% | yes | 0.820 | 6 | 0 | 170 | cec proof, 744 slice vectors, pass |
| cmos | 171 | 82.08 | 80.7% | yes | 0.810 | 4 | 0 | 122 | cec proof, 744 slice vectors, pass |
| cmos | 172 | 82.56 | 80.23% | yes | 0.810 | 4 | 0 | 126 | cec proof, 744 slice vectors, pass |
| cmos | 177 | 84.96 | 77.97% | yes | 0.780 | 4 | 0 | 127 | cec proof, 744 slice vectors, pass |
| cmos | 182 | 87.36 | 75.82% | yes | 0.760 | 4 | 0 | 113 | cec proof, 744 slice vectors, pass |
| cmos | 187 | 89.76 | 73.93% | yes | 0.740 | 4 | 0 | 132 | cec proof, 744 slice vectors, pass |
| cmos | 192 | 92.16 | 72.46% | yes | 0.720 | 4 | 0 | 138 | cec proof, 744 slice vectors, pass |
| cmos | 197 | 94.56 | 70.62% | yes | 0.700 | 4 | 0 | 125 | cec proof, 744 slice vectors, pass |
| cmos | 202 | 96.96 | 68.87% | yes | 0.690 | 6 | 0 | 165 | cec proof, 744 slice vectors, pass |
| cmos | 207 | 99.36 | 67.21% | yes | 0.670 | 4 | 0 | 109 | cec proof, 744 slice vectors, pass |
| cmos | 212 | 101.76 | 65.62% | yes | 0.650 | 4 | 0 | 112 | cec proof, 744 slice vectors, pass |
| ptl | 176 | 84.48 | 96.59% | no DPL-0036 Detailed placement failed. | 0.980 |  |  | 29 | not run |
| ptl | 182 | 87.36 | 93.41% | no DPL-0036 Detailed placement failed. | 0.950 |  |  | 27 | not run |
| ptl | 188 | 90.24 | 90.56% | no DPL-0036 Detailed placement failed. | 0.920 |  |  | 28 | not run |
| ptl | 194 | 93.12 | 88.21% | no DPL-0036 Detailed placement failed. | 0.890 |  |  | 29 | not run |
| ptl | 200 | 96.0 | 85.56% | no DPL-0036 Detailed placement failed. | 0.860 |  |  | 27 | not run |
| ptl | 206 | 98.88 | 83.07% | no DPL-0036 Detailed placement failed. | 0.840 |  |  | 27 | not run |
| ptl | 212 | 101.76 | 80.72% | no DPL-0036 Detailed placement failed. | 0.810 |  |  | 29 | not run |
| ptl | 213 | 102.24 | 80.46% | no DPL-0036 Detailed placement failed. | 0.810 |  |  | 22 | not run |
| ptl | 214 | 102.72 | 80.08% | no DPL-0036 Detailed placement failed. | 0.810 |  |  | 25 | not run |
| ptl | 215 | 103.2 | 79.71% | no DPL-0036 Detailed placement failed. | 0.800 |  |  | 25 | not run |
| ptl | 216 | 103.68 | 79.34% | yes | 0.800 | 4 | 0 | 109 | cec proof, 744 slice vectors, pass |
| ptl | 217 | 104.16 | 78.97% | yes | 0.790 | 4 | 0 | 98 | cec proof, 744 slice vectors, pass |
| ptl | 218 | 104.64 | 78.61% | yes | 0.790 | 4 | 0 | 114 | cec proof, 744 slice vectors, pass |
| ptl | 224 | 107.52 | 76.9% | yes | 0.770 | 4 | 0 | 106 | cec proof, 744 slice vectors, pass |
| ptl | 230 | 110.4 | 74.89% | yes | 0.750 | 4 | 0 | 106 | cec proof, 744 slice vectors, pass |
| ptl | 236 | 113.28 | 72.99% | yes | 0.730 | 6 | 0 | 112 | cec proof, 744 slice vectors, pass |
| ptl | 242 | 116.16 | 71.18% | yes | 0.710 | 4 | 0 | 99 | cec proof, 744 slice vectors, pass |
| ptl | 248 | 119.04 | 69.56% | yes | 0.690 | 4 | 0 | 116 | cec proof, 744 slice vectors, pass |
| ptl | 254 | 121.92 | 68.26% | yes | 0.680 | 4 | 0 | 97 | cec proof, 744 slice vectors, pass |
| ptl | 260 | 124.8 | 66.68% | yes | 0.660 | 4 | 0 | 95 | cec proof, 744 slice vectors, pass |
| ptl | 266 | 127.68 | 65.18% | yes | 0.650 | 4 | 0 | 100 | cec proof, 744 slice vectors, pass |
| tg | 176 | 84.48 | 96.59% | no DPL-0036 Detailed placement failed. | 0.980 |  |  | 28 | not run |
| tg | 182 | 87.36 | 93.41% | no DPL-0036 Detailed placement failed. | 0.950 |  |  | 27 | not run |
| tg | 188 | 90.24 | 90.56% | no DPL-0036 Detailed placement failed. | 0.920 |  |  | 27 | not run |
| tg | 194 | 93.12 | 88.21% | no DPL-0036 Detailed placement failed. | 0.890 |  |  | 27 | not run |
| tg | 200 | 96.0 | 85.56% | no DPL-0036 Detailed placement failed. | 0.860 |  |  | 28 | not run |
| tg | 206 | 98.88 | 83.07% | no DPL-0036 Detailed placement failed. | 0.840 |  |  | 28 | not run |
| tg | 212 | 101.76 | 80.72% | no DPL-0036 Detailed placement failed. | 0.810 |  |  | 29 | not run |
| tg | 218 | 104.64 | 78.61% | no DPL-0036 Detailed placement failed. | 0.790 |  |  | 28 | not run |
| tg | 219 | 105.12 | 78.25% | yes | 0.790 | 4 | 0 | 90 | cec proof, 744 slice vectors, pass |
| tg | 220 | 105.6 | 78.3% | yes | 0.790 | 4 | 0 | 94 | cec proof, 744 slice vectors, pass |
| tg | 221 | 106.08 | 77.94% | yes | 0.780 | 4 | 0 | 91 | cec proof, 744 slice vectors, pass |
| tg | 222 | 106.56 | 77.59% | yes | 0.780 | 4 | 0 | 88 | cec proof, 744 slice vectors, pass |
| tg | 223 | 107.04 | 77.24% | yes | 0.770 | 4 | 0 | 88 | cec proof, 744 slice vectors, pass |
| tg | 224 | 107.52 | 76.9% | yes | 0.770 | 4 | 0 | 106 | cec proof, 744 slice vectors, pass |
| tg | 230 | 110.4 | 74.89% | yes | 0.750 | 4 | 0 | 101 | cec proof, 744 slice vectors, pass |
| tg | 236 | 113.28 | 72.99% | yes | 0.730 | 4 | 0 | 102 | cec proof, 744 slice vectors, pass |
| tg | 242 | 116.16 | 71.18% | yes | 0.710 | 4 | 0 | 95 | cec proof, 744 slice vectors, pass |
| tg | 248 | 119.04 | 69.56% | yes | 0.690 | 4 | 0 | 103 | cec proof, 744 slice vectors, pass |
| tg | 254 | 121.92 | 68.26% | yes | 0.680 | 4 | 0 | 108 | cec proof, 744 slice vectors, pass |
| tg | 260 | 124.8 | 66.68% | yes | 0.660 | 4 | 0 | 103 | cec proof, 744 slice vectors, pass |
| tg | 266 | 127.68 | 65.18% | yes | 0.650 | 4 | 0 | 100 | cec proof, 744 slice vectors, pass |
| kit | 166 | 79.68 | 96.69% | no DPL-0036 Detailed placement failed. | 0.980 |  |  | 33 | not run |
| kit | 172 | 82.56 | 93.31% | no DPL-0036 Detailed placement failed. | 0.950 |  |  | 34 | not run |
| kit | 178 | 85.44 | 90.17% | no DPL-0036 Detailed placement failed. | 0.920 |  |  | 33 | not run |
| kit | 184 | 88.32 | 87.23% | no DPL-0036 Detailed placement failed. | 0.890 |  |  | 33 | not run |
| kit | 190 | 91.2 | 84.47% | no DPL-0036 Detailed placement failed. | 0.860 |  |  | 33 | not run |
| kit | 191 | 91.68 | 84.03% | no DPL-0036 Detailed placement failed. | 0.860 |  |  | 31 | not run |
| kit | 192 | 92.16 | 83.59% | yes | 0.850 | 4 | 0 | 205 | cec proof, 744 slice vectors, pass |
| kit | 193 | 92.64 | 83.16% | yes | 0.850 | 4 | 0 | 201 | cec proof, 744 slice vectors, pass |
| kit | 194 | 93.12 | 82.73% | yes | 0.840 | 4 | 0 | 522 | cec proof, 744 slice vectors, pass |
| kit | 195 | 93.6 | 82.31% | yes | 0.840 | 4 | 0 | 178 | cec proof, 744 slice vectors, pass |
| kit | 196 | 94.08 | 81.89% | yes | 0.830 | 4 | 0 | 200 | cec proof, 744 slice vectors, pass |
| kit | 202 | 96.96 | 79.46% | yes | 0.810 | 4 | 0 | 187 | cec proof, 744 slice vectors, pass |
| kit | 208 | 99.84 | 77.16% | yes | 0.790 | 4 | 0 | 187 | cec proof, 744 slice vectors, pass |
| kit | 214 | 102.72 | 75.0% | yes | 0.770 | 4 | 0 | 229 | cec proof, 744 slice vectors, pass |
| kit | 220 | 105.6 | 72.95% | yes | 0.750 | 4 | 0 | 225 | cec proof, 744 slice vectors, pass |
| kit | 226 | 108.48 | 71.02% | yes | 0.730 | 4 | 0 | 221 | cec proof, 744 slice vectors, pass |
| kit | 232 | 111.36 | 69.18% | yes | 0.710 | 4 | 0 | 266 | cec proof, 744 slice vectors, pass |
| kit | 238 | 114.24 | 67.44% | yes | 0.690 | 4 | 0 | 277 | cec proof, 744 slice vectors, pass |
| kit | 244 | 117.12 | 65.78% | yes | 0.670 | 4 | 0 | 268 | cec proof, 744 slice vectors, pass |
| kit | 250 | 120.0 | 64.2% | yes | 0.660 | 4 | 0 | 266 | cec proof, 744 slice vectors, pass |

### Netlist `small`

| Style | Sites | Core width (um) | Achieved utilisation | Legalised | Density | Iterations | Violations | Wall time (s) | Function |
|---|---|---|---|---|---|---|---|---|---|
| cmos | 61 | 29.28 | 95.08% | no DPL-0036 Detailed placement failed. | 0.970 |  |  | 27 | not run |
| cmos | 63 | 30.24 | 93.12% | no DPL-0036 Detailed placement failed. | 0.950 |  |  | 28 | not run |
| cmos | 65 | 31.2 | 91.28% | no DPL-0036 Detailed placement failed. | 0.930 |  |  | 26 | not run |
| cmos | 67 | 32.16 | 88.56% | no DPL-0036 Detailed placement failed. | 0.900 |  |  | 28 | not run |
| cmos | 69 | 33.12 | 85.99% | no DPL-0036 Detailed placement failed. | 0.870 |  |  | 27 | not run |
| cmos | 70 | 33.6 | 84.76% | no DPL-0036 Detailed placement failed. | 0.860 |  |  | 21 | not run |
| cmos | 71 | 34.08 | 83.57% | yes | 0.840 | 2 | 0 | 67 | Icarus, every vector, pass |
| cmos | 73 | 35.04 | 81.28% | yes | 0.820 | 2 | 0 | 70 | Icarus, every vector, pass |
| cmos | 75 | 36.0 | 79.11% | yes | 0.790 | 2 | 0 | 64 | Icarus, every vector, pass |
| cmos | 77 | 36.96 | 77.06% | yes | 0.770 | 2 | 0 | 68 | Icarus, every vector, pass |
| cmos | 79 | 37.92 | 75.11% | yes | 0.750 | 4 | 0 | 66 | Icarus, every vector, pass |
| cmos | 81 | 38.88 | 73.25% | yes | 0.730 | 2 | 0 | 69 | Icarus, every vector, pass |
| cmos | 83 | 39.84 | 71.49% | yes | 0.710 | 2 | 0 | 67 | Icarus, every vector, pass |
| cmos | 85 | 40.8 | 69.8% | yes | 0.700 | 2 | 0 | 65 | Icarus, every vector, pass |
| cmos | 87 | 41.76 | 68.2% | yes | 0.680 | 2 | 0 | 63 | Icarus, every vector, pass |
| cmos | 89 | 42.72 | 66.67% | yes | 0.660 | 2 | 0 | 66 | Icarus, every vector, pass |
| cmos | 91 | 43.68 | 65.2% | yes | 0.650 | 2 | 0 | 64 | Icarus, every vector, pass |
| cmos | 93 | 44.64 | 64.52% | yes | 0.640 | 2 | 0 | 69 | Icarus, every vector, pass |
| ptl | 75 | 36.0 | 96.0% | no DPL-0036 Detailed placement failed. | 0.980 |  |  | 24 | not run |
| ptl | 77 | 36.96 | 93.51% | no DPL-0036 Detailed placement failed. | 0.950 |  |  | 26 | not run |
| ptl | 79 | 37.92 | 91.14% | no DPL-0036 Detailed placement failed. | 0.920 |  |  | 25 | not run |
| ptl | 81 | 38.88 | 88.89% | no DPL-0036 Detailed placement failed. | 0.900 |  |  | 25 | not run |
| ptl | 83 | 39.84 | 86.75% | no DPL-0036 Detailed placement failed. | 0.870 |  |  | 25 | not run |
| ptl | 85 | 40.8 | 84.71% | no DPL-0036 Detailed placement failed. | 0.850 |  |  | 25 | not run |
| ptl | 87 | 41.76 | 82.76% | no DPL-0036 Detailed placement failed. | 0.830 |  |  | 26 | not run |
| ptl | 89 | 42.72 | 80.9% | no DPL-0036 Detailed placement failed. | 0.810 |  |  | 25 | not run |
| ptl | 91 | 43.68 | 79.12% | no DPL-0036 Detailed placement failed. | 0.790 |  |  | 25 | not run |
| ptl | 92 | 44.16 | 78.26% | yes | 0.780 | 2 | 0 | 57 | Icarus, every vector, pass |
| ptl | 93 | 44.64 | 78.14% | yes | 0.780 | 3 | 0 | 64 | Icarus, every vector, pass |
| ptl | 95 | 45.6 | 76.49% | yes | 0.760 | 2 | 0 | 66 | Icarus, every vector, pass |
| ptl | 97 | 46.56 | 75.6% | yes | 0.750 | 2 | 0 | 65 | Icarus, every vector, pass |
| ptl | 99 | 47.52 | 74.07% | yes | 0.740 | 4 | 0 | 65 | Icarus, every vector, pass |
| ptl | 101 | 48.48 | 72.61% | yes | 0.720 | 3 | 0 | 67 | Icarus, every vector, pass |
| ptl | 103 | 49.44 | 71.2% | yes | 0.710 | 3 | 0 | 65 | Icarus, every vector, pass |
| ptl | 105 | 50.4 | 69.84% | yes | 0.690 | 2 | 0 | 65 | Icarus, every vector, pass |
| ptl | 107 | 51.36 | 68.54% | yes | 0.680 | 3 | 0 | 67 | Icarus, every vector, pass |
| ptl | 109 | 52.32 | 67.28% | yes | 0.660 | 4 | 0 | 67 | Icarus, every vector, pass |
| ptl | 111 | 53.28 | 66.07% | yes | 0.650 | 2 | 0 | 66 | Icarus, every vector, pass |
| ptl | 113 | 54.24 | 64.9% | yes | 0.640 | 4 | 0 | 70 | Icarus, every vector, pass |
| tg | 75 | 36.0 | 96.0% | no DPL-0036 Detailed placement failed. | 0.980 |  |  | 25 | not run |
| tg | 77 | 36.96 | 93.51% | no DPL-0036 Detailed placement failed. | 0.950 |  |  | 26 | not run |
| tg | 79 | 37.92 | 91.14% | no DPL-0036 Detailed placement failed. | 0.920 |  |  | 26 | not run |
| tg | 81 | 38.88 | 88.89% | no DPL-0036 Detailed placement failed. | 0.900 |  |  | 27 | not run |
| tg | 83 | 39.84 | 86.75% | no DPL-0036 Detailed placement failed. | 0.870 |  |  | 26 | not run |
| tg | 85 | 40.8 | 84.71% | no DPL-0036 Detailed placement failed. | 0.850 |  |  | 27 | not run |
| tg | 86 | 41.28 | 83.72% | no DPL-0036 Detailed placement failed. | 0.840 |  |  | 23 | not run |
| tg | 87 | 41.76 | 82.76% | yes | 0.830 | 3 | 0 | 63 | Icarus, every vector, pass |
| tg | 89 | 42.72 | 80.9% | no DPL-0036 Detailed placement failed. | 0.810 |  |  | 26 | not run |
| tg | 91 | 43.68 | 79.12% | no DPL-0036 Detailed placement failed. | 0.790 |  |  | 27 | not run |
| tg | 93 | 44.64 | 78.14% | yes | 0.780 | 4 | 0 | 65 | Icarus, every vector, pass |
| tg | 95 | 45.6 | 76.49% | yes | 0.760 | 3 | 0 | 67 | Icarus, every vector, pass |
| tg | 97 | 46.56 | 75.6% | yes | 0.750 | 2 | 0 | 68 | Icarus, every vector, pass |
| tg | 99 | 47.52 | 74.07% | yes | 0.740 | 2 | 0 | 65 | Icarus, every vector, pass |
| tg | 101 | 48.48 | 72.61% | yes | 0.720 | 3 | 0 | 68 | Icarus, every vector, pass |
| tg | 103 | 49.44 | 71.2% | yes | 0.710 | 2 | 0 | 66 | Icarus, every vector, pass |
| tg | 105 | 50.4 | 69.84% | yes | 0.690 | 4 | 0 | 69 | Icarus, every vector, pass |
| tg | 107 | 51.36 | 68.54% | yes | 0.680 | 4 | 0 | 66 | Icarus, every vector, pass |
| tg | 109 | 52.32 | 67.28% | yes | 0.660 | 4 | 0 | 69 | Icarus, every vector, pass |
| tg | 111 | 53.28 | 66.07% | yes | 0.650 | 2 | 0 | 64 | Icarus, every vector, pass |
| tg | 113 | 54.24 | 64.9% | yes | 0.640 | 2 | 0 | 58 | Icarus, every vector, pass |
| kit | 69 | 33.12 | 95.65% | no DPL-0036 Detailed placement failed. | 0.990 |  |  | 34 | not run |
| kit | 71 | 34.08 | 92.96% | no DPL-0036 Detailed placement failed. | 0.960 |  |  | 31 | not run |
| kit | 73 | 35.04 | 90.41% | no DPL-0036 Detailed placement failed. | 0.930 |  |  | 31 | not run |
| kit | 75 | 36.0 | 88.0% | no DPL-0036 Detailed placement failed. | 0.910 |  |  | 31 | not run |
| kit | 77 | 36.96 | 85.71% | no DPL-0036 Detailed placement failed. | 0.880 |  |  | 30 | not run |
| kit | 78 | 37.44 | 84.62% | yes | 0.870 | 4 | 0 | 91 | Icarus, every vector, pass |
| kit | 79 | 37.92 | 83.54% | yes | 0.860 | 4 | 0 | 114 | Icarus, every vector, pass |
| kit | 81 | 38.88 | 81.48% | yes | 0.840 | 4 | 0 | 105 | Icarus, every vector, pass |
| kit | 83 | 39.84 | 79.52% | yes | 0.820 | 4 | 0 | 110 | Icarus, every vector, pass |
| kit | 85 | 40.8 | 77.65% | yes | 0.800 | 5 | 0 | 160 | Icarus, every vector, pass |
| kit | 87 | 41.76 | 75.86% | yes | 0.780 | 4 | 0 | 110 | Icarus, every vector, pass |
| kit | 89 | 42.72 | 74.16% | yes | 0.770 | 2 | 0 | 108 | Icarus, every vector, pass |
| kit | 91 | 43.68 | 72.53% | yes | 0.750 | 3 | 0 | 122 | Icarus, every vector, pass |
| kit | 93 | 44.64 | 70.97% | yes | 0.730 | 2 | 0 | 111 | Icarus, every vector, pass |
| kit | 95 | 45.6 | 69.47% | yes | 0.720 | 3 | 0 | 113 | Icarus, every vector, pass |
| kit | 97 | 46.56 | 68.04% | yes | 0.710 | 2 | 0 | 106 | Icarus, every vector, pass |
| kit | 99 | 47.52 | 66.67% | yes | 0.690 | 4 | 0 | 102 | Icarus, every vector, pass |
| kit | 101 | 48.48 | 65.35% | yes | 0.680 | 4 | 0 | 100 | Icarus, every vector, pass |
| kit | 103 | 49.44 | 64.08% | yes | 0.660 | 4 | 0 | 91 | Icarus, every vector, pass |
