# CI stage times and memory against the 2-core budget

Each stage of `make check` is run by `targe.stage`, which prints its time beside its budget in
spec/spec.toml [budget] and its memory beside peak_memory_gb (8 GB). Memory is given twice: GNU
time's largest resident set of one process, and the resident sets of the stage's whole process tree
added up, sampled every 0.5 s. Every run below was `bash .ci/run` in a fresh clone of main, with an
empty HOME and CI=true, on this machine (8 cores, Intel Xeon @ 2.00 GHz). The figures are the lines
.ci/run printed.

| stage | budget (2 cores) | d33577f, 3 cells, 2 cores | c7411ca, 2 cells, 2 cores | c7411ca, 2 cells, 8 cores |
|---|---|---|---|---|
| install (virtual environment, pip) | counted with the unit tests | 48 s | 45 s | 42 s |
| unit tests (`make test`) | 4 min with install | 92.8 s (1235 passed, 1 strict xfail) | 44.6 s | 39.1 s |
| draw, retarget, write views (`make all`) | 2 min | 6.0 s | 5.0 s | 4.5 s |
| extract, characterise, model-deck tests, retarget check | 20 min | 223.6 s | 61.2 s | 37.1 s |
| blocks | 5 min | not built (plan step 5) | not built | not built |
| sign-off of both libraries side by side, fault included (`make signoff`) | 19 min | 57.2 s | 47.2 s | 22.1 s |
| all of .ci/run | 50 min | 428 s | 203 s | 146 s |
| whole-stage memory, largest stage (sign-off) | 8 GB | 1.66 GB | 1.79 GB | 1.87 GB |

The 2-core runs are `taskset -c 0,1` limits on the 8-core machine. At d33577f the libraries hold
inv_1, tap_1 and cpl_xor2_1, and the characterisation took 189.2 s of the 223.6 s stage (1,656
points, 372 s in ngspice on 2 workers). Install and unit tests together took 141 s of their
4 minutes. The largest single process of any stage stayed under 0.4 GB.

Every built stage is within its time budget, and the whole of CI peaks under 1.9 GB against 8 GB.
The characterisation stage is within budget for the cells built, but not for the plan's twelve
cells (the characterisation budget report, plan:budget:characterise in signoff/pending).
