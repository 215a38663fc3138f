# CI times

`.ci/run` installs what it needs, checks the tools, and runs the README's two commands: `make check`
first, whose central stage must pass before any other cell is built, and then `make`, which
finds nothing left to build. CI must end within 60 minutes on two cores.

## Run at commit c55cfc9

`.ci/run` was run on a clean clone of commit c55cfc9, which adds `urmux faults` on dual-rail
netlists, testable netlists in `cpl` and their cases to the run below, with a copy of the shared
folder beside it and an empty HOME, restricted to two cores with `taskset -c 0,1`. For its first
seven minutes, until the characterisation had begun, an earlier `.ci/run` that had not been stopped
shared the same two cores, so the central stage and the start of the characterisation are slower
than they would be alone; nothing else ran after that. The run was green, took 2849 s (47 minutes)
and ended `SIGNOFF OPEN` on the rows of `signoff/pending` only.

| Step | Time (s) | Budget of the plan |
|---|---|---|
| system packages (present, none installed) | 0 | |
| tool check | 2 | |
| central stage: ORFS flow of `bdd_central`, shared for the whole step | 110 | 4 min for the stage |
| central stage: `signoff run signoff/central.toml --only drc,abutment,lvs,lef,original,routed`, shared | 105 | |
| characterisation, three corners, sixteen cells, extraction included, shared for about 2 minutes | 650 | 10 min |
| routability points, one per style, small netlist (`make study-ci`) | 245 | 4 min |
| pytest, two processes (378 and 679 tests) | 207 | 4 min |
| restorer margins, both pass-transistor cells | 21 | 2 min with `bdd_demo` |
| ORFS flow of `bdd_demo` (`NUM_CORES=2`) | 78 | |
| `signoff run signoff/urmux.toml`, its `spec` check 717 s | 846 | 20 min |
| kit reference: characterisation of six kit cells at two corners, extraction included | 337 | 8 min with the sweep |
| `signoff run signoff/kitref.toml` | 30 | |
| drawing the sweep's 17 variants with their LEF and schematics | 3 | |
| `signoff run signoff/sweep.toml` | 137 | |
| the rest of `make check` by difference | 76 | 2 min for the venv, cells, LEF and datasheets |
| `make` after `make check` | 0 | |
| whole run | 2849 | 54 min |

The kit reference and the sweep took 507 s together, 27 s over their 8 minutes, although they ran
alone; they had taken 453 s at commit 2b0199a. The row `plan:ci:kitref_sweep` holds it, beside the
rows of the characterisation and the routability points, which ran over again. Pytest took 54 s
more than at commit 2b0199a; among the new cases are Icarus runs of the two `cpl` netlists of every
case of the coverage study, which this run did not time apart.

## Run at commit 2b0199a

`.ci/run` was run on a clean clone of commit 2b0199a, which adds the reuse of the search points
(section Search points reused), the proof of both rails in `make route` and the timing of the
sweep's drawing to the run below, with a copy of the shared folder beside it and an empty HOME,
restricted to two cores with `taskset -c 0,1`. The other six cores were idle but for short runs: a
comparison of two ngspice decks under four tolerances on six cores for about 20 s during the
routability points, and `git` and editing. The run was green, took 2552 s (43 minutes) and ended
`SIGNOFF OPEN` on the rows of `signoff/pending` only. The budget column is the plan's, for two
cores.

| Step | Time (s) | Budget of the plan |
|---|---|---|
| system packages (present, none installed) | 0 | |
| tool check | 2 | |
| central stage: ORFS flow of `bdd_central` (`NUM_CORES=2`) | 70 | 4 min for the stage |
| central stage: `signoff run signoff/central.toml --only drc,abutment,lvs,lef,original,routed` | 58 | |
| characterisation, three corners, sixteen cells, extraction included | 632 | 10 min |
| routability points, one per style, small netlist (`make study-ci`) | 250 | 4 min |
| pytest, two processes (378 and 670 tests) | 153 | 4 min |
| restorer margins, both pass-transistor cells | 21 | 2 min with `bdd_demo` |
| ORFS flow of `bdd_demo` (`NUM_CORES=2`) | 66 | |
| `signoff run signoff/urmux.toml`, its `spec` check 666 s | 790 | 20 min |
| kit reference: characterisation of six kit cells at two corners, extraction included | 305 | 8 min with the sweep |
| `signoff run signoff/kitref.toml` | 26 | |
| drawing the sweep's 17 variants with their LEF and schematics | 2 | |
| `signoff run signoff/sweep.toml` | 120 | |
| the rest of `make check` by difference: uv and venv, drawing the cells, LEF, datasheets, pin-access probes, the block netlists and checks | 57 | 2 min for the venv, cells, LEF and datasheets |
| `make` after `make check` | 0 | |
| whole run | 2552 | 54 min |

Two steps ran over their rows: the characterisation by 32 s and the routability points by 10 s
(208 s in the run below), and each has its row in `signoff/pending`. The kit reference and the
sweep took 453 s of their 8 minutes together, drawing included, which closed the row
`plan:ci:budget` that had held them by estimate (but see the run at commit c55cfc9).

## Run at commit ca6a719

`.ci/run` was run on a clean clone of commit ca6a719, which holds sixteen cells (the tri-state
buffer and the dual-rail MUX2 since the run below), routes `bdd_demo` with its dual-rail part
`f_cpl`, and runs the kit reference and the generator sweep in `make check`, with a copy of the
shared folder beside it and an empty HOME, restricted to two cores with `taskset -c 0,1` while
other work (two characterisations of two workers each, and two `make route` runs) loaded four of
the other six cores. The run was green, took 2484 s (41 minutes) and ended `SIGNOFF OPEN` on the
rows of `signoff/pending` only. The budget column is the plan's, for two cores.

| Step | Time (s) | Budget of the plan |
|---|---|---|
| system packages (present, none installed) | 0 | |
| tool check | 2 | |
| central stage: ORFS flow of `bdd_central` (`NUM_CORES=2`) | 67 | 4 min for the stage |
| central stage: `signoff run signoff/central.toml --only drc,abutment,lvs,lef,original,routed` | 51 | |
| characterisation, three corners, sixteen cells, extraction included | 602 | 10 min |
| routability points, one per style, small netlist (`make study-ci`) | 208 | 4 min |
| pytest, two processes (375 and 667 tests) | 128 | 4 min |
| restorer margins, both pass-transistor cells | 19 | 2 min with `bdd_demo` |
| ORFS flow of `bdd_demo` (`NUM_CORES=2`) | 76 | |
| `signoff run signoff/urmux.toml`, its `spec` check 674 s | 819 | 20 min |
| kit reference: characterisation of six kit cells at two corners, extraction included | 297 | 8 min with the sweep |
| `signoff run signoff/kitref.toml` | 29 | |
| `signoff run signoff/sweep.toml` | 131 | |
| the rest of `make check` by difference: uv and venv, drawing the cells and the sweep's variants, LEF, datasheets, pin-access probes, the block netlists and checks | 55 | 2 min for the venv, cells, LEF and datasheets |
| `make` after `make check` | 0 | |
| whole run | 2484 | 54 min |

The characterisation ran 2 s over its 10 minutes; the change of section Search points reused
followed it. The kit reference and the sweep took 457 s of their 8 minutes, not counting the
drawing of the sweep's 17 variants, which this run did not time (it is within the 55 s of the
rest). The `spec` check with the 20 rows of `cpl_swing` and the chain `cpl2` took 674 s, and the
whole sign-off 819 s of its 20 minutes.

## Run at commit 07aeee1

`.ci/run` was run on a clean clone of commit 07aeee1, the first with the faster characteriser and
benches (section Where the time goes), fourteen cells, with a copy of the shared folder beside it
and an empty HOME, restricted to two cores with `taskset -c 0,1` while other work loaded the
remaining six cores of the machine. The run was green, took 1497 s (25 minutes) and ended
`SIGNOFF OPEN` on the rows of `signoff/pending` only. The budget column is the plan's, for two
cores.

| Step | Time (s) | Budget of the plan |
|---|---|---|
| system packages (present, none installed) | 0 | |
| tool check | 2 | |
| central stage: ORFS flow of `bdd_central` (`NUM_CORES=2`) | 67 | 4 min for the stage |
| central stage: `signoff run signoff/central.toml --only drc,abutment,lvs,lef,original,routed` | 60 | |
| characterisation, three corners, fourteen cells, extraction included | 369 | 10 min |
| routability points, one per style, small netlist (`make study-ci`, with the `routed` check of the Urmux points) | 173 | 4 min |
| pytest, BDD netlists and Icarus runs included | 163 | 4 min |
| restorer margins, both pass-transistor cells | 15 | 2 min with `bdd_demo` |
| ORFS flow of `bdd_demo` (`NUM_CORES=2`) | 62 | |
| `signoff run signoff/urmux.toml` | 521 | 20 min |
| `make` after `make check` | 0 | |
| whole run | 1497 | 54 min |

Within the sign-off, `spec` took 449 s (1048 s in the run of the issue's report at commit 31d4e34
and 851 s at commit ba18880), `arcs` 251 s and `logic` 249 s beside it, `drc` 52 s, `routed` 61 s,
`abutment` 67 s and the six faults 71 s. The `arcs` check judged 795 items where it judged 807 at
commit ba18880: its twelve extra points at bends of two tables of `urmux_mux2tg_1` are gone,
because the new tables no longer bend there. Every step kept to its row. The characterisation of
fourteen cells took 26 s a cell for its three corners, within the plan's 30 s.

The run at commit ba18880 before it, on a clean clone under the same restrictions, took 2515 s:
characterisation 937 s, `make study-ci` 173 s, pytest 201 s and the sign-off 951 s.

## Where the time goes

The characteriser and the project's own benches are ngspice runs on cells of 2 to 12 transistors,
whose PSP models (loaded through OSDI) cost about 90 us per Newton iteration. A run's time is
therefore close to proportional to its time points. The figures below come from the decks of the
build at commit ba18880, each run again alone on one core with `taskset` while other work shared the
eight-core machine, so their sums are CPU time, not wall time.

| Part of one corner (`ss_cold`) | Runs | CPU time (s) | Share |
|---|---|---|---|
| tables, 25 points each | 28 | 740 | 75% |
| side states at the four grid corners | 20 | 159 | 16% |
| pin capacitance, one run per pin and side state | 63 | 90 | 9% |
| leakage, one operating point per input state | 10 | 4 | under 1% |

Within one table (`urmux_mux2ptl_1`, A to Y, `ss_cold`, 15.4 s and 166,557 iterations), the
fastest input slew (0.0186 ns) took half the time and 0.0966 ns another 27%, although those rows
simulate no longer than the others. Their points ran at a maximum step of 2 ps and 4 ps through
the whole window, which is two ramps each followed by 3 ns plus 40 ns per pF of settling, so the
point at 0.0186 ns and 0.3 pF alone (36 ns at 2 ps) took 3.1 s. The quiet settling time, not the
edges, set the cost. Loading the models is about 0.3 s per process (a whole leakage run takes
0.33 s), which is 9% of the capacitance runs and little elsewhere. The side-state search, whose
grid-corner points hold the two heaviest points of a table, is the 16% above.

The maximum step was the only control of accuracy. ngspice's default charge tolerance (1e-14 C) is
larger than the femtofarad charges of these cells, so the truncation-error bound never cut a step
and tighter `trtol` changed nothing. The step bound followed the input slew, so a slow input with
the least load, whose output edge is short, was under-resolved. Against a run at a quarter of the
step, the old decks were up to 11.8% (3.1 ps) off on the output slew of `urmux_mux2_1` at tt
(0.3294 ns, 0.001 pF) and 3.1% (1.5 ps) on `urmux_inv_4`, outside the 1% or 1 ps that a table must
meet.

The characteriser now runs every transient with `reltol=1e-4 trtol=0.4 chgtol=1e-17` and a 50 ps
maximum step. The step follows the truncation error, which now sees the cells' charges, so edges
get fine steps and the settling time coarse ones. No grid point, corner, side state, arc or window
changed. It also runs all side states of a pin's capacitance in one process, starts the side-state
search of every corner before any table, and the tables of every corner in one pool, the costliest
first, so that neither core idles between corners.

| Check against a reference at a quarter of the earlier step | Runs | Result |
|---|---|---|
| every table and side-state run at `tt` | 42 (6 side-state references were lost to a concurrent extraction) | every delay and slew within 1% or 1 ps, every energy within 1% or 0.1 fJ |
| every table and side-state run at `ss_cold` | 48 | the same |
| pytest `test_a_sample_of_points_agrees_with_a_quarter_step_reference`, in every CI run | 4 cells at three corners, 21 points | the same; a case just past each bound fails in `test_agreement_holds_just_inside_either_bound_and_fails_just_past_both` |

The reference runs keep ngspice's default tolerances and a quarter of the earlier step bound
(0.5 ps to 5 ps). The whole-table checks ran from scratch decks built from the decks of
`python -m urmux.characterize`, at the final tolerances, on this machine.

The committed Liberty files moved accordingly. Of the 5008 numbers of each file, timing values
changed by more than 1% and 1 ps in 162 places at tt, 89 at ss and 61 at ss_cold, almost all at the
least load, where the old step was too coarse. The largest change is the fall transition of
`urmux_mux2tg_1` at tt (0.0966 ns input, 0.001 pF), 24.7 ps before and 15.7 ps now.

The benches `ptl_swing` and `chain` run with the same tolerances and a 50 ps maximum step in
place of 10 ps and 2 ps. `tap_supply` and `fill_supply` are one operating point each, which the
model load dominates, and were left as they are.

### Speed-up

Each version ran once on the same two cores of this machine, the old one at commit ba18880 in a
clean clone, the new one in the working tree that became the next commit, with
`taskset -c 2,3 python -m urmux.characterize` (two workers) and `taskset -c 4,5 signoff sim
signoff/urmux.toml ptl_swing chain tap_supply fill_supply -j 2`, while other work loaded the
remaining cores.

| Step | Old (s) | New (s) | Ratio |
|---|---|---|---|
| characterisation, three corners, fourteen cells, extraction included | 1230 | 393 | 3.1 |
| the four benches of the `spec` check, every row, corner, temperature and mismatch sample | 1019 | 419 | 2.4 |

Every figure of the four benches stayed within 0.5% of the old run (1256 values). The restore
times moved by at most 0.32% (`ptl1_x_restore`, 0.45489 ns to 0.45632 ns at tt and -40 C), the
chain figures by at most 0.015 points (`chain_path_error` at ss_cold, -3.082% to -3.067%), the
settled levels by less than 0.001% of VDD, and the tap and fill currents not at all.

### Search points reused

The side-state search runs each arc's table deck at the four grid corners for every side state,
and the table at the chosen side state ran those four points again. Each point of a deck is its
own `alter` and `tran`, and a point's figures do not depend on the points before it in the loop
(`tests/test_characterize.py::test_a_search_point_is_the_same_after_other_points_of_the_loop`
runs the heaviest grid corner of `urmux_mux2_1` alone and after two other points and gets the
same six figures). Since commit df0d203 a table run simulates only the 21 points that the search
lacks and takes the other four from it, and the tables of arcs with one side state, and of the
enable and disable arcs, run in the pool of the search instead of after it.

Both versions ran at the same time on two cores each, the old one (commit 9df8847) with
`taskset -c 2,3` and the new one with `taskset -c 4,5`, from the same extracted netlists, while
`.ci/run` used cores 0 and 1.

| Step | Old (s) | New (s) | Ratio |
|---|---|---|---|
| characterisation, three corners, sixteen cells, extraction excluded | 558 | 521 | 1.07 |
| kit reference, two corners, six kit cells, extraction excluded | 323 | 313 | 1.03 |

The three Urmux Liberty files and the two kit reference files of both runs were byte-identical to
each other and to the committed files. By the run times of the new version's ngspice processes
(1037 s of processor time on two cores), each cell's share of the 521 s was:

| Cell | Share (s) |
|---|---|
| `urmux_mux2cpl_1` | 117 |
| `urmux_mux2_2` | 80 |
| `urmux_mux2ptl_2` | 76 |
| `urmux_mux2_1` | 73 |
| `urmux_mux2tg_1` | 62 |
| `urmux_mux2ptl_1` | 54 |
| `urmux_ebufn_2` | 40 |
| `urmux_inv_4`, `urmux_buf_2`, `urmux_inv_1` | 8, 7 and 3 |
| `urmux_tiehi`, `urmux_tielo` | under 1 each |
| `urmux_tap`, the three fill cells | none (no arcs) |

That is 32.6 s a cell on average against the plan's 30 s, and every MUX2 cell is over 30 s on its
own. In `.ci/run` the same step took 632 s at commit 2b0199a, with this change, against 602 s at
commit ca6a719 without it (sections Run at commit 2b0199a and Run at commit ca6a719). The same code
took 521 s above and 625 s of characterisation in that run, 20% more, which is more than the change
saves; this machine's cores do not run at one speed from run to run. The step is over its 10
minutes in both runs, and the row `plan:ci:characterisation` of `signoff/pending` holds both
misses.

## Run at commit 7b3f681

`.ci/run` was run on a clean clone of commit 7b3f681, which holds fourteen cells
(`urmux_mux2tg_1` and the twelve-site `urmux_mux2ptl_2` since the run below), routes `bdd_demo`
with five parts and runs four routability points, with a copy of the shared folder beside it, an
empty HOME and no uv on PATH, restricted to two cores with `taskset -c 0,1`. Nothing else ran on
the eight-core machine during the run (load average about 2). The run was green, took 2535 s (42
minutes) and ended `SIGNOFF OPEN` on the rows of `signoff/pending` only. The budget column is the
plan's, for two cores.

| Step | Time (s) | Budget of the plan |
|---|---|---|
| system packages (present, none installed) | 0 | |
| tool check | 1 | |
| central stage: ORFS flow of `bdd_central` (`NUM_CORES=2`) | 69 | 8 min for the whole stage |
| central stage: `signoff run signoff/central.toml --only drc,abutment,lvs,lef,original,routed` | 54 | |
| characterisation, three corners, fourteen cells, extraction included | 1066 | 8 min |
| routability points, one per style, four styles, small netlist (`make study-ci`) | 186 | 8 min |
| pytest, BDD netlists and Icarus runs included (298 tests) | 195 | 2 min for pytest, 2 min for BDD and Icarus |
| restorer margins, both pass-transistor cells | 21 | |
| ORFS flow of `bdd_demo` (`NUM_CORES=2`) | 66 | 6 min for `bdd_demo` |
| the rest of `make check` by difference: uv and venv, drawing the cells, LEF, datasheets, both pin-access probes, the netlists and block checks of both blocks | 68 | 2 min for the venv, 2 min for cells and LEF |
| `signoff run signoff/urmux.toml` | 809 | 20 min |
| `make` after `make check` | 0 | |
| whole run | 2535 | 60 min |

Within the sign-off, `spec` took 731 s, `arcs` 307 s and `logic` 288 s beside it, `drc` 66 s,
`routed` 60 s (16 of 16 items on `bdd_demo`), `abutment` 50 s and the six faults 78 s.

The characterisation overran its row again: 1066 s of its 8 minutes, for five MUX2 cells where
the budget was set with one or two. It stays a row of `signoff/pending`
(`plan:ci:characterisation`). pytest took 195 s, within the 4 minutes that the plan gives pytest
and the BDD netlists and Icarus runs. The whole run stayed 18 minutes inside its 60.

## Run at commit 42361f9

`.ci/run` was run on a clean clone of commit 42361f9, which holds thirteen cells and routes
`bdd_demo`, with a copy of the shared folder beside it, an empty HOME and no uv on PATH,
restricted to two cores with `taskset -c 0,1`. Nothing else ran on the eight-core machine during
the run (load average about 2). The run was green, took 2527 s (42 minutes) and ended
`SIGNOFF OPEN` on the rows of `signoff/pending` only. The budget column is the plan's, for two
cores.

| Step | Time (s) | Budget of the plan |
|---|---|---|
| system packages (present, none installed) | 0 | |
| tool check | 2 | |
| central stage: ORFS flow of `bdd_central` (`NUM_CORES=2`) | 64 | 8 min for the whole stage |
| central stage: `signoff run signoff/central.toml --only drc,abutment,lvs,lef,original,routed` | 48 | |
| characterisation, three corners, thirteen cells, extraction included | 775 | 8 min |
| routability points, one per style, small netlist (`make study-ci`) | 199 | 8 min |
| pytest, BDD netlists and Icarus runs included (257 tests) | 174 | 2 min for pytest, 2 min for BDD and Icarus |
| restorer margins, both pass-transistor cells | 21 | |
| ORFS flow of `bdd_demo` (`NUM_CORES=2`) | 75 | 6 min for `bdd_demo` |
| the rest of `make check` by difference: uv and venv, drawing the cells, LEF, both pin-access probes, the netlists and block checks of both blocks | 58 | 2 min for the venv, 2 min for cells and LEF |
| `signoff run signoff/urmux.toml` | 1111 | 20 min |
| `make` after `make check` | 0 | |
| whole run | 2527 | 60 min |

Within the sign-off, `spec` took 1011 s, `arcs` 349 s and `logic` 350 s beside it, `abutment`
89 s, `drc` 72 s, `routed` 57 s (15 of 15 items on `bdd_demo`) and the five faults 99 s.

One step overran its row. The characterisation took 775 s of its 8 minutes. It now simulates
four MUX2 cells, each with data and select arcs under several side states, where the budget was
set with one or two. It is a row of `signoff/pending` (`plan:ci:characterisation`) until it is
made faster, and the whole run stayed 18 minutes inside its 60. pytest took 174 s, within the
4 minutes that the plan gives pytest and the BDD netlists and Icarus runs, which run inside it.

The run before it, on a clean clone of commit 529524c under the same restrictions, took 3271 s
(55 minutes) and was green. Another sign-off with three workers and a second clone's `make check`
shared the machine during its characterisation (1048 s), and its sign-off took 1625 s, of which
`spec` took 1536 s. Most of that was the bench `ptl_swing`, which since `urmux_mux2ptl_2` simulates
both pass-transistor cells in every one of its 132 runs. Commit 42361f9 runs the bench with time
steps of at most 10 ps instead of 5 ps, which moved its restore times by about 1 ps (Swing of the
pass-transistor MUX2, first section) and brought `spec` to 1011 s. The characteriser and the
restorer margins now start one simulation per core that the process may use, where they started
one per core of the machine (eight under `taskset -c 0,1`).

## Run at commit 0b3d08f

`.ci/run` was run on a clean clone of commit 0b3d08f, with a copy of the shared folder beside it
and an empty HOME, restricted to two cores with `taskset -c 0,1` (`nproc` gave 2). Other helpers'
simulations ran on the same eight-core machine throughout (a load average of about 14 during the
characterisation), so the simulation steps took several times as long as in the earlier run at
commit c5520ad. The run was green and ended `SIGNOFF OPEN`. The budget column is the plan's, for
two cores.

| Step | Time (s) | Budget of the plan | Earlier run, commit c5520ad (s) |
|---|---|---|---|
| system packages (present, none installed) | 0 | | 0 |
| tool check | 2 | | 1 |
| `make`: uv, venv, packages, cells and LEF | 39 | 2 min for the venv, 2 min for cells and LEF | 14 |
| `make`: characterisation, three corners | 796 | 8 min | 134 |
| `make check`: central stage, pin-access probe, `bdd_central` netlists and block checks | about 6 | 8 min for the whole stage | |
| `make check`: central stage, ORFS flow of `bdd_central` (`NUM_CORES=2`) | 74 | | |
| `make check`: central stage, `signoff run --only drc,abutment,lvs,lef,original,routed` | 65 | | |
| `make check`: routability points, one per style, small netlist (`make study-ci`, see below) | not in this run (172 s in the run at commit 81618b8) | 8 min | |
| `make check`: pytest, BDD netlists and Icarus runs included | 81 | 2 min for pytest, 2 min for BDD and Icarus | 12 |
| `make check`: restorer margins, 9 ngspice runs | 15 | | 3 |
| `make check`: `signoff run signoff/urmux.toml` | 1651 | 20 min, both configurations and faults | 325 |
| whole run | 2729 | 60 min | 489 |

The central stage took about 145 s in all, within its 8 minutes. The characterisation and the
whole sign-off run overran their rows in this run. The sign-off's `spec` check took 1562 s of its
1651 s (302 s at commit c5520ad). It now also runs the stated bench of the three fill cells, but
most of the difference is the load of the machine, so these two steps must be timed again on a
machine of their own before either is made faster or moved. In the same run `arcs` took 313 s,
`logic` 358 s, `drc` 114 s, `routed` 83 s and the five faults 87 s.

## Run with the drive-strength cells

`.ci/run` was run again on a clean clone of commit 4c38caa, which holds twelve cells, with a copy
of the shared folder beside it and an empty HOME, restricted to two cores with `taskset -c 0,1`
while other helpers' simulations loaded the machine. The run was green and ended `SIGNOFF OPEN`,
with `routed` open on the three items of the new cells (Routed blocks, section The block
`bdd_central`).

| Step | Time (s) |
|---|---|
| tool check | 2 |
| `make`: uv, venv, packages, cells and LEF | 50 |
| `make`: characterisation, three corners, twelve cells | 791 |
| `make check`: central stage, ORFS flow of `bdd_central` (`NUM_CORES=2`) | 73 |
| `make check`: central stage, `signoff run signoff/central.toml --only drc,abutment,lvs,lef,original,routed` | 49 |
| `make check`: central stage and second stage, pin-access probes, netlists and block checks | about 13 |
| `make check`: pytest | 93 |
| `make check`: restorer margins | 8 |
| `make check`: `signoff run signoff/urmux.toml` | 838 |
| whole run | 1917 |

The sign-off's `spec` check took 761 s of its 838 s, and `arcs` (286 s) and `logic` (276 s) ran
beside it. The characterisation overran its row of the plan's budget (8 min) on this loaded
machine, and the central stage (about 130 s) and the sign-off stayed within theirs.

## Stages of `make check`

`make check` judges the central cells and their routed block first and stops on a failure before
any other cell is built. Its first stage, `make central`, draws the GDS of the nine central cells
only, runs the pin-access probe on them, routes `bdd_central` with the committed LEF and typical
Liberty file (so that no cell is characterised) and runs

```
signoff run signoff/central.toml --only drc,abutment,lvs,lef,original,routed
```

The sign-off cannot select cells by `--only`, which picks checks, or by `[vars]`, which fills
paths only, so the central stage has a configuration of its own. `signoff/central.toml` lists the
central cells and `bdd_central` under the same paths as `signoff/urmux.toml`, and its `routed`
check demands that the block uses every central cell. The Makefile's `CENTRAL_CELLS` and the
cells routed in `bdd_central` must equal that list, which `tests/test_stages.py` holds. Only when
the stage has passed does `make check` start its second stage as a make of its own: the
pin-access probe of every cell, pytest, the restorer margins and `signoff run signoff/urmux.toml`,
which build and characterise every other cell on the way.

The stop was shown on a clean clone of commit 4c38caa with a patch that cuts the Metal1 joining
the PMOS drain of `urmux_inv_1` to pin Y. `make check`, run with no `make` before it, ended the
central stage with `SIGNOFF FAIL central` (drc, abutment, lvs, lef and routed failed, original
passed) and exit status 2 after 3 min 27 s. `build/gds/` then held the nine central cells only,
and no LEF, Liberty or extracted netlist had been written. Before that commit the timed steps of
the Makefile ended with an `echo`, which hid the exit status of `signoff run`, pytest, the
restorer margins and the characterisation, so `make check` went on after a failed sign-off.

`.ci/run` runs `make check` before `make`, so in CI too the central stage judges the central cells
and `bdd_central` before any other cell is built. The same patch on a clean clone of commit
529524c, which routes `bdd_demo`, stopped `make check` after `SIGNOFF FAIL central` (lef, lvs and
routed failed) with exit status 2 after 190 s on two cores, with the nine central GDS files in
`build/gds/` and no LEF or Liberty file built.

## Characterisation

Each corner runs about fifty ngspice processes, each in its own folder with one thread: 33 pin
capacitance runs, 5 leakage runs, 8 side-state runs of the four grid corners (the data arcs of the
two MUX2 cells), and 11 or 12 table runs of 25 points each. The table runs are one per arc, or two
where the rising and the falling output take different side states.

| Corner | Table runs | On this machine, 8 cores (s) | In CI, 2 cores (s) |
|---|---|---|---|
| tt | 11 | 18 | 42 |
| ss | 12 | 21 | 46 |
| ss_cold | 11 | 18 | 45 |

The eight-core figures come from `python -m urmux.characterize` at commit 42ae0c6, which took
58 s of wall time and 354 s of processor time. Spread over two cores that projects to about
180 s, and the two-core run above took 134 s. An earlier CI run, at commit ad0da0c while other
simulations ran on the same machine, took 232 s.

The ORFS flow of `bdd_central` took 74 s of wall time on two cores in this run, of which 38 s were
the steps themselves (Routed blocks, section Figures of `bdd_central`).

## Generator sweep

`make check` runs `signoff run signoff/sweep.toml` after the library's sign-off, on the seventeen
variants that `make sweep-views` draws (Generator, section Sweep). It was timed alone, not within a
whole `.ci/run`, as `taskset -c 4,5 signoff run signoff/sweep.toml -j 2` at commit f218b7f, while
other work loaded the machine's remaining cores. Drawing the variants with their LEF and
schematics takes about 2 s.

| Check | Time (s) |
|---|---|
| drc, seventeen variants and the tap | 31 |
| lvs | 12 |
| pex | 13 |
| lef | 1 |
| spec, `sweep_swing` at ss_cold with 30 mismatch samples | 109 |
| whole run | 110 |

The checks run side by side, so `spec` sets the run's time. Its bench holds four cells, each with
three drivers, in one deck of six 12 ns steps, which is how the 30 samples that the library's rows
take at ss_cold fit. The plan gives the sweep and the kit reference's sign-off 8 minutes together,
and the kit reference's characterisation and sign-off take about 4.5 minutes of it, so the two
should fit with about 1.7 minutes to spare. The run at commit 2b0199a timed them together at 453 s,
drawing included (section Run at commit 2b0199a).

## Routability points

`make check` runs `make study-ci` after the central stage. It routes the small netlist's point
nearest 70% achieved utilisation in each of the three styles, two single-threaded ORFS flows at a
time, and checks the function of each (Routability study, section CI points). It was timed alone,
not within a whole `.ci/run`, at commit 6dbcafc with the library already built, as
`taskset -c 0,1 make study-ci` (two cores) with a load average of about 3 on the machine.

| Point | Wall time of its flow and checks (s) |
|---|---|
| `study_small_cmos_w085` | 49 |
| `study_small_ptl_w105` | 48 |
| `study_small_kit_w095` | 84 |
| whole step, netlists and checks included | 133 |

The step took 133 s of its 8 minutes. In the sweep, where three flows and other work shared the
machine, the same points took 56, 64 and 113 s. Within a whole `.ci/run` on a clean clone of
commit 81618b8, restricted to two cores with `taskset -c 0,1` and with a copy of the shared folder
beside it, the step took 172 s (the points 63, 62 and 108 s), and pytest, now with the study's
tests, took 85 s for 189 tests. That run was green and ended `SIGNOFF OPEN`. It took 470 s for
`make` and 1166 s for `make check`, with other helpers' work on the same machine, and its other
steps are not entered in the table above, which keeps the run at commit 0b3d08f.
