# CI times

`.ci/run` was run on a clean clone of commit 6527592, with the shared folder beside it and an empty
HOME, restricted to two cores with `taskset -c 0,1` (`nproc` gave 2). The plan's budget is 60
minutes on two cores.

| Step | Time (s) | Budget of the plan |
|---|---|---|
| system packages (present, none installed) | 0 | |
| uv in a tools venv | 6 | |
| tool check | 2 | |
| venv and packages | 8 | 3 min |
| cells and LEF | 3 | 3 min, with extraction |
| `make check`: pytest | 8 | 2 min |
| `make check`: `signoff run signoff/urmux.toml` | 18 | 22 min, both configurations and faults |
| whole run | 45 | 60 min |

Characterisation, the BDD netlists, the routed block, the routability points and the sweep
configuration are not built yet, so their budgets are not measured.
