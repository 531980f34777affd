# cpl_xor2_1 sizing study

Picks the transistor widths of `cpl_xor2_1`, the complementary pass-transistor XOR/XNOR, by
simulating its schematic in ngspice on the kit's SKY130 models. The kit's
`sky130_fd_sc_hd__xor2_1` is simulated in the same bench for reference. The chosen widths are the
ones in `cells/cpl_xor2_1.spice`.

## The cell

Four pass nfets steer the A pair onto two pass nodes under control of the B pair. Node q carries A
while B is low (XN0, gated by B_N) and A_N while B is high (XN1), so q = A^B. Node q_n carries the
other rail of the pair (XN2, XN3). An nfet passes a high level only up to vdd less its threshold,
so the cross-coupled pfets XP0 and XP1 pull the high pass node the rest of the way to VPWR once the
other node has fallen. The output inverters therefore see full rail levels and draw only leakage at
rest. X is driven from q_n and X_N from q. All devices are nfet_01v8 or pfet_01v8 at L = 0.15 um.

| instance | device | drain | gate | source | width (um) | role |
|---|---|---|---|---|---|---|
| XN0 | nfet_01v8 | q | B_N | A | 0.42 | passes A to q |
| XN1 | nfet_01v8 | q | B | A_N | 0.42 | passes A_N to q |
| XN2 | nfet_01v8 | q_n | B_N | A_N | 0.42 | passes A_N to q_n |
| XN3 | nfet_01v8 | q_n | B | A | 0.42 | passes A to q_n |
| XP0 | pfet_01v8 | q | q_n | VPWR | 0.675 | restores the high level of q |
| XP1 | pfet_01v8 | q_n | q | VPWR | 0.675 | restores the high level of q_n |
| XN4 | nfet_01v8 | X | q_n | VGND | 0.50 | output inverter of X |
| XP2 | pfet_01v8 | X | q_n | VPWR | 2 x 0.42 | output inverter of X |
| XN5 | nfet_01v8 | X_N | q | VGND | 0.50 | output inverter of X_N |
| XP3 | pfet_01v8 | X_N | q | VPWR | 2 x 0.42 | output inverter of X_N |

Every gate column holds one finger of each type (six nfets, and two plus two times two pfets), so
the cell is six columns wide at every point of the sweep below.

## What was run

    python3 studies/cpl_xor2_1_sizing/run.py        # from the top of the work tree; over 40 minutes

`run.py` (standard library only) first writes the model decks `build/models/tt.spice` and `ss.spice`
with `.venv/bin/python -m targe.cli models tt ss` (PYTHONPATH=src), and stops if the project's
`.venv` is missing. It then runs `ngspice -b tt.spice` and `ngspice -b ss.spice` as two processes
at once, in this folder so that `.spiceinit` is read. For every point that meets the conditions of
the choice below at both corners, it then asks the retargeter for that point's t7 plan
(`targe.retarget.plan` against `templates/t7.toml`, in the project's environment) and runs
`tt_t7.spice` and `ss_t7.spice` on the planned widths and models. Everything it writes goes to
`build/studies/cpl_xor2_1_sizing/`: the logs, `sweep.csv`, `summary.md`, and the t7 runs' schematic
and widths (`t7_cell.spice`, `t7_lists.spice`). It stops on a non-zero exit, on any log line with
"error", "failed" or "no such", on a missing point or measurement, or on a width off the 5 nm grid.

Bounds are read from the project instead of restated: the grid and the finger floors from
`rules/sky130.toml`, the single-finger limits from the N and P bands of `templates/t8.toml`
(0.65 um and 0.675 um), the settling band from `[char] settle_pct` of `spec/spec.toml` (1 % of
vdd), and the t7 skew margin from its `[retarget] skew_margin_ps` (2.0 ps).

No run of this driver as committed has finished: the last one was still running after 40 minutes
when the folder was committed, so this page records no figures. The widths in
`cells/cpl_xor2_1.spice` were chosen from runs of earlier versions of the driver during the sizing,
whose figures were not kept. The extracted cell's own figures are sign-off's and the
characteriser's (its skew misses the 10 % limit at ss, a row of signoff/pending).

| file | what it holds |
|---|---|
| `cpl_xor2_1.spice` | the study's schematic: the ten devices with the widths as parameters wpass, wx, wn, and the output pfet as mp fingers of wpf |
| `bench.spice` | the bench: the two input pairs, the cell with its loads on its own supply, and the kit's xor2_1 with its loads on another |
| `lists.spice` | the fixed lists of widths of the sweep |
| `sweep.spice` | the `.control` block: the kit reference, then per point the states at rest and the eight input edges, one echoed line each |
| `tt.spice`, `ss.spice` | the corner decks: `.include ../../build/models/tt.spice` (or `ss`), temperature, vdd |
| `tt_t7.spice`, `ss_t7.spice` | the same corners on the t7 plan of one point, from the files that `run.py` writes |
| `.spiceinit` | `ngbehavior=hsa` and `ng_nomodcheck`, as the kit's `combined/spinit` asks, and `num_threads=1` |
| `run.py` | the driver above |

## Bench

- Corners: tt at 1.80 V, 25 C and ss at 1.60 V, 100 C.
- Inputs: one ideal straight ramp per pair, 0 to vdd in 83.333 ps (20-80 % = 50.0 ps, measured).
  The complement rail is an ideal source of vdd less the ramp, so A rises as A_N falls and both
  cross vdd/2 at the same instant. The legal states are therefore the only ones the cell sees.
- Sequence: eight edges 1 ns apart from 0.5 ns, `.tran 1p 8.5n 0 1p`. Each pair switches both
  ways with the other pair held at 0 and at 1, and every legal state is visited:

  | edge | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
  |---|---|---|---|---|---|---|---|---|
  | pair | A rises | B rises | A falls | B falls | B rises | A rises | B falls | A falls |
  | other pair | B = 0 | A = 1 | B = 1 | A = 0 | A = 0 | B = 1 | A = 1 | B = 0 |
  | X | rises | falls | rises | falls | rises | falls | rises | falls |

- Load: X and X_N each drive four of the kit's `sky130_fd_sc_hd__inv_1` (outputs open); the
  equivalent capacitor is the charge through a 0 V source over an edge, over vdd.
- Delays: 50 % of the switching pair's true rail (A or B) to 50 % of the output. The skew of an
  edge is |d(X) - d(X_N)| over the mean of the two. The rise/fall ratio is taken per output and per
  arc (the pair that switches and the other pair's value): the rise delay over the fall delay.
- Settling: 10 ps before the next edge, X, X_N and both pass nodes must be within 1 % of vdd of
  their rails, and so must X and X_N at the operating points below.
- Rest: a DC sweep of the two ramp sources over 0 and vdd gives the four legal states. Reported are
  the level of the high pass node, the current of the cell's own supply, and that current plus the
  current delivered by the input rails at vdd ("with the rails").
- Input capacitance: the charge into a rail over the 1 ns after each edge that switches it, over
  vdd, averaged over its four edges. The A rails charge a pass node and the gates on it through
  the pass nfets, and the B rails drive only the pass gates.
- Sweep: pass nfets wpass in {0.42, 0.50, 0.58}, cross-coupled pfets wx in {0.42, 0.55, 0.675},
  inverter nfet wn in {0.42, 0.46, 0.50, 0.54, 0.585}, and the inverter pfet as one finger of
  {0.55, 0.60, 0.675} or two fingers of {0.42, 0.46, 0.50}. This gives 270 points per corner.
  Every nfet is within the t7 N band (0.585 um) as well as the t8 one, so no nfet finger has to
  shrink in t7. Every pfet finger fits the t8 P band.
- Reference: the kit's `sky130_fd_sc_hd__xor2_1` (nfet_01v8 0.65, pfet_01v8_hvt 1.00, from
  `libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`) on its own supply, driven from the true
  rails A and B alone, X loaded with four kit inv_1 as above.

## Not run

- A complete run of the committed driver, and so every figure of the sweep, the choice and the t7
  plan (signoff/pending, plan:study:cpl_xor2_1_sizing).
- No layout or extraction. The schematic has no AD/AS/PD/PS, so junction and wiring capacitance
  are missing, and the pass nodes carry more of both in the drawn cell. Sign-off's skew bench and
  the characteriser measure the extracted cells.
- The t7 figures are of the planned schematic, not of the refolded layout.
- Corners other than tt and ss, other input slews and loads, and mismatch or Monte Carlo were not
  run.
- The input rails are ideal sources. A real driver's output resistance adds to the pass path, which
  the A rails drive, and was not modelled.
- Both pairs switching on the same edge (legal, because each pair stays complementary) and pairs
  whose rails do not cross together were not simulated.
- Nothing here checks drawing rules. The fit test is only the band arithmetic stated above.
