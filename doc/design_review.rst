TARGE design review table
=========================

Every finding of the design reviews and of building the project, with the case that fails, how
much it matters, what was done, and the test or run that covers it now. R1 to R11 come from the
design review's first round, R12 to R16 were found while building, S1 to S5 are the cases of the
second review of the plan, R17 to R21 the review of the turn-2 changes, R22 to R40 the repairs
that held-out cells, bad inputs and a mutation draw asked for, R41 to R43 on what the first
dual-rail cell showed, R44 on the first domino cell's characterisation, and R45 on timing a held
pair. Tests are pytest's (``tests/FILE::TEST``); sign-off means ``signoff run`` on both libraries
as ``make check`` runs it. A row whose part is not built yet names its row of signoff/pending.

Severity: *high*, a cell that fails in silicon, in sign-off or in a block while the project's own
checks pass; *medium*, a wrong figure, a budget broken or a flow that stops; *low*, an error that
is unclear or a file left behind.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 30 26

   * - ID
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - A t7 pfet refolded to 0.40 um passes DRC and LVS but has no model, and an nfet under
       0.42 um extracts as special_nfet_01v8.
     - high
     - Finger floors in the rule table (nfet 0.36 um, pfet 0.42 um); nfets under 0.42 um are
       named special_nfet_01v8.
     - test_retarget.py floor cases; test_boundaries.py::test_finger_under_its_floor_cites_its_own_rule;
       the narrow_finger fault in sign-off
   * - R2
     - The noise margin measured from 0 V, not from the idle rail's own low level.
     - high
     - Margin above the idle level at every corner.
     - not built: plan:spec:noise_margin
   * - R3
     - Footless domino fights its precharge when inputs sit high during precharge.
     - high
     - Both domino cells footed; inputs only rise during evaluation.
     - not built: plan:t8:cell:drd_fa_1
   * - R4
     - The keeper-via fault is not caught by the logic check.
     - high
     - The fault fails lvs and a port-only static-evaluation row.
     - not built: plan:fault:keeper_via, plan:spec:static_eval
   * - R5
     - The retarget check passes a listed cell whose measurement did not run.
     - medium
     - A missing figure fails whether the cell is listed or not.
     - test_retarget_check.py::test_the_pending_list_decides, test_a_missing_liberty_fails_listed_or_not;
       test_dual_rail.py::test_the_retarget_checks_skew_beside_a_second_simulation
   * - R6
     - A bisection without a bracket returns its window's edge.
     - medium
     - Both ends are simulated first; the halvings run inside one ngspice session.
     - test_char.py::test_a_window_that_does_not_bracket_fails,
       test_a_search_in_one_session_beside_the_hand_calculation_and_bisect,
       test_a_search_in_one_session_that_does_not_bracket_fails
   * - R7
     - The stage budgets summed past the CI limit.
     - medium
     - A 2-core budget of 50 min by stage, printed by CI.
     - test_stage.py; the stage report (reports/stages.md)
   * - R8
     - One ngspice process per cell and corner runs an adder serially.
     - medium
     - A job per cell, corner and input; one transient measures every output it moves; the
       slowest side state found once.
     - test_char.py::test_one_transient_measures_both_outputs_and_shares_the_energy,
       test_survey_keeps_the_slowest_state_whatever_its_place
   * - R9
     - t7 has fewer tracks, so a t8 domino adder may not remap.
     - medium
     - Portable tracks marked in t8; remap jogs into the channel before it fails.
     - test_retarget.py::test_band_with_more_wires_than_tracks_jogs
   * - R10
     - Each fault rebuilds every t7 cell.
     - medium
     - Per-cell make targets.
     - the narrow_finger fault's build in signoff/t7.toml
   * - R11
     - The .mag round trip could never XOR empty.
     - low
     - FIXED_BBOX and MASKHINTS in the .mag writer.
     - test_mag.py::test_magic_writes_the_layer_as_drawn
   * - R12
     - A t8 cell without hvtp beside hd cells fails hvtp.1 and hvtp.2 in flipped rows.
     - high
     - A full-width hvtp stripe on every t8 cell; the P band ends at 2.16 um.
     - abutment in sign-off; test_template.py hvtp cases
   * - R13
     - A tap implant beside a logic implant failed nsdm.1.
     - high
     - The template holds tap implants to the logic implants.
     - test_t7_template.py::test_number_past_its_rule_fails
   * - R14
     - A feature inside a wire's span and too close in y.
     - medium
     - Refused with both features named (a stated limit).
     - test_misses.py::test_wire_spanning_a_column_too_close_in_y_is_refused
   * - R15
     - Refolding to more fingers cannot wire a new region of a signal net.
     - medium
     - Refused with a RemapError; listed.
     - test_misses.py::test_refold_adds_a_signal_region (strict xfail);
       plan:remap:new_signal_region
   * - R16
     - pfet_01v8 leaks 143 pW against the kit's 5.9 pW with the pfet off (tt).
     - low
     - No leakage limit, because the requirements name pfet_01v8; the specification says so and
       the compare report prints leakage beside the kit's.
     - reports/compare_tt.md and compare_ss.md
   * - S1
     - Both dynamic nodes of a pair float high during a ripple.
     - high
     - Margin and recovery rows with CLK high and a pair both low; an own-output keeper.
     - not built: plan:spec:noise_margin_floating
   * - S2
     - A precharge-width search passes with no precharge.
     - high
     - Every output within 10 % of low before CLK rises, at the greatest load.
     - min_pulse_width_low: test_domino.py::test_the_ideal_low_pulse_beside_the_closed_form,
       test_the_adders_low_pulse_beside_a_hand_estimate; the spec row: plan:spec:precharge
   * - S3
     - No setup check of domino inputs at CLK rise.
     - medium
     - Setup of each input's fall to CLK rise.
     - test_domino.py::test_the_ideal_setup_and_hold_beside_the_closed_form,
       test_the_adders_hold_and_setup_are_their_edges
   * - S4
     - Only slowest delays kept, so a hold race is hidden.
     - high
     - The fastest side state of each CLK arc; hold on the routed slice.
     - test_domino.py::test_a_fastest_clock_figure_beside_a_second_simulation,
       test_the_fastest_file_holds_each_clock_arcs_fastest_state; not built: plan:block:hold
   * - S5
     - A C2MOS latch without feedback loses its data.
     - high
     - c2mos_latch_1 is static; a retention row.
     - not built: plan:spec:latch_retention
   * - R17
     - The characterisation budget counted runs, which a 0.25 s model load makes meaningless.
     - medium
     - The per-corner model deck; the budget in points times seconds a point by class; 5 x 5 grids
       for dual-rail cells; ramp/20 steps.
     - test_models.py; test_budget.py; the characterisation budget report; the plan still
       exceeds the stage (plan:budget:characterise)
   * - R18
     - Domino hold against CLK fall measures the bench.
     - medium
     - Hold of each input's high level after CLK rise.
     - test_domino.py::test_the_adders_hold_and_setup_are_their_edges
   * - R19
     - An own-output keeper alone fails static evaluation.
     - high
     - Keep the cross-coupled pfets and add the own-output keeper.
     - not built: plan:t8:cell:drd_fa_1
   * - R20
     - min_pulse_width_low has no independent check.
     - medium
     - Defined at the output's max_capacitance and compared with an RC estimate.
     - test_domino.py::test_the_adders_low_pulse_beside_a_hand_estimate
   * - R21
     - Domino cells characterised before they are sized.
     - medium
     - Sizing studies run the margin benches on the schematic first.
     - not built: plan:t8:cell:drd_fa_1
   * - R22
     - On a fresh clone ``make`` and ``make check`` stop on missing Python packages.
     - medium
     - The Makefile makes .venv from pyproject.toml when TARGE_PYTHON is not given.
     - CI runs ``make check`` in a fresh clone
   * - R23
     - A failed CI stage printed "within budget [exit 2]".
     - low
     - The stage prints FAILED with the exit status.
     - test_stage.py::test_the_verdict_at_the_budgets_edge_and_on_failure
   * - R24
     - The renderer's pair loop overwrote its outer feature, so a poly contact's li1 came
       0.215 um from another net's wire: li.3 and an LVS short of two inputs.
     - high
     - Each pair ordered into its own names.
     - test_layout_faults.py::test_poly_contact_clears_the_next_wire,
       test_every_pair_of_column_features_is_spaced
   * - R25
     - A refold that drops a strip's last region left a wire pointing at nothing.
     - medium
     - The wire moves to the nearest region of its net, is dropped where the net holds, or is
       refused naming the net.
     - test_layout_faults.py::test_refold_to_one_pfet_finger_keeps_the_supply_wires,
       test_orphan_wire_moves_to_the_nearest_region
   * - R26
     - A pin with no wire of its net under it floated in t7.
     - high
     - A pin must stand on a shape of its own net, refused when drawn and when rendered.
     - test_layout_faults.py::test_pin_off_its_net_is_refused, test_pin_on_its_own_net
   * - R27
     - A pass transistor's input was written DIRECTION OUTPUT.
     - high
     - Directions come from the ports table alone.
     - test_layout_faults.py::test_input_on_a_drain_is_an_input, test_garbled_ports_entry_fails
   * - R28
     - A template of pitch 0.35 um was accepted.
     - medium
     - The pitch must equal the pin grid's.
     - test_input_checks.py::test_pitch_off_the_pin_grid_refused
   * - R29
     - ``targe retarget`` lifted a 0.2 um source to the floors.
     - high
     - Retarget applies draw's size checks and refuses.
     - test_input_checks.py::test_retarget_refuses_a_source_past_the_floor
   * - R30
     - A failed GDS write named no file.
     - low
     - The error names the GDS.
     - test_input_checks.py::test_gds_under_a_file_names_the_gds
   * - R31
     - A failed rename left some views renamed and .part files behind.
     - low
     - Views renamed all or none; .part files removed.
     - test_input_checks.py::test_failed_rename_leaves_no_new_view
   * - R32
     - A syntax error in a cell source was a bare traceback.
     - low
     - An error naming the file and line.
     - test_input_checks.py::test_syntax_error_in_a_cell_source
   * - R33
     - "narrower than m1.1" gave neither value.
     - low
     - Every template message gives the value and the limit with its rule.
     - test_input_checks.py::test_every_rule_message_gives_two_figures
   * - R34
     - OpenROAD warns ODB-0186 when a LEF list reads cells before their site.
     - low
     - The t7 configuration lists targe_t7site.lef first.
     - sign-off's lef check reads the list; no test reads OpenROAD's warnings yet
   * - R35
     - An nfet's finger-floor error could cite the pfet's rule unnoticed.
     - low
     - None needed; a test now holds it.
     - test_boundaries.py::test_finger_under_its_floor_cites_its_own_rule
   * - R36
     - A track exactly li.3 from the VPWR rail had no case.
     - low
     - None needed; cases at the rule and 5 nm inside it.
     - test_boundaries.py::test_track_exactly_li3_from_the_vpwr_rail_loads
   * - R37
     - An added index value could equal a neighbour 0.1 % away.
     - low
     - None needed; cases between close neighbours.
     - test_boundaries.py::test_round_stays_strictly_inside_close_neighbours
   * - R38
     - No table bent along loads, so a wrong load midpoint passed.
     - medium
     - None needed; a table bent along loads.
     - test_boundaries.py::test_a_table_bent_along_loads_gets_the_segment_middles
   * - R39
     - An index list starting at 0 had no case.
     - low
     - None needed; cases at 0 and just above.
     - test_boundaries.py::test_index_list_must_start_above_zero
   * - R40
     - The five-load minimum had no case.
     - low
     - None needed; four and five values.
     - test_boundaries.py::test_index_list_needs_five_values
   * - R41
     - OpenSTA takes an output's internal power as the activity-weighted average of its
       internal_power groups, so a pair's event split between its two rails' arcs reports half.
     - medium
     - Each rail's arcs carry the output's whole share of the event.
     - test_dual_rail.py::test_opensta_reports_the_pairs_event_once,
       test_the_pairs_event_energy_is_counted_once
   * - R42
     - The extracted cpl_xor2_1 misses the 10 % skew figure at ss: 17.3 % (t8) and 21.2 % (t7),
       on the A-pair edges. On the B-pair edges, which the bench does not drive, both fail at tt
       too, t7 included.
     - medium
     - None yet; listed with the measured figures.
     - sign-off's spec rows; t8:spec:cpl_xor2_1_skew, t7:spec:cpl_xor2_1_skew
   * - R43
     - A skew bench whose input edge came before the previous output edge had settled at ss
       measured a crossing before its trigger (a delay of -21 ps, a skew of 237 %).
     - medium
     - Edges 1 ns apart; a crossing before its input edge prints no figure, so the row fails.
     - benches/cpl_xor2_1_skew_t8.sp and _t7.sp through sign-off
   * - R44
     - ngspice echoes a search's last values to six digits, so a window with unround ends gave a
       last step that the halving check refused.
     - medium
     - Each value is taken back to the step of the window that it stands for, within the echo's
       precision, and a passing value on the failing side is refused.
     - test_domino.py::test_a_search_value_echoed_to_six_digits_is_taken_back_to_its_step
   * - R45
     - With a B pair held by case analysis, OpenSTA timed cpl_xor2_1's outputs from the A rail
       that does not drive them: up to 38 % early.
     - high
     - Each product names both rails of every pair.
     - sign-off's cpl_xor2_1_path rows
