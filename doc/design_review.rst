Design review
=============

The table lists every finding of the design review of the architecture (shared/design-review.md, findings 1 to 39), the three cases of the second review that the architecture took in, the faults found while the first cells were built (B rows) those found by running the tool as a new user (U rows) and those found by measuring the committed library (L rows). Each row gives the failing case, its severity, the fix or the reason there is none, and the test or run that covers it. A row whose part is not built yet names its row in ``signoff/pending``.

Review of the architecture
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 34 34

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Push-out of clock-to-output is undefined for a latch setup, a latch hold and a disabled clock gate, so a relaxed latch setup probe measured -165 ps.
     - high
     - The pass rule depends on the mode: flip-flop setup and hold judge the clock-to-output edge, latch setup the data-to-output edge, latch hold only end value and glitch, and the clock-gate enable the clock-to-gated-clock edge where the gate ends enabled and the gated clock's glitch where it ends disabled (``helda/characterise/constraint.py``, ``judge`` and ``rules``).
     - ``tests/test_constraint.py::test_ngspice_edge`` (DFFHQNx1 setup and hold, DHLx1 setup in ngspice), ``test_pushout_limit``, ``test_latch_hold_ignores_delay``; ``tests/test_clock_gate_rules.py::test_ngspice_edge`` (ICGx1 ENA setup and hold, enabling and disabling, and the CLK high pulse, each with the limit it breaks read back from the waveform figures), ``test_each_gate_state_is_judged_on_its_own_figure``
   * - 2
     - A hold probe whose output crosses 50% on time and then returns passed on the first crossing.
     - high
     - End value and the absence of a second 50% crossing are part of every flip-flop pass.
     - ``tests/test_constraint.py::test_hold_capture_on_time_but_wrong_end_fails``, ``test_second_crossing_fails_flip_flops_only``, ``tests/test_measure.py::test_second_crossing_and_glitch``. The case was not reproduced in ngspice at 20 ps slews (offsets 9 to 9.95 ps gave push-out or no switch), so it is covered by the rule test only.
   * - 3
     - The 0-over-1 capture of DFFHQNx1 oscillated in a unit-delay switch model because clkn and clkb overlap.
     - high
     - Resistive switch-level model, nets that follow one input pin alone switched with that pin (``helda/switch.py``). Every transition that a sensitising sequence relies on is confirmed by one solver run, and a disagreement stops recognition with the vector named (``helda/screen.py``).
     - ``tests/test_recognise.py::test_zero_captured_over_stored_one_settles``, ``tests/test_screen.py`` (every transition of both cells confirmed, an inverted loop net stops recognition)
   * - 4
     - The load's C V squared was taken off falling-output energies too.
     - medium
     - Subtracted only where the output rises (``measure.internal_energy``).
     - ``tests/test_measure.py::test_internal_energy_by_hand`` (rise and fall swapped)
   * - 5
     - ``when`` conditions borrowed from the kit made the arc comparison circular.
     - medium
     - Discovery reads only the netlist; ``when`` comes from switching-path groups.
     - ``tests/test_recognise.py::test_discover_reads_no_liberty``
   * - 6
     - A probe that did not capture was an error, so every cell could leave the library with CI green.
     - high
     - Three outcomes (done, did not switch, error); an error stops ``helda characterise`` non-zero naming the run folder; a cell leaves a library only by a row in ``signoff/pending``.
     - ``tests/test_flow.py::test_every_cell_is_in_its_library_or_pending``, ``test_rejected_deck_stops_characterise``, ``tests/test_runner.py::test_quiet_output_did_not_switch``
   * - 7
     - A removed slave keeper pull-up left the same function, because an undriven node kept its value.
     - medium
     - Undriven nodes go to X after each settle (``SwitchModel.apply``), and ``tests/faults/removed_pullup.patch`` deletes the slave keeper pull-up of the fixture netlist.
     - ``tests/test_recognise_fault.py``, the ``removed_pullup`` fault of ``signoff/helda_ci.toml``
   * - 8
     - The threshold-shift sign slowed both device types.
     - medium
     - Not built: the layout study is not written.
     - ``helda:study:lde``, ``helda:fault:inverted_shift``
   * - 9
     - The CI sample did not fit its time.
     - high
     - 5 ps largest step, searches seeded from neighbouring entries, a cap of 5,000 counted runs enforced during the run.
     - ``tests/test_flow.py::test_sample_runs_fit_the_cap``, ``test_budget_cap``; figures in ``reports/budget.md``
   * - 10
     - The full library was five times over its budget.
     - high
     - Not measured: ``make bench`` on the full configuration needs the other four cells.
     - ``helda:bench:full_library``
   * - 11
     - Constraint-table refinement had no bound.
     - high
     - Two runs per constraint middle, only the new row or column searched, at most three points per axis, a table that still misses reported with its error.
     - ``tests/test_refine.py`` (planted bends, the three-point cap, the error of a table that still misses)
   * - 12
     - A fixed 0.25 ps solver step cost more than it saved.
     - medium
     - Steps from the local truncation error between 0.1 ps and 5 ps, neighbouring ngspice entries before the solver as the bracket source, and the solver's time against ngspice reported by ``make bench``.
     - ``make bench`` (``reports/budget.md``, section Bench); the step limits in ``tests/test_solver.py``
   * - 13
     - The inversion bracket from the solver was never checked.
     - medium
     - Not built: the inversion study is not written. Constraint brackets from the solver follow the same rule (both ends run in ngspice, widened until they differ).
     - ``helda:study:inversion``; constraint brackets: ``tests/test_constraint.py`` (bracket widening)
   * - 14
     - One exact deck can stall ngspice for minutes.
     - high
     - A run that ngspice stops with ``Timestep too small`` is rerun at the next two steps of its ladder (4 ps and 3 ps, or 1.5 ps and 1 ps for energy decks), each rerun counted, and is then an error. The first fix also reran a run that passed a guard of 60 times its kind's median time, which made a result depend on the machine's load, so a run past the 900 s guard is now an error without a rerun (row 36).
     - ``tests/test_runner.py::test_collapsed_time_step_is_rerun_at_a_smaller_step``, ``test_collapsed_time_step_at_every_step_fails``, ``test_power_deck_with_a_collapsed_time_step_takes_2p_then_1_5p``, ``test_run_past_its_guard_is_an_error_without_a_rerun``

Review of the change for the remaining four cells
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 34 34

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 15
     - Removal was judged on a clock-to-output edge that a correct removal of DFFASRHQNx1 never makes.
     - high
     - Not built. The rule for the cell: removal passes on end value and glitch, with the output held at the asynchronous value through the edge.
     - ``helda:cell:DFFASRHQNx1``
   * - 16
     - ``non_seq`` judged on end value and glitch alone settles where QN resolves arbitrarily late.
     - medium
     - Not built. The rule for the cell: push-out of at most 10% where the first release moves the output, end value and glitch where it stands.
     - ``helda:cell:DFFASRHQNx1``
   * - 17
     - The kit's GCLK group without ``timing_type`` could never be matched by a rise and fall pair, so ICGx1 always failed the missing-arc rule.
     - high
     - GCLK from CLK is written as ``combinational``, ``positive_unate``, and the comparison matches the edges that STA times, so a ``combinational`` arc and a rise and fall pair of the same pins cover each other. A kit edge that the written library lacks fails ``helda compare`` (``helda/checks/compare.py``, ``missing_edges``).
     - ``tests/test_compare.py::test_kit_fall_groups_covered_by_one_combinational_arc``, ``test_rise_fall_pair_covers_a_combinational_group``, ``test_half_a_pair_misses_an_edge``, ``test_written_library_without_a_kit_edge_fails``, ``test_clock_gate_rows``; ``reports/arcs_vs_kit.md`` (every kit edge of ICGx1 present in the written library)
   * - 18
     - A runt gated clock passed the pulse-width rule on its on-time 50% crossing.
     - medium
     - An output that only passes the pulse on must reach within 10% of the rail, with its width between 50% crossings within 10% of the input pulse's. An input pulse too narrow to reach the far slew threshold of its ramps is a runt whose width says nothing about the output's, so such a width fails without a run (``pulse_floor``).
     - ``tests/test_clock_gate_rules.py::test_runt_pulse_fails``, ``test_runt_with_crossings_on_time_fails``, ``test_pulse_width_limit``, ``test_absent_output_pulse_fails_without_an_error``, ``test_ngspice_edge`` (CLK high pulse of ICGx1 at 5 ps, which fails on the GCLK width 0.1 ps short of the entry), ``test_pulse_floor_is_where_the_cut_ramps_reach_the_far_threshold``, ``test_pulse_below_its_floor_fails_without_a_run``
   * - 19
     - The CI sample could hold no more than its first two cells.
     - medium
     - First brackets of every constraint table now come from the solver, and the run cap of the CI sample is set from ``.ci/run`` timed on two cores. SDFHx1 took 12,488 stored results in the library at 9707822, beyond the 6,817 that the cap of 11,700 leaves beside the sample's 4,883 runs, so the library configuration judges it, DLLx1 and ICGx1 (3,891, which the sample has not been widened to take) with every other built cell.
     - ``reports/budget.md`` (runs per entry with and without solver brackets, and the two-core CI run with the cap taken from it); ``tests/test_cibudget.py``; ``reports/library.md`` (``signoff run signoff/helda_library.toml`` on DFFHQNx1, DHLx1, DLLx1, ICGx1 and SDFHx1)
   * - 20
     - A relative merge margin never merges constraint groups near zero.
     - low
     - Constraint groups merge when every value at the four corner entries lies within 2% of the largest group's, or 1 ps where that is more, and the merged table is filled with the largest group (``helda.characterise.flow.constraint_merge_verdict``, ``CellJob.merge_constraint``).
     - ``tests/test_scan.py::test_constraint_groups_half_a_picosecond_apart_near_zero_merge_on_the_larger``, ``test_constraint_margin_is_one_picosecond_near_zero``, ``test_constraint_margin_is_two_percent_of_large_values``, ``test_merged_constraint_groups_write_the_larger``; the SDFHx1 merges in ``reports/accuracy.md``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 34 34

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 5.1
     - DFFASRHQNx1 would ship without recovery, removal and non-sequential checks, so a RESETN edge just before CLK is not timed.
     - high
     - Not built. The rule for the cell: recovery, removal, non_seq_setup and non_seq_hold are characterised with the cell, each with a pass rule and unseen points, and a constraint arc missing from a written library fails the arc comparison.
     - ``helda:cell:DFFASRHQNx1``
   * - 5.2
     - A pulse width judged on the next capture hides a late output from the pulse itself.
     - high
     - The pulse is judged on the output edge it causes (``Sequence.measure_from``): the high pulse of DFFHQNx1 and DHLx1 on the clock-to-output edge it opens, only the low pulse that loads the master on the next capture. Each entry also holds in every state that a pulse can change (both captured values).
     - ``tests/test_recognise.py::test_pulse_is_judged_on_its_own_edge``; sign-off items ``pulse/CLK-CLK`` of both cells
   * - 5.3
     - Side-input groups merged at 2% by a solver that may be 5% or 2 ps wrong.
     - medium
     - Every group is run in ngspice at the four corner entries of its table. The solver's proposal for delay groups is recorded beside the ngspice verdict, which alone merges groups and picks the slowest. Groups that stay apart are written each with its ``when`` and the group without ``when`` holds the slowest.
     - ``tests/test_scan.py::test_merge_that_the_solver_proposes_and_ngspice_refuses_stays_apart``, ``test_merge_that_ngspice_confirms_writes_one_group_of_the_slowest``, ``test_when_of_a_group_that_is_not_a_cube_matches_its_vectors``; the SDFHx1 merges in ``reports/accuracy.md``

Found while building the first cells
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 34 34

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - ngspice stops with "Timestep too small" at node ``x1.n_m0_g`` on some 5 ps largest-step runs (a 10 ps falling D edge of DFFHQNx1), while the same deck converges at 4 ps.
     - high
     - A collapsed time step is rerun at 4 ps and 3 ps like a stall, counted in the ledger, and an error after the third.
     - ``tests/test_runner.py::test_collapsed_time_step_is_rerun_at_a_smaller_step``, ``test_collapsed_time_step_at_every_step_fails``
   * - B2
     - Supply current 2 ns after the last edge was about four times the settled leakage, and a 20 ns quiet transient crawled at sub-picosecond steps.
     - high
     - Leakage is the free DC operating point of each held state, found in two runs with KLU. The first holds the loop nets by ``.ic`` while its operating point is found, which selects the state. The second seeds every net with ``.nodeset`` from the first and solves without a hold, because the held point keeps the loop nets exactly at the rails and the stack nodes away from their balance (DHLx1 in state !CLK&D&Q read 82 pW held against 122 pW free in the sign-off run). Each output's end value is checked against the state, and power is summed over every source, so gate leakage drawn from a high input counts.
     - sign-off items ``leakage`` of both cells (a second simulation, within a factor of 1.35)
   * - B3
     - ``.nodeset`` at the switch-level values let the operating point fall into the other stable state (DFFHQNx1 with CLK high, D low and QN high settled with QN low, with the nodesets on every known net and again with them on the loop nets only).
     - medium
     - ``.ic`` on the loop nets selects the state, and only the second run uses ``.nodeset``, on every net.
     - as B2
   * - B4
     - A preconditioning edge 250 ps before the timed edge left a 46 fF output still moving, so the slew measure found no crossing.
     - medium
     - Preconditioning gaps grow with the expected delay of the load.
     - the CI sample run (``helda characterise config/ci_sample.toml``, DHLx1 D to Q at 46.08 fF)
   * - B5
     - A final-value ``.meas`` at the last time point of the run can be out of interval.
     - medium
     - Finals are read 1 ps inside the window.
     - every constraint run of the CI sample
   * - B6
     - The low clock pulse of DFFHQNx1 that loads a 0 needs a longer pulse than the one that loads a 1, and the table held the latter.
     - high
     - Pulse-width tables take the worst over every sensitising state.
     - sign-off item ``DFFHQNx1_ASAP7_75t_R/tt/pulse/CLK-CLK/fall``
   * - B7
     - Every Yosys map of the tests hung until its 300 s time-out in CI with an empty environment: ``yosys-abc`` waited for a command and yosys for its echo, which readline had redrawn from its far end because the line was longer than the 80 columns it assumes without a terminal.
     - high
     - Yosys runs with ``TERM=dumb``, ``COLUMNS=4096`` and ``INPUTRC=/dev/null``, and a scratch folder too long for that line is refused.
     - ``tests/test_map.py::test_map_finishes_whatever_the_terminal``, ``test_map_finishes_with_a_user_inputrc_that_scrolls``, ``test_map_repeats_under_ngspice_load``
   * - B8
     - The pin capacitance of DFFHQNx1's D was 0.511 fF rising and 0.502 fF falling against 0.543 and 0.548 fF from a second simulation, because the charge was taken over the input ramp alone while the gates behind the pin were still moving.
     - medium
     - The charge is taken from the start of the ramp to the end of its window.
     - ``tests/test_second_simulation.py::test_pin_capacitance_matches_a_second_simulation`` (within 3%)
   * - B9
     - Doubling the input-current term of leakage or the coarse bracket of a first constraint entry passed every test.
     - medium
     - Leakage of one state is compared with a second simulation that reports its input currents, and the coarse bracket with its resolution.
     - ``tests/test_second_simulation.py::test_leakage_with_input_currents_matches_a_second_simulation``, ``tests/test_constraint.py::test_coarse_bracket_is_handed_on_at_its_resolution``
   * - B10
     - Under ``taskset -c 0,1`` the flow started as many workers as the machine has cores, and a second ``make sample`` in the same build counted the runs of the first against its cap and stopped at 5003 runs.
     - medium
     - Workers follow the cores the process may run on, and each characterisation starts from an empty run folder.
     - ``tests/test_runner.py::test_workers_follow_the_cores_given``, ``test_fresh_run_folder_drops_the_last_ledger``
   * - B11
     - Nothing read the keys of ``signoff/pending``, so an accuracy check could have stood on the open list.
     - medium
     - Every row is read, and a garbled row or one keyed by an accuracy check fails the tests.
     - ``tests/test_pending.py``
   * - B12
     - ``helda discover`` refused ICGx1 as "not a function of one storage loop" and DFFASRHQNx1 as "never written from the inputs", named no net or device for a floating gate, stopped at the first refused cell, and named no netlist for a missing cell or a cut file.
     - medium
     - Clock gates, asynchronous pins, conditional arcs and undriven gate nets are refused by name, every cell is tried, a refused cell prints nothing on standard output, and file errors name the file.
     - ``tests/test_discover.py::test_asynchronous_pins_are_named``, ``test_floating_gate_names_net_and_device``, ``test_truncated_netlist_names_its_file``, ``test_unknown_cell_names_the_netlist_and_the_rest_are_tried``, ``test_unknown_process_is_refused_without_advice``
   * - B13
     - The netlist was fixed to the kit's ``.sp``, and an unknown key inside ``[[corner]]`` was ignored.
     - low
     - ``--netlist`` and the ``netlist`` key read any file in the kit's dialect, and corner keys are checked like the others.
     - ``tests/test_discover.py::test_kit_cdl_gives_the_same_behaviour_and_arcs``, ``test_configuration_netlist_is_found_beside_it``, ``test_unknown_corner_key_is_refused``
   * - B14
     - A killed ngspice run of DFFHQNx1 stopped ``helda characterise`` only after DHLx1 had finished all its runs, and a second command started from nothing while its cap counted the first command's ledger.
     - medium
     - The first failure halts the runner, so queued runs are refused and runs in flight are killed. Finished runs are kept in ``build/reuse/CORNER/`` under the hash of their deck, model files, OSDI library and ngspice version and taken up by a later command, and the cap counts only the runs that a command starts.
     - ``tests/test_resume.py::test_killed_run_stops_the_other_cells``, ``test_second_command_after_a_failure_runs_only_what_did_not_finish``, ``test_a_changed_input_is_never_reused``, ``test_an_earlier_ledger_never_counts``, ``tests/test_flow.py::test_failed_cell_stops_the_other_cell``
   * - B15
     - ``helda characterise`` printed nothing for minutes, and stalls and reruns were in the ledger alone.
     - low
     - Tables finished and runs started are shown on standard error, on one line on a terminal and a line per table in a log, and every stall and rerun is printed with its run folder.
     - ``tests/test_resume.py::test_progress_in_a_log_is_a_line_per_table``, ``test_progress_on_a_terminal_is_one_line``, ``test_collapsed_time_step_and_rerun_are_printed_with_the_folder``
   * - B16
     - A mutation drawing the load axis of unseen points from ``index_2[j - 1]`` instead of ``index_2[j + 1]`` passed every test, although it almost never draws the top interval of the load axis.
     - medium
     - The draw is a function of its own (``helda.characterise.flow.unseen_points``), which fails when it cannot draw its count.
     - ``tests/test_flow.py::test_unseen_points_fill_every_interval_of_both_axes`` (1,200 points, every interval of both axes within 25% of its share), ``test_unseen_points_of_one_axis_fill_every_interval``, ``test_unseen_points_that_cannot_be_drawn_fail``
   * - B17
     - A mutation adding the start time in the bench timer instead of subtracting it passed every test.
     - low
     - None needed in the code.
     - ``tests/test_bench.py::test_median_time_from_fixed_clock_readings``
   * - B18
     - ``reports/solver_vs_ngspice.md`` changed on every CI run because its rows and run names followed thread order, and ``reports/budget.md`` had lost the bench figures.
     - low
     - Every report sorts its rows by cell, table and point and names its runs in that order. ``make bench`` keeps its report in ``reports/bench.md`` with the commit and date of the run, and ``make samples`` appends it to ``reports/budget.md``.
     - ``tests/test_report.py``, ``tests/test_compare.py::test_solver_rows_are_sorted``, ``test_arc_rows_are_sorted``, ``tests/test_paths.py::test_report_rows_follow_path_and_edge``, ``tests/test_bench.py::test_report_rows_do_not_follow_the_order_of_the_cells``, ``test_commit_state``
   * - B19
     - ``helda discover`` named a refused cell twice on its line.
     - low
     - The line names the cell once, by its full name, whichever name was given.
     - ``tests/test_discover.py::test_refusal_names_the_cell_once_by_its_full_name``

Review of the change for the solver's speed, pin capacitance and the layout study
----------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 34 34

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 21
     - A solver bracket corrected from far entries fails where it is chosen, and one entry of DFFHQNx1 ``hold_rising`` then costs 14 runs.
     - high
     - Not built. The solver brackets only the first entry of each constraint and pulse-width table, and every later entry takes its bracket from neighbouring entries found in ngspice.
     - ``helda:budget:solver_brackets``
   * - 22
     - Keeping the ``PM_`` networks in the solver would make its linear solve about 25 times larger.
     - medium
     - The solver shorts the networks and has never needed the series-resistance fallback on the sample cells (``reports/solver_vs_ngspice.md``). Its time against ngspice is above a twentieth.
     - ``make bench`` (``reports/budget.md``, section Bench); ``helda:bench:solver_speed``
   * - 23
     - The layout shift had the planar sign in a FinFET kit.
     - high
     - Not built: the layout study is not written.
     - ``helda:study:lde``, ``helda:fault:inverted_shift``

Found while measuring the landed solver and repairs
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 34 34

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 24
     - The data capacitance of DHLx1 was taken with the latch closed, 13 to 21% below the transparent value of a second simulation.
     - medium
     - Every edge of every input pin is measured in every reachable state of the other pins and the stored values, after an opposite edge of the pin in the same state where one reaches it and after the state's own shortest path otherwise (``helda.recognition.arcs.capacitance_sequences``). The largest is written, and the least and largest as ``rise_capacitance_range`` and ``fall_capacitance_range``.
     - ``tests/test_second_simulation.py::test_latch_data_capacitance_is_the_transparent_one`` (within 3%), ``tests/test_capacitance.py`` (the states of both cells, including the CLK fall of DFFHQNx1 after D moved in the high phase, largest and least in every order, a state without a measure), ``tests/test_liberty.py::test_opensta_reads_the_written_ranges_without_warning``, ``test_garbled_range_fails``, ``tests/test_sdf.py::test_launch_iopath_against_library`` (OpenSTA takes the min delay at the least capacitance, by hand)
   * - 25
     - A disabling hold of the clock gate was judged at its metastable point.
     - high
     - In an enable hold the enable latch's stored node must not move toward the other rail by more than 10% of the swing from the 50% point of the closing clock edge to the end of the window, in both the enabling and the disabling case (the enable setup is judged at the gated clock alone, row 37). Coupling lifts the held node of ICGx1 past its own rail at the clock edge (0.77 V on a 0.70 V rail), which is no loss of state and made the disabling ENA hold jump by 5 ps between neighbouring CLK slews when it was counted, so only the move toward the other rail is judged. ngspice's ``max`` and ``min`` read only the time points inside their window, so a ``find`` at the window's start is folded in, without which the outcome was not monotonic in the offset.
     - ``tests/test_clock_gate_rules.py::test_stored_node_mid_rail_fails_while_gclk_stays_low``, ``test_stored_node_limit``, ``test_enable_entry_agrees_with_independent_bisection`` (one ENA setup and one ENA hold entry at 20 ps slews, within 3 ps), ``test_stored_node_past_its_own_rail_is_no_loss``
   * - 26
     - Flip-flop internal power of a design was a quarter of the kit's, because the library has internal power only on the output arc.
     - high
     - Every input pin carries ``internal_power`` without ``related_pin``: the supply energy of each edge that moves no output, over ``passive_power_template_7x1``, in every reachable state, with a ``when`` over the other inputs and the outputs and states within 2% merged (``helda.recognition.arcs.pin_states``, ``helda.characterise.flow.power_groups``). An edge that moves an output stays on its arc and is a scalar 0 on the pin.
     - ``tests/test_second_simulation.py::test_pin_energy_matches_a_second_simulation`` (DFFHQNx1 CLK with QN steady and DHLx1 D with the latch closed, within 3%), ``tests/test_pin_power.py`` (states, the 2% merge in both orders and just past it, a missing or garbled measure), ``tests/test_power_design.py`` (one DFFHQNx1 in OpenSTA against a hand sum of its events, within 5%), ``reports/power.md`` (gcd with the kit's and the sample library)

Review of the change for layering, installation and scale-out
-------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 34 34

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 27
     - An interrupted cluster characterisation left running tasks that wrote run folders and ledger rows into the next command's build folder.
     - high
     - Cluster tasks run ngspice in a temporary folder of the worker and return their files, only the client writes ``build/``, and an error or interrupt sets a Dask ``Event`` that every running task polls. The Dask scale-out is not built.
     - ``helda:cluster:interrupt``, ``helda:cluster:scheduler``
   * - 28
     - Dask's own retries of a lost task hid reruns from the run count.
     - high
     - A scheduler whose ``allowed-failures`` is not 0 is refused, and a lost task is resubmitted once by the client and counted. Not built.
     - ``helda:cluster:retries``
   * - 29
     - The reuse key named the client's ngspice, so cluster results from another ngspice could enter the store.
     - medium
     - Each task returns its worker's ngspice version and the model and OSDI checksums, and a mismatch stops the command. Not built.
     - ``helda:cluster:worker_key``
   * - 30
     - ``config`` imported the Liberty name pattern from the writer, characterise imported writers placed above it, and ``cli`` sat in the bottom layer.
     - medium
     - The package is split into nine layers numbered from the bottom, writers sit below characterise, the name pattern lives in ``helda/model.py``, and ``cli`` is the top layer.
     - ``tests/test_layers.py::test_package_follows_layers`` (the real package), ``test_upward_import_fails`` (absolute, relative and nested imports planted in a copy), ``test_syntax_error_fails``, ``test_module_outside_layers_fails``, ``test_same_layer_and_downward_imports_pass``, ``test_studies_module_is_layer_8``
   * - 31
     - After the regrouping, the ``counted_twice`` patch named a moved file, ``helda paths`` and the mapping check read designs under ``tests/cases/``, ``helda devices`` would write into the installed package, and an install outside the checkout could not find its deck templates.
     - medium
     - Both fault patches change with the files they touch. Deck templates, Tcl scripts, check designs and the switch-resistance table are package data read through ``importlib.resources``. ``helda devices`` writes to ``build/devices/``, and ``make devices`` copies the table into the package. CI installs ``.[test]`` only, because the ``cluster`` extra waits for the scale-out (``helda:cluster:scheduler``).
     - ``signoff run signoff/helda_ci.toml`` in ``.ci/run`` (faults ``removed_pullup`` and ``counted_twice`` caught), ``tests/test_wheel.py::test_discover_matches_the_checkout``, ``test_one_table_library_from_an_empty_folder``, ``test_paths_and_power_from_an_empty_folder`` (the wheel installed in a fresh virtual environment, each command started from an empty folder), ``test_missing_deck_template_is_named`` (one template removed from a copy of the install), and the first ``make sample`` after the move, which reused every run of the last build

Found while measuring the landed repairs
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 34 34

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 32
     - Conditional arcs would reach SDF without their conditions, and the library lacked ``power_down_function`` and ``default_max_transition``.
     - medium
     - The Liberty writer adds ``sdf_cond`` beside every ``when``, and the Verilog model carries each ``when`` as an ``if`` condition on its path and an ``&&&`` condition on its check. OpenSTA writes the COND of every conditional arc of a SDFHx1 case and reads it back against its library. Icarus Verilog 13.0 annotates no COND, so the gate-level simulation is not covered. ``power_down_function`` and ``default_max_transition`` are not written yet.
     - ``tests/test_sdf_cond.py::test_sdf_holds_cond_of_the_conditional_checks``, ``test_sdf_holds_cond_of_the_conditional_delay``, ``test_opensta_reads_the_conditions_back``, ``test_cond_that_matches_no_arc_fails_in_opensta``, ``test_cond_and_specify_condition_are_one_function``, ``test_icarus_flags_a_cond_that_matches_no_path`` (``test_icarus_annotates_the_conditions_without_warning`` is an expected failure under Icarus Verilog 13.0); ``helda:format:sdf_cond``, ``helda:format:power_down``
   * - 33
     - The leakage operating point fails below about -25 °C, so ss_cold stops at its first leakage run.
     - high
     - Left to the corners work. A run that gives no value stays an error.
     - ``helda:corner:ss_cold``
   * - 34
     - One Verilog model timed at tt fails sign-off at ss, whose delays lie above its ``specify`` values.
     - medium
     - Left to the corners work.
     - ``helda:corner:ss``

Found while measuring DLLx1, ICGx1 and the layered package
----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 34 34

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 35
     - The constraint decks of DHLx1 and DLLx1 opened the latch once after power-up, so the keeper's internal nodes kept the charge that ``uic`` gave them, which favours capturing a 0. DHLx1's D-fall setup at (20, 20 ps) read 13.52 ps and DLLx1's 2.13 ps.
     - high
     - Every sequence of a latch or clock gate (setup, hold, pulse width, delay, internal power and pin capacitance) begins with a clock cycle whose closing phase stores a chosen value (``_cycled`` in ``helda/recognition/arcs.py``), and ``check_start`` stops recognition where no closing phase precedes the tested edge. Flip-flop sequences are unchanged. The same entries now read 14.06 ps and 3.88 ps.
     - ``tests/test_latch_start.py::test_latch_setup_agrees_with_a_deck_of_two_earlier_cycles`` (DHLx1 14.06 against 14.14 ps, DLLx1 3.88 against 3.98 ps, within 0.5 ps), ``tests/test_start_of_state.py::test_every_latch_and_gate_sequence_stores_first``, ``test_sequence_without_its_clock_cycle_fails``, ``test_flip_flop_sequences_keep_their_shortest_path``
   * - 36
     - A run that passed its wall guard was rerun at a smaller step, so on a loaded machine a DFFHQNx1 energy deck gave 1.03331 fJ at 1.5 ps where an idle core gives 1.03357 fJ at 2 ps.
     - medium
     - A rerun's step follows only a ``Timestep too small`` stop. Every run has one wall guard of 900 s, which only stops a hung run. That run is an error naming its folder, with one ``stall`` row in the ledger, no value, no store entry and no rerun. The bench medians are reported and set nothing.
     - ``tests/test_runner.py::test_run_past_its_guard_is_an_error_without_a_rerun``, ``test_slow_run_inside_its_guard_is_waited_for``, ``test_default_guard_is_at_least_fifteen_minutes``, ``test_collapsed_time_step_is_rerun_at_a_smaller_step``, ``test_power_deck_with_a_collapsed_time_step_takes_2p_then_1_5p``
   * - 37
     - The enable setups of ICGx1 also required the enable latch's node at its rail at the clock's 50% point, which added 20 ps to the disabling setup (54.55 against 34.22 ps) and guarded no output. The ``[models] differs`` entry that this needed kept signoff from checking that any setup of the library is tight.
     - medium
     - The enable setup is judged at the gated clock alone (``cg_setup`` in ``helda/characterise/constraint.py``). The stored-node rule stays on the enable hold, and ``signoff/helda_library.toml`` has no ``differs`` entry.
     - ``tests/test_clock_gate_rules.py::test_enable_entry_agrees_with_independent_bisection`` (disabling setup 34.44 against 34.47 ps within 1 ps, enabling 43.48 against 43.55 ps within 3 ps), ``test_enable_setup_is_judged_at_the_gated_clock_alone``, ``test_ngspice_edge``, ``make library-signoff`` (``reports/library.md``)

Review of the change for start of state, run steps and the enable setup
-----------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 34 34

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 38
     - Storing the kept value in the earlier closing phase gives a hold its most favourable start (DLLx1 D-fall hold 0.55 against 1.64 ps, ICGx1 ENA-rise hold -34.53 against -33.12 ps at tt).
     - high
     - The earlier closing phase stores the opposite of the value that the tested closing edge must leave: the old value for a setup and the late data's value for a hold.
     - ``tests/test_latch_start.py::test_latch_hold_takes_the_weaker_start`` (DLLx1 1.62 ps against 0.50 ps from the kept value), ``tests/test_clock_gate_rules.py::test_enable_hold_takes_the_weaker_start`` (ICGx1 -33.16 ps against -34.53 ps), ``tests/test_start_of_state.py::test_setups_store_the_old_value_and_holds_the_late_value``
   * - 39
     - The extra cycle makes the DHLx1 constraint decks of the CI sample longer and slower, and a run cap alone no longer bounds CI time once slow runs are waited for.
     - medium
     - The cap is renewed from a two-core run of ``.ci/run`` in the same commit (``reports/ci_two_cores.md``). ``helda ci-budget`` records the accepted ngspice time points per run in ``reports/ci_two_cores.json``, and a later sample whose time points per run exceed it by more than 10% fails.
     - ``tests/test_flow.py::test_sample_runs_fit_the_cap``, ``test_sample_time_points_per_run_stay_within_the_recorded_figure``, ``tests/test_cibudget.py::test_points_within_ten_percent_pass``, ``test_points_past_ten_percent_fail``, ``test_points_per_run_of_a_bad_ledger_fails``

Found by running the tool as a new user
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 34 34

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - Ctrl-C was ignored by ``helda characterise``, which went on for minutes until SIGTERM ended it.
     - medium
     - SIGINT and SIGTERM are caught for the length of a command (``helda/interrupt.py``). The runners refuse queued runs and kill the runs in flight, which are recorded as ``stopped``, finished runs stay in the reuse store, nothing is written, and the command exits 130 or 143 with one line. The solver's workers ignore Ctrl-C.
     - ``tests/test_interrupt.py::test_sigint_stops_a_characterisation_and_its_finished_runs_are_reused`` (DHLx1 with a stub ngspice: status 130, at most two runs started after the signal, no process left, every finished run reused by the next command, which SIGTERM ends with 143), ``test_interrupt_kills_runs_in_flight_and_keeps_finished_ones``, ``test_deferred_work_stops_at_its_end_and_plain_work_at_once``
   * - U2
     - A second command on the same build folder emptied the first one's run folder, and the first died with a traceback.
     - high
     - A build folder is held by one command at a time through an ``flock`` on ``BUILD/helda.lock`` that names the holder (``helda/buildlock.py``). A second command is refused at once, and a lock left by a dead process is taken over with a note.
     - ``tests/test_interrupt.py::test_a_second_command_on_a_held_folder_is_refused_and_touches_nothing``, ``test_a_lock_of_a_process_that_no_longer_runs_is_taken_over``, ``test_a_garbled_lock_record_is_taken_over_and_named``
   * - U3
     - Conditions that a user causes ended in Python tracebacks.
     - medium
     - Every such exit is one ``helda: error:`` line with the cause and status 1.
     - ``tests/test_user_errors.py``
   * - U4
     - Whether a result depends on the worker count was not tested.
     - medium
     - No change was needed, and the test now guards the property. Unseen points come from a generator seeded for each table, a constraint table is filled row by row in one thread, and parallel delay points are keyed by their slew and load, not by the order in which they finish.
     - ``tests/test_workers.py::test_one_table_is_the_same_with_one_worker_and_with_three`` (DHLx1 D to Q rise, delay and slew with middles and unseen points, 91 runs with each worker count)

Found by measuring the committed library
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 34 34

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - Written leakage was a transient's average, 9% to 18% under the DC operating point in clock-low states.
     - high
     - Leakage is the operating point at abstol 1e-15 A; energies subtract the transient's quiescent power.
     - ``tests/test_second_simulation.py::test_clock_low_leakage_is_the_operating_point``, ``tests/test_leakage.py``
   * - L2
     - Arc energies came from delay runs at a 5 ps step: ICGx1's GCLK rise at 40 ps and 5.76 fF was 34% high.
     - high
     - Delay runs take a 1 ps largest step.
     - ``tests/test_arc_energy_step.py::test_arc_energy_is_written_at_a_converged_step``
