# CI stage times and memory against the 2-core budget

Each stage of `make check` is run by `targe.stage`, which prints its time beside its budget in
spec/spec.toml [budget] and its memory beside peak_memory_gb (8 GB). Memory is given twice: GNU
time's largest resident set of one process, and the resident sets of the stage's whole process tree
added up, sampled every 0.5 s. Both runs below were `bash .ci/run` in a fresh clone of main at
commit c7411ca, with an empty HOME and CI=true, on this machine (8 cores, Intel Xeon @ 2.00 GHz),
once under `taskset -c 0,1` and once with all cores. The figures are the lines .ci/run printed.

| stage | budget (2 cores) | 2 cores | 8 cores | largest process | whole stage (2 cores, 8 cores) |
|---|---|---|---|---|---|
| install (virtual environment, pip) | counted with the unit tests | 45 s | 42 s | | |
| unit tests (`make test`, 854 passed, 1 strict xfail) | 4 min with install | 44.6 s | 39.1 s | 0.21 GB | 0.26 GB, 0.27 GB |
| draw, retarget, write views (`make all`) | 2 min | 5.0 s | 4.5 s | 0.10 GB | 0.10 GB, 0.10 GB |
| extract, characterise, model-deck tests (`make test-extracted`) | 20 min | 61.2 s | 37.1 s | 0.18 GB | 0.26 GB, 0.26 GB |
| blocks | 5 min | not built (plan step 5) | not built | | |
| sign-off of both libraries side by side, fault included (`make signoff`) | 19 min | 47.2 s | 22.1 s | 0.38 GB | 1.79 GB, 1.87 GB |
| all of .ci/run | 50 min | 203 s | 146 s | | |

Every built stage is within its time budget at two cells a library, and the whole of CI peaks at
1.9 GB, during sign-off, against 8 GB. The characterisation stage is within budget for the cells
built, but not for the plan's twelve cells, which reports/char_budget.md extrapolates to 482 min on
2 cores (plan:budget:characterise in signoff/pending).
