# Characterisation budget

The characterisation stage of CI has 20 minutes on 2 cores (spec/spec.toml [budget]). Its cost is
counted in simulated points: a point is one transient at one grid point, one step of a search, or
one operating point, and it costs the seconds measured for its class of cell. Each ngspice session
adds its model load, and the stage adds its extraction and views. spec/spec.toml [char.cost] holds
the figures below, and tests/test_budget.py holds the libraries as built to the stage.

Every session includes the corner's model deck (build/models/PROCESS.spice, `targe models`), which
loads in 0.14 to 0.30 s, where `.lib combined/sky130.lib.spice` took about 9.5 s. On inv_1 the
Liberty written on the deck was identical to the one written on the whole library, to the file's
ten digits (`targe char t8 t7` at commit 394bf1f against views/ at 31f5727).

## Seconds a point

| class | measured on | grid | tt (s) | ss (s) | in spec.toml |
|---|---|---|---|---|---|
| small | extracted inv_1, t8 | 7 x 7 | 0.109 | 0.107 | 0.11 |
| large | domino full adder proxy, 39 transistors | 5 x 5 | 0.920 | 0.924 | 0.92 |
| model load | an operating point of inv_1, of the proxy | | 0.18, 0.29 | 0.18, 0.30 | 0.3 |

Each figure is one ngspice session over the grid, pinned to one core with taskset, at the
characteriser's present step cap and settling window, divided by its points, at commit 0f2cc61.
The proxy (studies/char_budget, with its function checked at both corners) stands in for drd_fa_1
until that cell is drawn. A large point costs 8.5 times a small one. The class boundary is
12 transistors (large_from).

The transient's largest step is now ramp/20 held within 0.5 to 5 ps (it was ramp/50). Over both
7 x 7 grids of inv_1 and the proxy, at tt and ss, the delays and slews stay within 21 % of sign-off's
5 % or 2 ps of a 0.2 ps step's, against 16 % for ramp/50, and the change is at most 0.30 ps. Looser
caps failed there. ramp/10 within the same limits reached 32 %, and ramp/N with no ceiling was off
by up to 285 % (a 1.5 ns input ramp into 0.5 fF, where the output switches in 50 to 150 ps). The
output settling window was cut from 2.0 to 0.5 ns plus 60 ns/pF, and every point of both
libraries still settled within 1 % of its rail, which the characteriser checks at each point. The
study's tables are in studies/char_budget/README.md.

## The libraries as built

`taskset -c 0,1 make char` with the layouts built, at commit 0f2cc61 (8-core machine, limited to
two), took 40.0 s: 26.2 s in `targe char t8 t7` and 14 s of extraction and views. It simulated
544 points in 20 sessions, 136 a library and corner, where at most 229 were planned. Its 49.4 s in
ngspice come to 0.091 s a point with the operating points and model loads, beside the study's
0.11 s for inv_1's transients. At commit 31f5727 the same stage took 160.7 s. In CI on 2 cores
(reports/stages.md) the stage, with the model-deck tests, took 61.2 s.

## cpl_xor2_1

The first dual-rail cell, cpl_xor2_1 (10 transistors, class small), was characterised at commit
d33577f with `make char` on 8 workers: 1,112 points in 26 sessions for both libraries and corners,
378 s in ngspice, 0.34 s a point, against inv_1's 0.12 s in the same run. Its pass nodes settle
more slowly than an inverter's output, so its points cost three times the small class's figure,
and the extrapolation below counts it too low. Under `taskset -c 0,1` the whole stage, with the
model-deck tests and the retarget check, is in reports/stages.md.

## drd_fa_1

The first domino cell was characterised on its schematic (cells/drd_fa_1.spice as sized at commit
23d5fba, written under its library name), since its layout is not in a library yet, by the
characteriser with its domino jobs as uncommitted changes on that commit. tt and ss ran in one pool
on 2 workers (`taskset -c 0,1`), with other work on the 8-core machine at times. The run simulated
5,704 points in 74 ngspice sessions, took 2,329 s (38.8 min) of wall time and spent 4,613 s in
ngspice.

| corner | job | sessions | points | seconds in ngspice | seconds a point |
|---|---|---|---|---|---|
| tt | leakage and pin capacitance | 1 | 61 | 10.1 | 0.17 |
| tt | six data rails | 20 | 1,244 | 1,067.4 | 0.86 |
| tt | the clock | 4 | 420 | 517.6 | 1.23 |
| tt | setup and hold of six rails | 12 | 1,152 | 566.5 | 0.49 |
| tt | min_pulse_width_low | 1 | 16 | 36.6 | 2.29 |
| ss | leakage and pin capacitance | 1 | 61 | 8.2 | 0.13 |
| ss | six data rails | 18 | 1,092 | 1,112.9 | 1.02 |
| ss | the clock | 4 | 490 | 630.9 | 1.29 |
| ss | setup and hold of six rails | 12 | 1,152 | 622.1 | 0.54 |
| ss | min_pulse_width_low | 1 | 16 | 40.3 | 2.52 |

A point of a search is one simulation of its bisection. The mean is 0.81 s a point, beside the
0.92 s of [char.cost] for a large cell. A low-pulse simulation is the dearest, since it holds the
grid's largest load through two evaluations and a precharge.

The bound is 9,929 points a corner, against the 6,509 of the plan table. The clock's survey takes
14 data states (pairs both low count where they raise an output), not 8, and each rail's takes 6,
not 4. The run simulated 29 % of the bound. At this rate drd_fa_1 alone takes about twice the
stage's 20 minutes for one library, and the extracted netlist, with its wiring, will cost more a
point than the schematic.

## Extrapolation to the twelve cells

`python -m targe.char.budget studies/char_budget/plan_cells.toml` counts each cell of release 1 as
the characteriser will run it, for one library and corner, at the most points that the settings
allow (two refinement runs of at most four index values per axis). Dual-rail cells take the 5 x 5
grid, a dual-rail pair switches as one input, one transient measures every output that an input
moves, CLK arcs keep the fastest side state beside the slowest, and every search halves 6 times in
one session at each point of a 3 x 3 grid. The counts come from the plan's cell and Liberty lists.
drd_fa_1 and msdrd_fa_1 each have CLK and six data inputs, 12 setup and hold searches and the
precharge width.

| cell | class | points | sessions | core-seconds |
|---|---|---|---|---|
| inv_1 | small | 228 | 4 | 26 |
| tap_1 | small | 1 | 1 | 0 |
| fill_1 | small | 1 | 1 | 0 |
| tiehilo_1 | small | 1 | 1 | 0 |
| inv_4 | small | 228 | 4 | 26 |
| buf_2 | small | 228 | 4 | 26 |
| cpl_xor2_1 | small | 704 | 9 | 80 |
| cpl_and2_1 | small | 346 | 7 | 40 |
| tgmux2_1 | large | 1391 | 13 | 1284 |
| c2mos_latch_1 | large | 987 | 45 | 922 |
| drd_fa_1 | large | 6509 | 139 | 6030 |
| msdrd_fa_1 | large | 6509 | 139 | 6030 |

Two libraries at two corners come to 57,862 core-seconds, 482 minutes on 2 cores against the
stage's 20. **The plan's characterisation does not fit its stage, by 462 minutes at the bound.**
The two domino adders take 83 % of it. inv_1 and tap_1 simulated 59 % of their bound, so the run itself is
likely to be shorter. With no refinement at all, the same cells still take 146 minutes, and with one
refinement run 278 minutes.

No other stage can give that much time. Sign-off's 19 minutes are used for about one minute today,
and blocks' 5 minutes are not used yet, so the whole 50-minute budget less the other stages leaves
about 45 minutes. The remaining factor has to come from the plan, and the choices are these:
- fewer CLK side states kept for the domino cells (8 of 8 at the bound),
- no refinement of the domino tables beyond the 5 x 5 grid, with sign-off's arcs check judging them,
- characterising the domino cells' ss corner outside CI, with [[rebuilt]] comparing the committed
  views.

Each is a change of the plan's budget or method, so the row plan:budget:characterise stays open
in signoff/pending.

## Not run

The ff corner, any extracted cell other than inv_1, tap_1 and cpl_xor2_1, and a machine with only
two cores (every 2-core figure is a taskset limit on the 8-core machine). The searches have run on
drd_fa_1's schematic only. Its extracted netlist will carry more wiring than the schematic and than
the proxy's estimate.
