# CI times

`.ci/run` was run on a clean clone of commit ad0da0c, with the shared folder beside it and an empty
HOME, restricted to two cores with `taskset -c 0,1` (`nproc` gave 2). The plan's budget is 60
minutes on two cores. The run was green and ended `SIGNOFF OPEN`.

| Step | Time (s) | Budget of the plan |
|---|---|---|
| system packages (present, none installed) | 0 | |
| uv in a tools venv | 8 | |
| tool check | 3 | |
| venv and packages | 9 | 3 min |
| cells and LEF | 6 | 3 min, with extraction |
| characterisation, three corners | 232 | 12 min |
| `make check`: pytest, BDD netlists and Icarus runs included | 24 | 2 min for pytest, 2 min for BDD and Icarus |
| `make check`: restorer margins, 9 ngspice runs | 5 | |
| `make check`: `signoff run signoff/urmux.toml` | 422 | 22 min, both configurations and faults |
| whole run | 709 | 60 min |

The checks of the sign-off run overlap. Its `spec` check took 392 s: it runs
`benches/ptl_swing.sp` on the extracted cells at four corners and three temperatures, with 30
mismatch samples at tt for the locked level rows and 30 at ss_cold for the project's own rows, and
`benches/tap_supply.sp`. `arcs` took 92 s, `logic` 98 s and the four faults 28 s.

## Characterisation

Each corner runs about fifty ngspice processes, each in its own folder with one thread: 33 pin
capacitance runs, 5 leakage runs, 8 side-state runs of the four grid corners (the data arcs of the
two MUX2 cells), and 11 or 12 table runs of 25 points each. The table runs are one per arc, or two
where the rising and the falling output take different side states.

| Corner | Table runs | On this machine, 8 cores (s) | In CI, 2 cores (s) |
|---|---|---|---|
| tt | 11 | 18 | 75 |
| ss | 12 | 21 | 79 |
| ss_cold | 11 | 18 | 75 |

The eight-core figures come from `python -m urmux.characterize` at commit 42ae0c6, which took
58 s of wall time and 354 s of processor time. Spread over two cores that projects to about
180 s, and an earlier CI run at that commit took 174 s. The 232 s of the run above were measured
while other simulations ran on the same machine.

The routed block, the routability points and the sweep configuration are not built yet, so their
budgets are not measured.
