# inv_1 sizing study

Picks the transistor widths of the static inverter `inv_1` (one nfet_01v8 finger, one pfet_01v8
finger, L = 0.15 um) by simulating its schematic in ngspice on the kit's SKY130 models.

## What was run

    python3 studies/inv_1_sizing/run.py        # from the top of the work tree; about 40 s

`run.py` (standard library only) first writes the model decks `build/models/tt.spice` and `ss.spice`
with `.venv/bin/python -m targe.cli models tt ss` (PYTHONPATH=src), and stops if the project's
`.venv` is missing. It then runs `ngspice -b tt.spice`, then `ngspice -b ss.spice`, one
process at a time, in this folder so that `.spiceinit` is read. It writes `tt.log`, `ss.log`,
`sweep.csv` and `summary.md` to `build/studies/inv_1_sizing/`. It stops on a non-zero exit, on any
log line with "error", "failed" or "no such", on a missing point, or on a width off the 5 nm grid.
It reads its bounds from the project instead of restating them: the grid and the finger floors from
`rules/sky130.toml` (`[grid]`, `[finger] nfet_01v8_min`, `pfet_min`), and the single-finger limits
from the N and P diffusion bands of `templates/t8.toml` (0.65 um and 1.00 um).

The figures below are from the first run, with ngspice-45 and the kit sky130A under /opt/pdk,
before the work tree's first commit (this study, `rules/sky130.toml` and `templates/t8.toml` were
untracked files). That run loaded the kit's combined library (`.lib .../combined/sky130.lib.spice
tt`), and the corner decks now include the model deck instead. Two later runs with ngspice-45 print
the same REF and RESULT lines to the last digit: one on the combined library at commit 31f5727, and
one on the model deck at commit d98df5e with uncommitted changes. Every figure below agrees with
the model-deck run at its printed precision, except the fits column, which the section on the P
band explains.

| file | what it holds |
|---|---|
| `inv_1.spice` | the study's schematic: `.subckt inv_1 A VGND VNB VPB VPWR Y` with parameters wn, wp (um) |
| `fo4.spice` | the bench: ramp input, inv_1 driving four identical inv_1, and the kit's inv_1 driving four of itself |
| `sweep.spice` | the `.control` block: the fixed lists of widths, the measurements, one echoed line per point |
| `tt.spice`, `ss.spice` | the corner decks: `.include ../../build/models/tt.spice` (or `ss`), temperature, vdd |
| `.spiceinit` | `ngbehavior=hsa` and `ng_nomodcheck`, as the kit's `combined/spinit` asks; `num_threads=1` |
| `run.py` | the driver above |

Bench (all plain SPICE, micrometres):
- Corners: tt at 1.80 V, 25 C; ss at 1.60 V, 100 C.
- Input: an ideal straight ramp, 0 to vdd in 83.333 ps (20-80 % = 50.0 ps, measured), rising at
  200 ps and falling at 1200 ps; `.tran 1p 2.2n 0 1p`. `set num_threads=1` is also in the
  `.control` block.
- Load: fan-out of 4, i.e. four inv_1 of the same wn, wp on the output, their own outputs open. The
  equivalent fixed capacitor is the charge through a 0 V source into the four loads over one
  output edge divided by vdd; the "FO4 load" column gives it.
- Delays: 50 % of the input to 50 % of the output. fall = output falling (input rising). ratio =
  rise / fall.
- Input capacitance: the charge into the cell's input over one whole input edge divided by vdd. The
  FO4 load is switching while this is measured, so gate-drain overlap counts as the cell sees it.
  Over a whole edge the rising and falling values are the same charge, so one number is given.
- Sweep: wn in {0.42, 0.52, 0.65}, and for each of these wp in {0.42, 0.50, 0.60, 0.70, 0.80, 0.90,
  1.00, 1.20, 1.40, 1.60, 1.80, 2.00}. This gives 36 points per corner. Points with wp above 1.00 do
  not fit the P band and are there only to locate the equal-delay width.
- Reference: the kit's `sky130_fd_sc_hd__inv_1` (nfet_01v8 0.65, pfet_01v8_hvt 1.00, from
  `libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`) in the same bench, driving four of itself.

## Sweep

Delays in ps, capacitances in fF, widths in um. fits = one finger of each type inside the t8 bands.

| wn | wp | fits | tt fall | tt rise | tt ratio | ss fall | ss rise | ss ratio | tt cin | tt FO4 load |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.420 | 0.420 | yes | 42.5 | 83.6 | 1.967 | 59.6 | 102.2 | 1.715 | 1.107 | 4.43 |
| 0.420 | 0.500 | yes | 44.7 | 77.6 | 1.734 | 63.5 | 93.2 | 1.468 | 1.206 | 4.82 |
| 0.420 | 0.600 | yes | 47.4 | 72.4 | 1.527 | 68.1 | 87.2 | 1.280 | 1.326 | 5.30 |
| 0.420 | 0.700 | yes | 50.0 | 68.7 | 1.374 | 72.3 | 81.9 | 1.132 | 1.444 | 5.78 |
| 0.420 | 0.800 | yes | 52.5 | 66.3 | 1.263 | 76.5 | 78.5 | 1.026 | 1.562 | 6.25 |
| 0.420 | 0.900 | yes | 55.0 | 64.8 | 1.178 | 80.6 | 76.2 | 0.945 | 1.678 | 6.71 |
| 0.420 | 1.000 | yes | 57.5 | 63.8 | 1.110 | 84.7 | 74.5 | 0.880 | 1.795 | 7.18 |
| 0.420 | 1.200 | no | 61.9 | 61.4 | 0.991 | 92.2 | 71.8 | 0.779 | 2.018 | 8.07 |
| 0.420 | 1.400 | no | 66.3 | 59.7 | 0.900 | 99.4 | 70.0 | 0.704 | 2.241 | 8.97 |
| 0.420 | 1.600 | no | 70.7 | 58.5 | 0.826 | 106.7 | 68.6 | 0.643 | 2.464 | 9.86 |
| 0.420 | 1.800 | no | 75.1 | 57.5 | 0.766 | 113.9 | 67.6 | 0.593 | 2.687 | 10.75 |
| 0.420 | 2.000 | no | 79.5 | 56.8 | 0.714 | 121.1 | 66.8 | 0.551 | 2.910 | 11.64 |
| 0.520 | 0.420 | yes | 41.0 | 92.0 | 2.244 | 54.5 | 112.7 | 2.068 | 1.259 | 5.03 |
| 0.520 | 0.500 | yes | 42.8 | 84.3 | 1.971 | 57.4 | 101.6 | 1.768 | 1.357 | 5.43 |
| 0.520 | 0.600 | yes | 44.9 | 77.8 | 1.731 | 60.9 | 94.0 | 1.543 | 1.477 | 5.91 |
| 0.520 | 0.700 | yes | 47.0 | 73.1 | 1.555 | 64.1 | 87.5 | 1.366 | 1.596 | 6.38 |
| 0.520 | 0.800 | yes | 49.1 | 70.3 | 1.433 | 67.2 | 83.4 | 1.241 | 1.713 | 6.85 |
| 0.520 | 0.900 | yes | 51.1 | 68.4 | 1.339 | 70.3 | 80.5 | 1.145 | 1.830 | 7.32 |
| 0.520 | 1.000 | yes | 53.1 | 67.1 | 1.264 | 73.4 | 78.4 | 1.068 | 1.946 | 7.78 |
| 0.520 | 1.200 | no | 56.7 | 64.0 | 1.130 | 79.0 | 75.0 | 0.949 | 2.170 | 8.68 |
| 0.520 | 1.400 | no | 60.2 | 61.9 | 1.029 | 84.5 | 72.7 | 0.861 | 2.393 | 9.57 |
| 0.520 | 1.600 | no | 63.8 | 60.4 | 0.947 | 89.9 | 71.0 | 0.790 | 2.616 | 10.46 |
| 0.520 | 1.800 | no | 67.4 | 59.3 | 0.880 | 95.4 | 69.7 | 0.731 | 2.838 | 11.35 |
| 0.520 | 2.000 | no | 70.9 | 58.4 | 0.823 | 100.8 | 68.7 | 0.681 | 3.061 | 12.24 |
| 0.650 | 0.420 | yes | 38.8 | 104.6 | 2.694 | 50.5 | 126.4 | 2.504 | 1.455 | 5.82 |
| 0.650 | 0.500 | yes | 40.3 | 93.7 | 2.324 | 52.7 | 112.6 | 2.135 | 1.553 | 6.21 |
| 0.650 | 0.600 | yes | 42.0 | 85.1 | 2.026 | 55.3 | 103.0 | 1.861 | 1.674 | 6.69 |
| 0.650 | 0.700 | yes | 43.6 | 79.2 | 1.815 | 57.7 | 95.0 | 1.644 | 1.792 | 7.17 |
| 0.650 | 0.800 | yes | 45.2 | 75.5 | 1.670 | 60.1 | 89.8 | 1.494 | 1.909 | 7.64 |
| 0.650 | 0.900 | yes | 46.8 | 73.0 | 1.562 | 62.5 | 86.1 | 1.379 | 2.026 | 8.10 |
| 0.650 | 1.000 | yes | 48.3 | 71.3 | 1.476 | 64.8 | 83.4 | 1.287 | 2.142 | 8.57 |
| 0.650 | 1.200 | no | 51.1 | 67.6 | 1.323 | 69.0 | 79.2 | 1.147 | 2.366 | 9.46 |
| 0.650 | 1.400 | no | 53.8 | 65.0 | 1.207 | 73.1 | 76.2 | 1.042 | 2.589 | 10.36 |
| 0.650 | 1.600 | no | 56.6 | 63.1 | 1.114 | 77.2 | 74.1 | 0.959 | 2.812 | 11.25 |
| 0.650 | 1.800 | no | 59.3 | 61.6 | 1.038 | 81.3 | 72.4 | 0.891 | 3.035 | 12.14 |
| 0.650 | 2.000 | no | 62.1 | 60.4 | 0.973 | 85.4 | 71.1 | 0.833 | 3.258 | 13.03 |

Equal-delay pfet at tt is linear interpolation between the two sweep points on either side of
ratio 1. It is rounded to 5 nm and was not simulated itself:

| wn | equal-delay wp at tt | fits 1.00 um | best that fits | tt ratio | ss ratio |
|---|---|---|---|---|---|
| 0.420 | 1.185 | no | 1.000 | 1.110 | 0.880 |
| 0.520 | 1.470 | no | 1.000 | 1.264 | 1.068 |
| 0.650 | 1.915 | no | 1.000 | 1.476 | 1.287 |

Kit reference in the same bench:

| corner | fall | rise | ratio | cin | FO4 load |
|---|---|---|---|---|---|
| tt | 45.0 | 92.4 | 2.053 | 2.056 | 8.23 |
| ss | 60.2 | 114.4 | 1.902 | 2.005 | 8.02 |

## Since this run: the P band of t8 and two pfet fingers

The sweep above was run against a t8 P band of 1.00 um (hd's). The t8 template has since ended its
P band at 2.16 um, below a full-width hvtp stripe that keeps t8 cells clean beside hd cells in
flipped rows (design review table, R12), so one pfet finger is now at most 0.675 um. The chosen pfet of
1.00 um in all is therefore drawn as two fingers of 0.50 um (m = 2 in cells/inv_1.spice); the
schematic simulated here, one 1.00 um device, is the same width. `run.py` reads the bands from
templates/t8.toml, so a new run marks the single-finger points above 0.675 um as not fitting; it
was not run again after the change, and the rise/fall figures below are for the single 1.00 um
device. The characteriser measures the drawn, extracted cell.

## Choice: nfet 0.42 um, pfet 1.00 um

- At every nfet width tried, the equal-delay pfet (2.8 to 2.9 times wn at tt) is wider than the
  1.00 um P band. So wp is 1.00 um, the widest single finger that fits, and equal rise and fall at tt
  within a few percent cannot be reached in this template.
- With wp held at 1.00 um, a wider nfet only speeds up fall, which is already the faster edge at
  tt. It also raises the input capacitance and moves the ratio away from 1: 1.110 at 0.42,
  1.264 at 0.52, 1.476 at 0.65. So the nfet takes the nfet_01v8 floor, 0.42 um. This is the
  closest to equal delays that fits, and it has the lowest input capacitance. It also has the
  lowest worst-edge FO4 delay at tt (63.8 ps, against 67.1 ps and 71.3 ps).
- At ss the balance moves the other way: fall becomes the slower edge, with a ratio of 0.880. At tt
  and ss together, 0.42 keeps rise/fall within about 12 % of equal. 0.52 is off by 26 % at tt
  and 7 % at ss.
- What this costs: at ss the worst edge is 84.7 ps (fall), against 78.4 ps (rise) for wn = 0.52.
  The nfet also sits on the nfet_01v8 floor, so a narrower nfet in another template must be
  special_nfet_01v8. If fall drive at ss or margin above the floor matters more than balance at tt,
  0.52 / 1.00 is the next choice (tt ratio 1.264, ss 1.068).
- Against the kit's inv_1 in the same bench (hvt pfet), the chosen cell has a worst tt edge of
  63.8 ps against 92.4 ps, and 13 % less input capacitance.

Chosen sizes, from the sweep rows wn = 0.420, wp = 1.000:

| corner | fall (ps) | rise (ps) | rise / fall | out slew fall, rise (ps, 20-80 %) | cin (fF) | FO4 load (fF) |
|---|---|---|---|---|---|---|
| tt, 1.80 V, 25 C | 57.5 | 63.8 | 1.110 | 55.8, 69.5 | 1.795 | 7.18 |
| ss, 1.60 V, 100 C | 84.7 | 74.5 | 0.880 | 91.9, 88.5 | 1.761 | 7.04 |

## Not run

- No layout or extraction. The schematic has no AD/AS/PD/PS, so the drain junction capacitance and
  wiring are not in these numbers. The extracted cell will load its own output more, and its ratio
  is to be measured again by the characteriser.
- Corners other than tt and ss, other input slews and loads, and mismatch or Monte Carlo were not
  run.
- The equal-delay widths above 1.00 um are interpolations. No pfet wider than 2.00 um and no nfet
  width other than 0.42, 0.52 and 0.65 was simulated.
- Nothing here checks drawing rules. The fit test is only the band arithmetic stated above.
