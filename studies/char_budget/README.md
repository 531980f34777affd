# Characterisation budget study

Measures what one characterisation point costs in ngspice and how far the transient's time-step
cap can be loosened before delays and slews move. Two netlists are simulated in the deck style of
`src/targe/char/deck.py`: the extracted `targe_t8__inv_1` and `drd_fa_proxy.spice`, a dual-rail
domino full adder that stands in for drd_fa_1 until that cell is drawn.

## Full adder proxy

`drd_fa_proxy` (ports A A_N B B_N CI CI_N CLK S S_N CO CO_N VGND VNB VPB VPWR) has 39 transistors.
While CLK is low every dynamic node is precharged high, so all four outputs are low. When CLK
rises, the tree of the asserted output of each pair discharges its node through the clocked foot,
and that node's inverter drives the output high.

| group | devices | device | W (um) | L (um) |
|---|---|---|---|---|
| foot, shared by both trees | 1 | nfet_01v8 | 1.20 | 0.15 |
| sum tree (S, S_N) | 10 | nfet_01v8 | 0.84 | 0.15 |
| carry tree (CO, CO_N) | 8 | nfet_01v8 | 0.84 | 0.15 |
| precharge, one per dynamic node | 4 | pfet_01v8 | 0.60 | 0.15 |
| cross-coupled, two per pair | 4 | pfet_01v8 | 0.42 | 0.15 |
| keeper, gate on the node's own output | 4 | pfet_01v8 | 0.42 | 0.50 |
| output inverter | 4 + 4 | pfet_01v8, nfet_01v8 | 1.00, 0.50 | 0.15 |

Both trees are decision diagrams with A next to the foot. In the sum tree, 2 A devices and 4 B
devices form A^B and its complement, and 4 CI devices steer them to the two sum nodes. In the carry
tree, the two branches in which B differs from A meet at one node (`c_m`) that CI steers, so 8
devices serve CO and CO_N. The trees share only the foot. Sharing the A devices too would leave a
sneak path: with A = B = CI = 1, `dyn_s_n` would discharge through `s_x1`, the shared A = 0 node,
`c_m`, `dyn_co` and the shared A = 1 node. The 20 devices around the four dynamic nodes and these
18 tree devices set the count.

Wiring is estimated from the extracted t8 inv_1. The Cw capacitors on its Y net add up to
0.2125 fF over three drains, and those on A to 0.3949 fF over three gates. Every internal and output
net of the proxy therefore has a capacitor to VGND of 0.0708 fF per source or drain and 0.1316 fF
per gate on it, from 0.21 fF (three diffusions) to 0.75 fF (a dynamic node, with five diffusions and
three gates). Every source and drain is taken as its own contacted region 0.265 um long, as inv_1's
unshared diffusions are. AD = AS = 0.265 W and PD = PS = 2 (W + 0.265), in um² and um as Magic
writes them. This overstates the junctions where a layout shares diffusion in a stack.

The function is checked at tt and ss in one transient of eight 2 ns cycles, one per code of A, B and
CI. The inputs change 0.2 ns into a cycle while CLK is low, CLK rises at 1.0 ns and falls at 1.95 ns
with 50 ps edges, and each output carries 5 fF. At the end of every precharge all four outputs were
below 0.1 mV. At the end of every evaluation S = A^B^CI, CO = maj(A, B, CI), and S_N and CO_N were
their complements, each at its rail to three decimals of a volt.

## What was run

    python3 studies/char_budget/run.py --cores 6,7    # from the top of the work tree; about 30 min

`run.py` (standard library only) first writes the model decks with `.venv/bin/python -m targe.cli
models tt ss` (PYTHONPATH=src). It writes one folder per ngspice session under
`build/studies/char_budget/sessions/` (`deck.sp`, `.spiceinit`, `run.log`) and, beside them,
`sessions.csv`, `points.csv`, `steps.csv`, `grid_errors.csv` and `summary.md`. Each session is
`taskset -c N ngspice -b deck.sp`, at most two at once and each on its own core. It stops on a
non-zero exit, on a log line that reports a failure, on a missing measurement and on a wrong output
in the function check.

| file | what it holds |
|---|---|
| `run.py` | the driver above, which also writes every deck |
| `drd_fa_proxy.spice` | the proxy's subcircuit |
| `plan_cells.toml` | the twelve cells as the characteriser will see them, read by `tests/test_budget.py` and not by this study |

The run recorded here used ngspice-45 at commit d98df5e with uncommitted changes, on 8 cores (Intel
Xeon Processor @ 2.00 GHz) with the sessions on cores 6 and 7. Other work ran on the machine at the
same time (load average 1.4 to 2.7), and the same grid decks in an earlier run took times within
7 % of these. It read `spec/spec.toml` [char] as committed at d98df5e (the 7 x 7 grid, settle_ns =
2.0, settle_ns_per_pf = 60). A new run reads whatever that file then holds.

## Points

Each point is one transient of the related input: a straight ramp (20-80 % = slew, so rail to rail
in slew / 0.6) rising at 50 ps, held for tw = settle_ns + settle_ns_per_pf x load, falling, and held
for tw again. One `.control` loop runs alterparam, reset, tran, the measurements and `destroy all`
for each point. On each edge a point measures the 50 % delay, the 20-80 % slew, the output at both
ends of its window, the input's charge and the charges of VPWR and VPB.

| netlist | related input | held inputs | measured outputs | loaded outputs |
|---|---|---|---|---|
| inv_1, `build/extracted/targe_t8__inv_1.spice` | A | none | Y | Y |
| proxy | CLK | A = 1, B = 1, CI = 0 and complements | S_N (four-high stack), CO (three-high) | all four, same load |

Every measured output must end each window within 1 % of vdd of its rail, and the proxy's S and CO_N
must stay below 10 % of vdd. No point failed either check. Seconds a point = (session wall time -
model load) / points, where the model load is the median of three sessions that only find an
operating point of the same netlist. The 5 x 5 grid takes the 1st, 3rd, 4th, 5th and 7th index
values of each axis.

## Seconds a point

Today's cap, min(max(ramp/50, 0.5 ps), 5 ps):

| netlist | grid | tt session (s) | tt s/point | ss session (s) | ss s/point |
|---|---|---|---|---|---|
| inv_1 | 7 x 7 | 11.40 | 0.229 | 10.74 | 0.215 |
| proxy | 7 x 7 | 88.24 | 1.795 | 97.28 | 1.979 |
| proxy | 5 x 5 | 46.81 | 1.861 | 46.33 | 1.841 |

| model load, operating point | tt (s) | ss (s) |
|---|---|---|
| inv_1 | 0.183 | 0.181 |
| proxy | 0.290 | 0.303 |

A proxy point costs about eight inv_1 points. Both netlists take a mean of 4993 time steps a point
on the 7 x 7 grid at both corners, so the cap and the settle windows set the step count, not the
circuit. CPU time is within 1 % of wall time in every grid session.

## Time-step cap

tstep is tmax / 4 in every case. "no tmax" and "no cap" use today's tstep.

| cap | tmax |
|---|---|
| reference | min(ramp/200, 0.2 ps) |
| today | min(max(ramp/50, 0.5 ps), 5 ps) |
| ramp/20, ramp/10, ramp/5 | ramp/N, without floor or ceiling |
| no tmax | none: `tran tstep tstop` |
| no cap | none, with `set nostepsizelimit` |
| ramp/N in 0.5-5 ps | min(max(ramp/N, 0.5 ps), 5 ps) |
| 5 ps | 5 ps |

Note that without tmax ngspice-45 still limits the step to tstep (`traninit.c`), so "no tmax" is
four times tighter than today. Only `set nostepsizelimit` leaves the step to ngspice's own control,
bounded by (tstop - tstart) / 50.

Errors are taken against the reference at the grid's four corners and its middle (0.1225 ns,
0.00707 pF), both netlists, tt and ss. Share is the error over sign-off's tolerance (5 % or 2 ps,
the larger), and a cap passes at 25 %. The s/point columns are the same five-point sessions.

| cap | worst share | error there | at | passes | steps, 20 points | inv_1 tt | inv_1 ss | proxy tt | proxy ss |
|---|---|---|---|---|---|---|---|---|---|
| reference | | | | | 1680812 | 3.778 | 3.884 | 29.638 | 24.583 |
| today | 11.6 % | 0.291 ps, 0.58 % | proxy tt, S_N rise slew, 1.5 ns, 0.0005 pF | yes | 191592 | 0.432 | 0.416 | 3.936 | 3.424 |
| ramp/20 | 3557 % | 89.4 ps, 178 % | as today | no | 100612 | 0.253 | 0.238 | 2.093 | 2.680 |
| ramp/10 | 4893 % | 123.0 ps, 245 % | as today | no | 50532 | 0.150 | 0.140 | 1.122 | 1.516 |
| ramp/5 | 10627 % | 267.2 ps, 531 % | as today | no | 25509 | 0.087 | 0.100 | 0.591 | 0.520 |
| no tmax | 1.4 % | 0.039 ps, 0.07 % | proxy tt, CO fall slew, 1.5 ns, 0.0005 pF | yes | 765032 | 1.659 | 1.789 | 14.137 | 12.853 |
| no cap | 5696 % | 143.2 ps, 285 % | as today | no | 1668 | 0.030 | 0.034 | 0.061 | 0.128 |
| ramp/20 in 0.5-5 ps | 11.6 % | 0.291 ps, 0.58 % | as today | yes | 125912 | 0.321 | 0.321 | 2.008 | 2.173 |
| ramp/10 in 0.5-5 ps | 11.6 % | 0.291 ps, 0.58 % | as today | yes | 77368 | 0.194 | 0.216 | 1.321 | 1.619 |
| ramp/5 in 0.5-5 ps | 14.1 % | 0.282 ps, 2.99 % | inv_1 tt, Y fall slew, 0.01 ns, 0.0005 pF | yes | 53088 | 0.131 | 0.159 | 1.026 | 1.081 |
| 5 ps | 19.4 % | 0.389 ps, 3.25 % | inv_1 tt, Y rise slew, 0.01 ns, 0.0005 pF | yes | 44992 | 0.132 | 0.118 | 0.722 | 1.060 |

The caps without a ceiling fail at a slow input into a small load. There the output's 20-80 %
time is 50 ps (proxy) to 150 ps (inv_1), while a cap that follows the 2.5 ns input ramp is 125 ps
or more. Today's 5 ps ceiling is what holds those points.

Today's cap and every cap that passed with fewer steps were then run over the whole 7 x 7 grid of
both netlists at tt and ss, against the reference over the same grids:

| cap | worst share | error there | at | passes | steps, 196 points |
|---|---|---|---|---|---|
| today | 15.8 % | 0.317 ps, 0.98 % | inv_1 tt, Y rise slew, 0.1225 ns, 0.0005 pF | yes | 978720 |
| ramp/20 in 0.5-5 ps | 20.6 % | 0.412 ps, 1.27 % | inv_1 tt, Y rise slew, 0.1225 ns, 0.0005 pF | yes | 591144 |
| ramp/10 in 0.5-5 ps | 32.0 % | 0.640 ps, 3.14 % | inv_1 tt, Y rise slew, 0.0531 ns, 0.0005 pF | no | 417060 |
| ramp/5 in 0.5-5 ps | 32.0 % | 0.640 ps, 3.14 % | as ramp/10 | no | 346468 |
| 5 ps | 32.0 % | 0.640 ps, 3.14 % | as ramp/10 | no | 326848 |

At 0.0531 ns and 0.0005 pF, inv_1's output rises (20-80 %) in 20 ps, and a 5 ps step there costs
0.64 ps of slew. The five points alone do not find this.

## Recommendation

The loosest cap that stays within a quarter of sign-off's tolerance at every point measured is
tmax = min(max(ramp/20, 0.5 ps), 5 ps), with tstep = tmax / 4. It keeps today's floor and ceiling and
changes only the divisor, so it gains only at the four fastest slews (up to 0.1225 ns), where
ramp/50 is below 5 ps. Its margin is small (20.6 % against 25 %), and it should be checked again on
the drawn drd_fa_1.

| netlist | grid | corner | today (s/point) | recommended (s/point) | saving | fewer steps | largest change from today (ps) |
|---|---|---|---|---|---|---|---|
| inv_1 | 7 x 7 | tt | 0.229 | 0.196 | 14 % | 40 % | 0.300 |
| inv_1 | 7 x 7 | ss | 0.215 | 0.144 | 33 % | 40 % | 0.276 |
| proxy | 7 x 7 | tt | 1.795 | 1.260 | 30 % | 40 % | 0.206 |
| proxy | 7 x 7 | ss | 1.979 | 1.231 | 38 % | 40 % | 0.180 |
| proxy | 5 x 5 | tt | 1.861 | 1.113 | 40 % | 35 % | 0.195 |
| proxy | 5 x 5 | ss | 1.841 | 1.187 | 36 % | 35 % | 0.180 |

The step counts do not depend on the machine. The time savings spread more widely around them,
and the cause of that spread was not traced.

## Not run

- drd_fa_1 itself, and any layout of the proxy. Its widths, wiring and junctions are estimates.
- The ff corner, other held codes of the proxy, and the setup, hold and pulse-width searches.
- A whole-grid reference at a 5 x 5 grid of its own. Its 25 points are among the 7 x 7 ones.
- A run on two cores of a machine with no other load.
