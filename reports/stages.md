# CI stage times against the 2-core budget

The plan's section 15 (review R7): each stage of `make check` timed by `targe.stage` beside its
budget in spec/spec.toml [budget]. Both runs: `bash .ci/run` in a fresh clone of main at commit
2f6394a, with an empty HOME and CI=true, on this machine (8 cores, Intel Xeon @ 2.00 GHz), once with
all cores and once under `taskset -c 0,1`. The numbers are the lines .ci/run printed.

| stage | budget (2 cores) | 8 cores | 2 cores (`taskset -c 0,1`) |
|---|---|---|---|
| install (virtual environment, pip) | counted with the unit tests | 53 s | 42 s |
| unit tests (`make test`, 801 passed, 1 strict xfail) | 4 min with install | 66.5 s | 61.2 s |
| draw, retarget, write views (`make all`) | 2 min | 5.7 s | 3.6 s |
| extract and characterise (`make char`) | 20 min | 68.5 s | 106.5 s |
| blocks | 5 min | not built (plan step 5) | not built |
| sign-off of both libraries side by side, fault included (`make signoff`) | 19 min | 25.3 s | 34.4 s |
| all of .ci/run | 50 min | 219 s | 248 s |

Every built stage is within its budget at two cells a library. Install and unit tests together take
119.5 s (8 cores) and 103.2 s (2 cores) of their 4 minutes. The characterisation stage is within
budget now but not for the plan's twelve cells: reports/char_budget.md extrapolates 138 to 321 min
on 2 cores, a row of signoff/pending (plan:budget:characterise). Peak memory was not measured.
