# CI times

`.ci/run` was run on a clean clone of commit c5520ad, with the shared folder beside it and an empty
HOME, restricted to two cores with `taskset -c 0,1` (`nproc` gave 2). The plan's budget is 60
minutes on two cores. The run was green and ended `SIGNOFF OPEN`.

| Step | Time (s) | Budget of the plan |
|---|---|---|
| system packages (present, none installed) | 0 | |
| uv in a tools venv | 5 | |
| tool check | 1 | |
| venv and packages | 6 | 3 min |
| cells and LEF | 3 | 3 min, with extraction |
| characterisation, three corners | 134 | 12 min |
| `make check`: pytest, BDD netlists and Icarus runs included | 12 | 2 min for pytest, 2 min for BDD and Icarus |
| `make check`: restorer margins, 9 ngspice runs | 3 | |
| `make check`: `signoff run signoff/urmux.toml` | 325 | 22 min, both configurations and faults |
| whole run | 489 | 60 min |

The checks of the sign-off run overlap. Its `spec` check took 302 s: it runs
`benches/ptl_swing.sp` on the extracted cells at four corners and three temperatures, with 30
mismatch samples at tt for the locked level rows and 30 at ss_cold for the project's own rows, and
`benches/tap_supply.sp`. `arcs` took 52 s, `logic` 63 s and the four faults 22 s.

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

The routed block, the routability points and the sweep configuration are not built yet, so their
budgets are not measured.
