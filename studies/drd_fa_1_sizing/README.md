# drd_fa_1 sizing study

Picks the keeper and cross-coupled pfet lengths, the tree nfet width and the precharge pfet width
of `drd_fa_1`, the dual-rail domino full adder, by simulating its schematic in ngspice on the kit's
SKY130 models. Each point of the sweep is held to the benches that the cell must meet (keeper noise
margin, floating pair, static evaluation and precharge width), and its evaluation delay is measured
beside them. The chosen sizes are listed at the end as changes to `cells/drd_fa_1.spice`.

## The cell

While CLK is low, the precharge pfets hold the four dynamic nodes dc, dcn, ds and dsn high, so the
outputs CO, CO_N, S and S_N are low. While CLK is high, each node can be discharged by its own
footed nfet tree, and its inverter then drives the output high. dc falls on A.(B + CI) + B.CI and
dcn on the same function of the complement rails. ds falls on A.B.CI + CO_N.(A + B + CI) and dsn on
A_N.B_N.CI_N + CO.(A_N + B_N + CI_N), so the sum trees wait for the carry output of the other rail.
The branches of each half share one clocked foot of two fingers (f, and fn in the
complement half). Each node has a keeper gated by its own output and a cross-coupled
pfet gated by its partner node. The inputs may only rise while CLK is high, and a pair is either
complementary or both low.

| role | instances | device | W (um) | L (um) | fingers | in the sweep |
|---|---|---|---|---|---|---|
| tree | XNC0-XNC9, XNS0-XNS13 | nfet_01v8 | 0.58 | 0.15 | 1 | W |
| foot | XNF0, XNF1 | nfet_01v8 | 0.58 | 0.15 | 2 | W, with the tree |
| precharge | XPP0-XPP3 | pfet_01v8 | 0.42 | 0.15 | 1 | W |
| cross-coupled | XPX0-XPX3 | pfet_01v8 | 0.42 | 0.50 | 1 | L |
| keeper | XPK0-XPK3 | pfet_01v8 | 0.42 | 0.50 | 1 | L |
| inverter nfet | XNI0-XNI3 | nfet_01v8 | 0.55 | 0.15 | 1 | no |
| inverter pfet | XPI0-XPI3 | pfet_01v8 | 0.42 | 0.15 | 2 | no |

The sizes are those of `cells/drd_fa_1.spice` as the run read it (sha1 0378a8e204bc). The layout is
drawn with these finger counts, so the sweep changes only widths and lengths and keeps every finger
count: nfet_01v8 from 0.42 um (the floor in `rules/sky130.toml`) to 0.58 um, pfets from 0.42 um
to 0.67 um, and lengths from 0.15 um to 1.0 um, all on the 5 nm grid.

## What was run

    python3 studies/drd_fa_1_sizing/run.py        # from the top of the work tree; about 12 minutes

`run.py` (standard library only) first writes the study's schematic
`build/studies/drd_fa_1_sizing/drd_fa_1.spice` from `cells/drd_fa_1.spice`. Each device is given a
role from its connections, and each role's size becomes a parameter (wt, wpre, wk, lk, wx, lx, wn,
wp, mp) whose value is the cell's own. A cell that sizes one role two ways (fingers count only
where the sweep sets them), or has a pfet of no known role, is refused. The driver then writes the model decks with `.venv/bin/python -m targe.cli
models tt ss` (PYTHONPATH=src) and runs 14 ngspice processes, three at a time, in this folder so
that `.spiceinit` is read:

    ngspice -b [-D pair=N] CORNER.spice lists.spice BENCH.spice

The noise bench runs as three processes per corner, one for each idle pair. Each process runs every
point of the sweep with `alterparam` and one `reset` per point, and changes its sources with `alter`
between simulations. `run.py` stops on a non-zero exit, on any log line with "error", "failed" or
"no such", on a missing or garbled line, point, state or output, on a search that is not two ends
and `[char] search_halvings` (6) halvings of its window, and on a size off the grid or past one
finger. It writes the logs, `points.csv` and `summary.md` to `build/studies/drd_fa_1_sizing/`.
`tests/test_drd_sizing_study.py` holds the driver's reading of the logs to these limits.

The figures below are from one run of `run.py` on 2026-12-20 with ngspice-45 and the kit sky130A
under /opt/pdk, started at commit 01dcd40 with uncommitted changes (the shared feet of the
schematic and this driver's reading of a two-finger foot). It took 11.2 minutes. An earlier run, on
the schematic with a foot in every branch, chose the same point.

| file | what it holds |
|---|---|
| `tt.spice`, `ss.spice` | the corner decks: `.include ../../build/models/tt.spice` (or `ss`), temperature, vdd, the study's schematic and `dut.spice` |
| `lists.spice` | the points of the sweep |
| `dut.spice` | the cell on its own supply, with a capacitor of cl on each output |
| `noise.spice` | the keeper noise margin bench and its 48 states |
| `float.spice` | the floating pair bench and its 24 states |
| `static.spice` | the static evaluation bench |
| `precharge.spice` | the precharge width bench |
| `delay.spice` | the evaluation delay bench |
| `.spiceinit` | `ngbehavior=hsa` and `ng_nomodcheck`, as the kit's `combined/spinit` asks, and `num_threads=1` |
| `run.py` | the driver above |

`lists.spice` is given on the command line instead of being included, because ngspice reads a `$`
in an included file as the start of a comment.

## Benches

The corners are tt at 1.80 V and 25 C, and ss at 1.60 V and 100 C. Every input, CLK included, is an
ideal source that ramps from 0 to vdd in 83.333 ps (50 ps from 20 % to 80 %). An output is within
10 % of its swing when it is above 0.9 x vdd where it should be high and below 0.1 x vdd where it
should be low. The outputs swing from rail to rail (the static bench's settled levels are within
0.020 mV of a rail at every passing point). `run.py` works out the expected outputs of every state
from the trees of the schematic at switch level, and checks against them the expected outputs that
the noise bench carries in its state list.

| bench | load per output | what passes |
|---|---|---|
| keeper noise margin | 5 fF | margin of at least 0.25 x vdd over the idle rail's low level, in the worst state |
| floating pair | 5 fF | every output right with 0.25 x vdd on a rail of the floating pair |
| static evaluation | 5 fF | every output changes and settles within 10 % of its new level within 5 ns |
| precharge width | 20 fF | a least CLK low time is found within the window of 0.1 ns to 1.5 ns |
| evaluation delay | 5 fF | every output right (measured, no limit) |

Keeper noise margin (`noise.spice`). CLK rises at 0.3 ns and the rails that evaluate rise at
0.4 ns. One pair's idle rail (the rail that stays low while its partner rises) sits at a DC level
for the whole 4.4 ns run. A level passes when every output that should stay low stays under
0.1 x vdd from the CLK edge to the end and every output that should be high ends above 0.9 x vdd.
The level is searched from 0 to vdd: both ends are simulated first, and one must pass and the other
fail, then the window is halved 6 times (a step of vdd/64, 28.1 mV at tt and 25.0 mV at ss). The
margin is the last passing level less the idle rail's own low level, which is measured at the 0 V
end (0 V from the ideal source). The states are those in which the idle rail at vdd would change
an output. The idle rail is each of the six rails in turn, and each other pair is high on either
rail or both low. This gives 48 states, 8 per rail. In 4 of each rail's states the attacked node
has its partner node low (its cross-coupled pfet on), and in the other 4 high (the keeper alone).
A search whose ends agree finds no edge: where both fail the point fails the bench, and where both
pass the margin is taken as at least the window. In this run every point's worst margin lies inside
the window, and every least CLK low time lies inside its window, so those searches found an edge.

Floating pair (`float.spice`). CLK rises at 0.3 ns and the two other pairs evaluate at 0.4 ns. One
pair stays both low, so the nodes it leaves undecided float high with both cross-coupled pfets
off. At 100.4 ns one rail of that pair steps to 0.25 x vdd and is held for 5 ns. The 24 states are
each pair in turn, the other two pairs at each of their four values, and either rail of the
floating pair.

Static evaluation (`static.spice`). CLK is held high from 0.3 ns. The inputs of a code rise at
0.4 ns, and at 2.4 ns every pair is swapped, the high rail falling as the low one rises. The adder
is self-dual, so every output changes, and the tree that now conducts pulls its node down against
the node's keeper and cross-coupled pfet, while the partner node recharges through its own
cross-coupled pfet. All 8 codes are run, so each output both rises and falls after the swap of each
of the four complementary pairs of codes. Reported are each output's level at the end, the time
from the swap (both rails at vdd/2) to the output's 50 % crossing, and the time to its last entry
into the 10 % band.

Precharge width (`precharge.spice`). The inputs of 000 or 111 rise while CLK is high, CLK falls at
2.4 ns and the inputs fall with it. After a low time measured from CLK's 50 % fall to its 50 %
rise, CLK rises again, and the swapped code rises once CLK is high. A low time passes when every
output is under 0.1 x vdd at the instant CLK starts to rise, and the next evaluation is right over
the following 3 ns. The previous result 000 leaves CO_N and S_N high, and 111 leaves CO and S high,
so every output is pulled down from its high level in one of the two. The low time is searched from
0.1 ns to 1.5 ns in the same way as the noise level (a step of 21.9 ps), and the longer of the two
results is reported.

Evaluation delay (`delay.spice`). The inputs of each of the 8 codes rise at 0.2 ns while CLK is low,
and CLK rises at 0.5 ns. The delay is from CLK's 50 % rise to the rising output's 50 %. The outputs
must be right at the end, and an output that should stay low must stay under 0.1 x vdd.

The sweep pairs the keeper and cross-coupled lengths as (0.35, 0.35), (0.50, 0.50), (0.70, 0.70),
(1.00, 1.00) and (1.00, 0.50) um. Every pair is run with tree nfet widths of 0.42, 0.50 and 0.58 um
and precharge pfet widths of 0.42 and 0.55 um, which gives 30 points per corner.

## Results

Noise margin in % of vdd, float as the highest level of an output that should stay low (mV), follow
as the slowest output's time into the 10 % band after the swap (ps), precharge as the least CLK low
time (ps) and delay as the worst CLK-to-output delay (ps). In every row each of the six rails, as
the idle rail, reaches the worst noise margin, and the worst state that the run names in
`points.csv` leaves the attacked node's partner high.

tt, 1.80 V, 25 C:

| keeper L | cross L | tree W | precharge W | noise margin | float | follow | precharge | delay | every bench |
|---|---|---|---|---|---|---|---|---|---|
| 0.35 | 0.35 | 0.42 | 0.42 | 59.4 | 2.00 | 861 | 362 | 355 | yes |
| 0.35 | 0.35 | 0.42 | 0.55 | 59.4 | 2.38 | 864 | 341 | 357 | yes |
| 0.35 | 0.35 | 0.50 | 0.42 | 56.2 | 2.01 | 759 | 362 | 326 | yes |
| 0.35 | 0.35 | 0.50 | 0.55 | 56.2 | 2.39 | 762 | 341 | 327 | yes |
| 0.35 | 0.35 | 0.58 | 0.42 | 54.7 | 2.15 | 713 | 362 | 304 | yes |
| 0.35 | 0.35 | 0.58 | 0.55 | 54.7 | 2.40 | 717 | 341 | 305 | yes |
| 0.50 | 0.50 | 0.42 | 0.42 | 54.7 | 2.46 | 935 | 362 | 355 | yes |
| 0.50 | 0.50 | 0.42 | 0.55 | 54.7 | 2.93 | 939 | 341 | 357 | yes |
| 0.50 | 0.50 | 0.50 | 0.42 | 53.1 | 2.76 | 901 | 384 | 329 | yes |
| 0.50 | 0.50 | 0.50 | 0.55 | 53.1 | 2.94 | 904 | 341 | 330 | yes |
| 0.50 | 0.50 | 0.58 | 0.42 | 51.6 | 3.00 | 886 | 384 | 308 | yes |
| 0.50 | 0.50 | 0.58 | 0.55 | 51.6 | 2.94 | 889 | 362 | 309 | yes |
| 0.70 | 0.70 | 0.42 | 0.42 | 51.6 | 2.83 | 1199 | 384 | 367 | yes |
| 0.70 | 0.70 | 0.42 | 0.55 | 51.6 | 3.40 | 1204 | 362 | 369 | yes |
| 0.70 | 0.70 | 0.50 | 0.42 | 50.0 | 2.83 | 1188 | 384 | 341 | yes |
| 0.70 | 0.70 | 0.50 | 0.55 | 50.0 | 3.40 | 1192 | 362 | 343 | yes |
| 0.70 | 0.70 | 0.58 | 0.42 | 50.0 | 2.85 | 1189 | 406 | 320 | yes |
| 0.70 | 0.70 | 0.58 | 0.55 | 50.0 | 3.40 | 1193 | 362 | 322 | yes |
| 1.00 | 1.00 | 0.42 | 0.42 | 50.0 | 3.42 | 1708 | 406 | 394 | yes |
| 1.00 | 1.00 | 0.42 | 0.55 | 50.0 | 3.87 | 1714 | 384 | 396 | yes |
| 1.00 | 1.00 | 0.50 | 0.42 | 48.4 | 3.36 | 1713 | 406 | 366 | yes |
| 1.00 | 1.00 | 0.50 | 0.55 | 48.4 | 3.86 | 1720 | 384 | 368 | yes |
| 1.00 | 1.00 | 0.58 | 0.42 | 46.9 | 3.17 | 1727 | 428 | 344 | yes |
| 1.00 | 1.00 | 0.58 | 0.55 | 46.9 | 3.85 | 1733 | 384 | 345 | yes |
| 1.00 | 0.50 | 0.42 | 0.42 | 50.0 | 3.52 | 934 | 384 | 366 | yes |
| 1.00 | 0.50 | 0.42 | 0.55 | 50.0 | 4.22 | 939 | 362 | 368 | yes |
| 1.00 | 0.50 | 0.50 | 0.42 | 48.4 | 3.51 | 908 | 384 | 342 | yes |
| 1.00 | 0.50 | 0.50 | 0.55 | 48.4 | 4.21 | 911 | 362 | 344 | yes |
| 1.00 | 0.50 | 0.58 | 0.42 | 46.9 | 3.50 | 898 | 384 | 323 | yes |
| 1.00 | 0.50 | 0.58 | 0.55 | 46.9 | 4.20 | 902 | 362 | 325 | yes |

ss, 1.60 V, 100 C:

| keeper L | cross L | tree W | precharge W | noise margin | float | follow | precharge | delay | every bench |
|---|---|---|---|---|---|---|---|---|---|
| 0.35 | 0.35 | 0.42 | 0.42 | 67.2 | 2.71 | fails | 516 | 628 | no |
| 0.35 | 0.35 | 0.42 | 0.55 | 67.2 | 3.24 | fails | 472 | 631 | no |
| 0.35 | 0.35 | 0.50 | 0.42 | 62.5 | 2.71 | 1445 | 516 | 534 | yes |
| 0.35 | 0.35 | 0.50 | 0.55 | 62.5 | 3.24 | 1449 | 472 | 536 | yes |
| 0.35 | 0.35 | 0.58 | 0.42 | 60.9 | 2.71 | 1187 | 538 | 486 | yes |
| 0.35 | 0.35 | 0.58 | 0.55 | 60.9 | 3.25 | 1191 | 494 | 489 | yes |
| 0.50 | 0.50 | 0.42 | 0.42 | 62.5 | 3.23 | 1695 | 538 | 605 | yes |
| 0.50 | 0.50 | 0.42 | 0.55 | 62.5 | 3.88 | 1701 | 494 | 608 | yes |
| 0.50 | 0.50 | 0.50 | 0.42 | 59.4 | 3.22 | 1441 | 538 | 527 | yes |
| 0.50 | 0.50 | 0.50 | 0.55 | 59.4 | 3.87 | 1447 | 494 | 529 | yes |
| 0.50 | 0.50 | 0.58 | 0.42 | 56.2 | 3.21 | 1383 | 538 | 485 | yes |
| 0.50 | 0.50 | 0.58 | 0.55 | 56.2 | 3.86 | 1388 | 494 | 488 | yes |
| 0.70 | 0.70 | 0.42 | 0.42 | 59.4 | 3.60 | 1951 | 559 | 612 | yes |
| 0.70 | 0.70 | 0.42 | 0.55 | 59.4 | 4.46 | 1960 | 494 | 616 | yes |
| 0.70 | 0.70 | 0.50 | 0.42 | 56.2 | 3.58 | 1872 | 559 | 539 | yes |
| 0.70 | 0.70 | 0.50 | 0.55 | 56.2 | 4.46 | 1881 | 516 | 543 | yes |
| 0.70 | 0.70 | 0.58 | 0.42 | 53.1 | 3.58 | 1866 | 559 | 500 | yes |
| 0.70 | 0.70 | 0.58 | 0.55 | 53.1 | 4.47 | 1873 | 516 | 502 | yes |
| 1.00 | 1.00 | 0.42 | 0.42 | 56.2 | 4.37 | 2840 | 581 | 647 | yes |
| 1.00 | 1.00 | 0.42 | 0.55 | 56.2 | 5.47 | 2850 | 538 | 651 | yes |
| 1.00 | 1.00 | 0.50 | 0.42 | 53.1 | 4.36 | 2824 | 581 | 573 | yes |
| 1.00 | 1.00 | 0.50 | 0.55 | 53.1 | 5.46 | 2834 | 538 | 577 | yes |
| 1.00 | 1.00 | 0.58 | 0.42 | 51.6 | 4.36 | 2856 | 603 | 532 | yes |
| 1.00 | 1.00 | 0.58 | 0.55 | 51.6 | 5.46 | 2866 | 538 | 535 | yes |
| 1.00 | 0.50 | 0.42 | 0.42 | 56.2 | 4.74 | 1573 | 538 | 599 | yes |
| 1.00 | 0.50 | 0.42 | 0.55 | 56.2 | 5.90 | 1580 | 494 | 603 | yes |
| 1.00 | 0.50 | 0.50 | 0.42 | 53.1 | 4.73 | 1425 | 559 | 535 | yes |
| 1.00 | 0.50 | 0.50 | 0.55 | 53.1 | 5.89 | 1431 | 516 | 538 | yes |
| 1.00 | 0.50 | 0.58 | 0.42 | 51.6 | 4.72 | 1387 | 559 | 499 | yes |
| 1.00 | 0.50 | 0.58 | 0.55 | 51.6 | 5.88 | 1392 | 516 | 502 | yes |

Static evaluation fails at ss at the two points with 0.35 um lengths and 0.42 um tree nfets: the
tree that now conducts does not pull its node down against the keeper and the cross-coupled pfet,
so an output stays at its old level. With 0.50 um tree nfets the same lengths pass.

## Choice: keeper and cross-coupled L 0.50, tree nfets 0.58, precharge pfets 0.42

The rule, applied by `run.py`: among the points that meet every bench at both corners, the one with
the smallest worst evaluation delay at ss wins, then the one with the smallest at tt, then the
smallest gate area. 28 of the 30 points qualify. The fastest at ss are:

| keeper L | cross L | tree W | precharge W | ss delay | tt delay | gate area (um^2) |
|---|---|---|---|---|---|---|
| 0.50 | 0.50 | 0.58 | 0.42 | 485 | 308 | 5.202 |
| 0.35 | 0.35 | 0.58 | 0.42 | 486 | 304 | 4.698 |
| 0.50 | 0.50 | 0.58 | 0.55 | 488 | 309 | 5.280 |
| 0.35 | 0.35 | 0.58 | 0.55 | 489 | 305 | 4.776 |
| 1.00 | 0.50 | 0.58 | 0.42 | 499 | 323 | 6.042 |
| 0.70 | 0.70 | 0.58 | 0.42 | 500 | 320 | 5.874 |

- At the chosen point the worst delay is that of S and S_N, 308 ps at tt and 485 ps at ss, against
  154 ps and 239 ps for the carry outputs, because the sum trees wait for the carry.
- The tree width sets most of the delay. With 0.50 um keeper and cross-coupled lengths and 0.42 um
  precharge pfets, the ss delay is 605 ps at 0.42 um, 527 ps at 0.50 um and 485 ps at 0.58 um, the
  widest single finger.
- With 0.58 um tree nfets and 0.42 um precharge pfets, the ss delay is 486, 485, 500 and 532 ps at
  lengths of 0.35, 0.50, 0.70 and 1.00 um. The cross-coupled length counts for more than the
  keeper's: a 1.00 um keeper with a 0.50 um cross-coupled pfet gives 499 ps.
- The 0.35 um lengths are 4 ps faster at tt and 1 ps slower at ss, and with 0.42 um trees they fail
  static evaluation at ss. The chosen 0.50 um lengths pass static evaluation at every tree width.
- The 0.55 um precharge pfet shortens the least CLK low time at ss from 538 ps to 494 ps, at a cost
  of 3 ps of evaluation delay at ss. No limit is placed on the precharge width, so the rule keeps
  0.42 um. Where the cycle's low phase is the tighter limit, 0.50 / 0.50 / 0.58 / 0.55 is the next
  point and meets every bench.

Figures of the chosen point. Margins in V and in % of vdd, for each idle rail with the attacked
node's partner high and low (the worst state of each is named by the other pairs, - for both low):

| corner | idle rail | partner high: state | margin | % | partner low: state | margin | % |
|---|---|---|---|---|---|---|---|
| tt | A | B=- CI=0 | 0.928 | 51.6 | B=0 CI=0 | 1.097 | 60.9 |
| tt | A_N | B=- CI=1 | 0.928 | 51.6 | B=1 CI=1 | 1.097 | 60.9 |
| tt | B | A=- CI=0 | 0.928 | 51.6 | A=0 CI=0 | 1.097 | 60.9 |
| tt | B_N | A=- CI=1 | 0.928 | 51.6 | A=0 CI=1 | 1.097 | 60.9 |
| tt | CI | A=- B=0 | 0.928 | 51.6 | A=1 B=1 | 1.069 | 59.4 |
| tt | CI_N | A=- B=0 | 0.928 | 51.6 | A=0 B=0 | 1.069 | 59.4 |
| ss | A | B=- CI=0 | 0.900 | 56.2 | B=0 CI=0 | 1.050 | 65.6 |
| ss | A_N | B=- CI=1 | 0.900 | 56.2 | B=1 CI=1 | 1.050 | 65.6 |
| ss | B | A=- CI=0 | 0.900 | 56.2 | A=0 CI=0 | 1.050 | 65.6 |
| ss | B_N | A=- CI=1 | 0.900 | 56.2 | A=0 CI=1 | 1.050 | 65.6 |
| ss | CI | A=- B=0 | 0.900 | 56.2 | A=1 B=1 | 1.025 | 64.1 |
| ss | CI_N | A=- B=0 | 0.900 | 56.2 | A=0 B=0 | 1.025 | 64.1 |

| corner | float: highest low output (mV) | float: lowest high node at 100 ns, at the end (V) | static: settled error (mV) | static: slowest 50 % (ps) | static: slowest into the band (ps) | precharge from 000, 111 (ps) | delay CO, CO_N, S, S_N (ps) |
|---|---|---|---|---|---|---|---|
| tt | 3.00 | 1.8000, 1.7998 | 0.010 | 832 | 886 | 384, 384 | 154, 154, 308, 308 |
| ss | 3.21 | 1.5998, 1.5997 | 0.010 | 1303 | 1383 | 538, 538 | 239, 239, 485, 485 |

The slowest output in static evaluation is S after the swap from 001, at both corners.

## Sizes in cells/drd_fa_1.spice

The cell holds the chosen point: tree and foot nfets w=0.58 (the foot as two fingers), keepers and
cross-coupled pfets 0.42/0.50, precharge pfets 0.42/0.15, and output inverters of a 0.55 um nfet
and a pfet of two 0.42 um fingers.

## Not run

- No layout or extraction. The schematic has no AD/AS/PD/PS, so junction and wiring capacitance
  are missing, and the dynamic nodes and the stack nodes carry more of both in the drawn cell.
  Charge sharing between a node and its stack is therefore understated.
- Corners other than tt and ss, other loads and slews, and mismatch or Monte Carlo were not run.
  Leakage at a fast, hot corner matters most to the floating pair and was not simulated.
- The noise is a DC level on an ideal source, held for the whole 4.4 ns run in the margin search
  and for 5 ns in the floating pair. Pulses, noise on two rails at once and a driver's output
  resistance were not simulated.
- In static evaluation every pair swaps at once. Pairs that swap one after another, or that pass
  through both low, were not simulated.
- The widths of the keepers, the cross-coupled pfets and the output inverters were not swept.
