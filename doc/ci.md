# CI times

`.ci/run` was run on a clean clone of commit 2811a73, with the shared folder beside it and an empty
HOME, restricted to two cores with `taskset -c 0,1` (`nproc` gave 2). The plan's budget is 60
minutes on two cores.

| Step | Time (s) | Budget of the plan |
|---|---|---|
| system packages (present, none installed) | 0 | |
| uv in a tools venv | 5 | |
| tool check | 1 | |
| venv and packages | 6 | 3 min |
| cells and LEF | 4 | 3 min, with extraction |
| `make check`: pytest | 12 | 2 min |
| `make check`: restorer margins, 9 ngspice runs | 3 | |
| `make check`: `signoff run signoff/urmux.toml` | 283 | 22 min, both configurations and faults |
| whole run | 315 | 60 min |

Within the sign-off run, the `spec` check took 269 s. It runs `benches/ptl_swing.sp` on the
extracted cells at four corners and three temperatures, with 30 mismatch samples at tt for the
locked level rows and 30 at ss_cold for the project's own rows. The three faults took 13 s.

Characterisation, the BDD netlists, the routed block, the routability points and the sweep
configuration are not built yet, so their budgets are not measured.
