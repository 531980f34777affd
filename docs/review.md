# TARGE review table

The design review of the plan (round 1, findings R1 to R11), what this project found while building
(R12 on), and the cases of the second review of the plan. For each: the test or sign-off run that
covers it now, or the plan step that will build it. Test names are pytest's (`tests/FILE::TEST`);
"sign-off" means `signoff run signoff/t8.toml` and `signoff run signoff/t7.toml` as `make check`
runs them.

## Round 1

| R | finding, in short | covered by | state |
|---|---|---|---|
| R1 | pfet_01v8 has no model under 0.42 um; an nfet under 0.42 um extracts as special_nfet_01v8 | the floors in the rule table (finger.nfet_min, finger.nfet_01v8_min, finger.pfet_min); test_retarget.py: test_nfet_band_at_floor_accepted_and_named_special, test_nfet_band_just_under_floor_refused, test_pfet_band_at_floor_accepted, test_pfet_band_just_under_floor_refused, test_check_finger_floor, test_special_nfet_named_below_042; t7 drc in sign-off and the narrow_finger fault (caught by Magic's diff/tap.2) | built |
| R2 | the noise margin must be measured above the idle rail's own low level, at every corner | the keeper noise-margin bench of plan step 6; pending rows plan:spec:noise_margin | plan step 6 |
| R3 | both domino cells footed; inputs rise only during evaluation; CLK-to-output with data set first | drd_fa_1 and msdrd_fa_1, plan steps 6 and 7 | plan steps 6, 7 |
| R4 | the keeper-via fault fails lvs and a port-only static-evaluation row | plan:fault:keeper_via, plan:spec:static_eval | plan step 6 |
| R5 | the retarget check fails on a missing figure or a failed session whether the cell is listed or not | plan:check:retarget | plan step 4 |
| R6 | every search simulates both ends of its window first | src/targe/char/search.py; test_char.py: test_a_window_that_does_not_bracket_fails (both verdicts), test_bisection_finds_the_edge_in_both_orientations, test_a_window_that_brackets_only_past_its_edge_fails; no deck uses a search yet (pending row plan:char:pairs_and_when) | built, not yet used |
| R7 | a 2-core budget of 50 minutes by stage, printed by CI; the two sign-offs side by side | .ci/run and `make check` print each stage beside spec/spec.toml's [budget] (targe.stage); `make signoff` runs both libraries at once; the measurements are in reports/stages.md | built (the blocks stage: plan step 5) |
| R8 | the characteriser's job is (cell, corner, arc), slowest side state found once | src/targe/char (runner, survey); test_char.py: test_each_job_runs_in_its_own_folder_with_one_thread, test_survey_keeps_the_slowest_state_whatever_its_place, test_survey_fails_when_another_state_is_slower_at_a_corner, test_planned_runs_are_within_the_budget; reports/char_budget.md measures 16 s a run and extrapolates the twelve cells past the budget (pending row plan:budget:characterise) | built; budget over for twelve cells |
| R9 | t7 keeps fewer tracks; cells use t8's portable tracks first; remap jogs into the channel before it fails | templates/t8.toml marks portable tracks; test_retarget.py: test_portable_tracks_keep_their_names, test_band_with_more_wires_than_tracks_jogs, test_band_that_cannot_jog_fails_naming_band_and_nets, test_each_source_cell_retargets | built |
| R10 | per-cell make targets; a fault's build remakes only the patched cell's GDS and CDL | Makefile rules per view and cell; the narrow_finger [[fault]] builds `make build/t7/gds/targe_t7__inv_1.gds build/t7/cdl/targe_t7__inv_1.cdl` | built |
| R11 | the .mag round trip needs FIXED_BBOX and MASKHINTS | test_mag.py: test_magic_writes_the_layer_as_drawn, one case per layer and cell, both libraries | built |

## Found while building

| R | finding | what was done | covered by |
|---|---|---|---|
| R12 | Every hd cell carries hvtp (78/44) from 1.25 um to its top edge. A t8 cell with none beside them, in flipped rows, leaves two hd stripes meeting corner to corner across the rail: sign-off's abutment check failed hvtp.1 and hvtp.2 on the first t8 inverter. TARGE's pfets are pfet_01v8 (the plan's choice), which hvtp must not cover. | t8 cells carry their own full-width hvtp stripe along the top edge, hvtp.1 (0.38 um) wide, and the P band ends hvtp.4 (0.18 um) below it, at 2.16 um: a pfet finger in t8 is at most 0.675 um (hd's is 1.00 um). inv_1's pfet is two fingers of 0.50 um. t7 rows never abut hd, so t7 carries no hvtp. | t8 abutment in sign-off; test_template.py's hvtp cases |
| R13 | A tap cell's implant beside a logic cell's implant of the same kind must touch it or keep nsd.2 / psd.2 from it corner to corner across the cell edge: t7's first tap failed nsdm.1 in sign-off's drc. | template.check holds every tap implant strip to the logic cells' implants and to nsd.1 width | test_t7_template.py: test_number_past_its_rule_fails[tap.nsdm.1.0-...] |
| R14 | A horizontal wire that spans a column whose own feature comes too near it in y is refused ("stands inside"), not compacted around: the compactor keeps the drawn column order and does not move a feature out of a wire's span. Seen when a first draft of a planted fault narrowed inv_1's pfet. | a stated limit: refused with a DrawError naming both features, so a cell source orders its columns to avoid it | test_misses.py: test_wire_spanning_a_column_too_close_in_y_is_refused |
| R15 | Refolding a device to more fingers adds regions; a new region of a signal net needs a track to join its net, which remap does not yet draw. | refused with a RemapError naming device and region; listed | test_misses.py: test_refold_adds_a_signal_region (a strict xfail); pending row plan:remap:new_signal_region |
| R16 | The plan's pfet_01v8 (not hd's hvt pfet) leaks far more with the pfet off: `targe compare` measured inv_1 at 143 pW (tt) and 1165 pW (ss) with A high, against 5.9 and 6.3 pW for sky130_fd_sc_hd__inv_1 (reports/compare_tt.md, compare_ss.md, the runs they name). Its delay is 0.74 (tt) and 0.82 (ss) of the kit's, its energy per cycle 0.95. | The specification has no leakage limit; listed for the plan's decision (a limit, or pfet_01v8_hvt where speed allows) | pending row plan:spec:leakage |

## Second review of the plan (five cases)

Each case was read against the plan and the specification; none of the cells, benches or searches
it concerns is built yet, so each stands as a rule for the part's description and a row of
signoff/pending until that part is built and the shortest simulation that would show the case has
run.

1. **Floating dynamic nodes during a ripple.** With CLK high, both dynamic nodes high and a carry
   pair both low, both cross-coupled keeper pfets are off: a disturbance on an idle input rail meets
   no opposition. The planned margin row only raises one rail of a pair with its partner high,
   where one keeper is fully on. Rule for drd_fa_1 and msdrd_fa_1: the noise-margin and
   charge-recovery rows also run with CLK high and a pair both low, held for a stated time, and each
   dynamic node has a keeper that is on in that state. Row: plan:spec:noise_margin_floating.
2. **A precharge-width search that passes with no precharge.** The cross-coupled keeper can put the
   outputs right on the next evaluation even when the previous result never returned low, so "the
   next evaluation is right" bounds nothing. Rule: the least CLK low width is the one after which
   every output is within 10 % of its swing of low before CLK rises, at the greatest load and from
   either previous result, and the next evaluation is also right. Row: plan:spec:precharge.
3. **No Liberty check that domino inputs are settled at CLK rise.** A change that meets an input
   latch's setup can still reach a domino input after CLK rises, as a fall during evaluation. Rule:
   characterise setup of each domino input's fall to CLK rise and hold to CLK fall, and state that
   input-rise arcs (CI to CO among them) are characterised for carries arriving during evaluation.
   Row: plan:view:domino_setup.
4. **Only slowest delays kept, so a hold race goes unseen.** Liberty holding only the slowest side
   state hides the fast path from CLK through precharge and the mux into the output latches.
   Rule: characterise each arc's fastest side state too and use it for hold; run hold analysis on
   the routed slice with extracted wires and real clock skew at every corner. Rows:
   plan:view:fastest_state, plan:block:hold.
5. **Whether the C2MOS latch holds its data statically.** A clocked inverter into a floating node
   loses its data over microseconds, which no nanosecond simulation sees. Rule: c2mos_latch_1 is
   static, with clocked feedback that holds the node while GATE is low; a row disturbs the node
   with GATE low and requires recovery for both data values. Row: plan:spec:latch_retention.
