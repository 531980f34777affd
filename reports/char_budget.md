# Characterisation time and run budget

The plan's sections 9 and 15 (review R7, R8): the characteriser's time on this machine and under a
2-core limit, its ngspice runs and seconds per run, and an extrapolation to the twelve cells of the
plan from the runs measured per arc.

## What was run

Machine: 8 cores (Intel Xeon Processor @ 2.00 GHz), ngspice-45, the kit sky130A under /opt/pdk.
Work tree: commit e45f56c with the characteriser (src/targe/char, src/targe/views) not yet
committed. Cells: inv_1 and tap_1 of targe_t8 and targe_t7; corners tt (1.80 V, 25 C) and ss
(1.60 V, 100 C) from signoff/t8.limits.toml and t7.limits.toml. Grid: spec/spec.toml [char], 7 x 7,
with points added where a table bends.

Each timing starts with the layouts built (`make all`) and the extraction and characterisation
stamps removed, so that it covers `signoff extract` of both libraries, `targe char t8 t7` (both
corners, one pool) and `targe views t8 t7`:

    make all && rm -f build/char.stamp build/t8/extract.stamp build/t7/extract.stamp && rm -rf build/char
    time make char                                   # all 8 cores
    time taskset -c 0,1 make char                    # 2 cores
    taskset -c 0,1 python -m targe.stage extract_and_characterise_min -- make --no-print-directory char

| run | wall, make char | wall, targe char | ngspice runs | seconds per run (mean) |
|---|---|---|---|---|
| 8 cores, `make char` | 62.8 s | 55.2 s (8 workers) | 16 | 16.0 |
| 2 cores, `taskset -c 0,1 make char` | 149.3 s | 140.7 s (2 workers) | 16 | 16.1 |
| 2 cores, through `targe.stage` (as `make check` runs it) | 160.7 s (2.68 min) | 152.0 s (2 workers) | 16 | 17.5 |

The stage line printed: `stage extract_and_characterise_min: 160.7 s (2.68 min), 2-core budget
20 min: within budget`. Other work was running on the machine at times (load average 1.5 to 3 on 8
cores), which is the spread between the two 2-core runs. The targe_t8 Liberty files written
under 2 cores are byte for byte those written under 8, and the last run's files of both libraries
equal the committed ones in views/.

## Runs

Per library and corner, 4 runs (planned at most 5, spec.toml's budget 37):

| job | run | points | seconds (2 cores, tt / ss, t8) |
|---|---|---|---|
| inv_1 static (leakage of 2 states, pin capacitance of A) | run | 3 | 9.4 / 9.2 |
| inv_1 A_Y | grid (7 x 7) | 49 | 21.0 / 21.3 |
| inv_1 A_Y | refine1 (rows and columns added where a table bends) | 72 / 83 | 22.8 / 25.9 |
| tap_1 static (leakage) | run | 1 | 9.6 / 9.7 |

Measured runs per arc: 2 (the grid, then one run of added points; a second round found no bend,
refine_rounds allows 2). Loading the kit's combined models (`.lib .../sky130.lib.spice tt`) takes
about 9.5 s of each run: an operating point of the extracted inv_1 alone takes 10.0 s, and the
static runs of 1 to 3 points take 9.2 to 10.0 s. The grid's points then cost about 0.23 s each.

## Extrapolation to the twelve cells

Not measured: only inv_1 and tap_1 exist. The arc counts below are read from the plan's port and
function table (architecture section 6) and its Liberty list (section 9); each arc is taken at the
2 runs measured for inv_1's, plus one survey run where an arc has more than one side state; each
search (setup, hold, pulse width, precharge width) at 2 + search_halvings = 12 runs if every step of
the bisection is its own ngspice run, as search.bisect calls its simulation today, or at 1 run if a
search's steps run inside one session. Every run is taken at inv_1's 16.1 s, which is a lower bound:
the points of a 30-transistor adder cost more than an inverter's.

Per library and corner:

| cell | static | arcs | surveys | searches | runs, a run per search step | runs, a session per search |
|---|---|---|---|---|---|---|
| inv_1 | 1 | 1 | 0 | 0 | 3 (measured) | 3 |
| tap_1 | 1 | 0 | 0 | 0 | 1 (measured) | 1 |
| fill_1 | 1 | 0 | 0 | 0 | 1 | 1 |
| tiehilo_1 | 1 | 0 | 0 | 0 | 1 | 1 |
| inv_4 | 1 | 1 | 0 | 0 | 3 | 3 |
| buf_2 | 1 | 1 | 0 | 0 | 3 | 3 |
| cpl_xor2_1 | 1 | 8 (2 pairs x 2 outputs x 2 `when` states) | 0 | 0 | 17 | 17 |
| cpl_and2_1 | 1 | 4 (2 pairs x 2 outputs) | 0 | 0 | 9 | 9 |
| tgmux2_1 | 1 | 4 (A0, A1, S in 2 `when` states) | 2 | 0 | 11 | 11 |
| c2mos_latch_1 | 1 | 3 (D, GATE in 2 `when` states) | 0 | 5 (setup, hold for each D edge; GATE width) | 67 | 12 |
| drd_fa_1 | 1 | 28 (CLK and 6 data inputs to 4 outputs) | 28 | 13 (6 setup, 6 hold, precharge width) | 241 | 98 |
| msdrd_fa_1 | 1 | 28 | 28 | 13 | 241 | 98 |
| all twelve | | | | | 598 | 257 |

Time for two libraries and two corners on 2 cores at 16.1 s per run: 598 runs take 321 min and
257 runs 138 min, against the stage's 20 minutes, for which the run budget is 2400 / 4 / 16.1 = 37
runs per library and corner (spec/spec.toml [char] runs_per_library_corner). The nine cells
without a dynamic node or a latch already need 49. **The plan's characterisation does not fit its
2-core budget with this job design**; inv_1 and tap_1 alone take 2.5 to 2.7 minutes of it.

What would move it, each measured only as far as stated:
- Model loading. An operating point of the extracted inv_1 with only the continuous FET files that
  the kit's `tt` section includes first (parameters_fet_tt, models_global, models_fet) takes 0.22 s
  instead of 10.0 s and prints the same supply current to six digits. At 16.1 - 9.8 = 6.3 s a run,
  598 runs take 126 min and 257 take 54 min. Not adopted: the brief and sign-off's models page name
  the combined `.lib ... tt`, and a subset would first need its own proof of equal delays, slews and
  energies for every device TARGE uses.
- One run per arc: the grid and its added points in one session (the bend test would then choose
  among simulated middles instead of estimated ones).
- A search inside one session (the right-hand column), and all grid points of a constraint in one
  session per step of the bisection.
- A 5 x 5 grid, the plan's least, for cells whose tables do not bend.

## Not run

The ff corner; any cell other than inv_1 and tap_1; the searches (search.py is built and tested,
no deck uses it yet); a run on a machine with 2 cores of its own (the 2-core figures are taskset
limits on the 8-core machine, with its memory and caches).
