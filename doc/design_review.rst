snapccs: review findings and what holds them
============================================

This is the project's record of every review finding, with what holds it in the project now: a test, a
run, or the step of the architecture's order of work (section 11) that will build it.

The findings come from the reviews below. The first review of the plan is the document "snapccs: design
review of the architecture", sections "Ordinary operation", "Limits, errors and mode changes" and
"Budgets" (O1 to O5, L1 to L5, B1 to B5). The second review of the plan read the architecture and the
locked specification and raised four cases. The review of the changes after the first landing is the
section "Review of the changes after the first landing (commit 72f5d07)" of the same document (C1 to
C4), and the same review found the further rows marked 72f5d07. The review of the changes at commit
1680405 is the section "Review of the changes at commit 1680405" (D1 to D4). A review of the written
library at that commit ran ngspice at off-grid points and a mutation audit of the unit tests, and
gave the rows marked 1680405. The review of the changes at commit baac44d is the section "Review of the
changes at commit baac44d" (E1 to E6). A cold CI run and a second mutation audit at that commit gave
the rows marked baac44d. Tests are named by their pytest node ids, and ``make check`` is the
project's test command.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - O1, charge origin of the CCS vectors
     - clkbuf_8 A to X, 0.01 ns, 0.26 pF. The output dips 12.3 mV (3.2 fC) before it rises, so
       fractions counted only after the bump leave the vector 3.2 fC short of C * Vdd and a correct
       model fails the 2 fC row.
     - high
     - Charge is counted from the stimulus start with the bump included. Each fraction is taken at
       its last crossing, and the values are scaled to the measured charge.
     - ``tests/test_ccs.py::test_bumped_edge``,
       ``tests/test_ccs.py::test_bumped_vector_starts_where_the_charge_returns_to_zero``,
       ``tests/test_library.py::test_every_written_vector_holds_its_charge`` (every written vector
       within 0.5 fC of C * Vdd, positive for rise and negative for fall),
       ``tests/test_ccs.py::test_check_vector_charge_at_a_large_load`` (0.51 fC fails). Built for clkbuf_1 and clkinv_4. The review's own case waits for clkbuf_8 (step 2).
   * - O2, two extractions
     - With ``parasitics = "c"`` signoff simulates its own Magic extraction while the project
       characterises another, so the arcs check and every bench judge the tables against a different
       netlist.
     - high
     - ``hd_extracted`` names the project's file (``netlist = "build/extracted/{cell}.spice"``). F3
       is planted in ``hd_plain``, where signoff simulates the kit's unaltered SPICE.
     - ``signoff/hd_extracted.toml`` names the file that ``[flavour.extracted]`` of
       ``configs/sky130_hd.toml`` characterises, and ``make check`` signs both configurations off.
       F3 is not built yet (step 4).
   * - O3, a missed predicted corner fails CI
     - automotive_hot misses and loses its Liberty, and the per-corner playback rows then fail for
       want of it.
     - high
     - Predicted corners get their own configuration ``hd_corners``, judged by liberty, arcs and a
       ``no_corners`` heldout bench. Playback, receiver and stage rows run at tt.
     - Not built yet (step 5).
   * - O4, automatic leave-out hides planted faults
     - With F1 planted, a build that drops cells failing their own checks drops clkbuf_8. signoff
       then sees a missing cell and never the named row.
     - high
     - The build writes all it characterised. ``snapccs/characterise.py`` (``Setup``) leaves a part out only when
       ``exclude`` of the flavour's table (``[flavour.plain]``, ``[flavour.extracted]``) names it, and the writer raises rather than drop a
       table.
     - ``tests/test_liberty.py::test_missing_table_raises_naming_cell_and_table`` and the other
       cases that raise, ``tests/test_pending.py`` (an unreadable pending list fails ``make check``).
       No fault is planted yet (step 4).
   * - O5, F4 and F5 planted where both sides read them
     - Reversing T in the map shared by fit and prediction changes no prediction. L = 0 in
       ``wire.py`` zeroes the ladder and the reference line alike.
     - high
     - F4 reverses only the temperatures paired with training runs, and held-out points sit off the
       temperature midpoint. The stage bench computes its reference line's L with its own code,
       ``pushout_pct`` has a minimum of 5 %, and the line comparison is held on the RLC stage delay
       (``ladder_vs_line_pct`` at most 5).
     - Not built yet (steps 5 and 6).
   * - L1, the Miller bump at fast slew and small load
     - clkinv_4, 0.01 ns, 0.5 fF. The falling output first rises to 2.23 V, so a vector ending at
       C * Vdd stops at 76 % of the swing.
     - medium
     - As O1. The bump's own points and charge are kept in the compressed waveform as release 2
       targets.
     - ``tests/test_library.py::test_clkinv_4_fast_slew_small_loads_reach_the_rail`` (clkinv_4 at
       0.01 ns, every grid load from 0.5 to 5.8 fF, both edges),
       ``tests/test_ccs.py::test_vector_short_of_its_charge_misses_the_rail``. The bump kept in the
       compressed waveform is held by
       ``tests/test_ccs.py::test_bumped_vector_starts_where_the_charge_returns_to_zero``. Release 2's
       crossings at the fractions 0.2, 0.5 and 0.8 are not built yet (step 5).
   * - L2, the 2 fC bound at both ends of the load axis
     - clkbuf_8 at 1.5 ns and 0.909 pF (1636 fC): a 26-point vector integrated piecewise-linearly is
       9.5 to 11.8 fC over. At 0.5 fF (0.9 fC) an all-zero vector passes.
     - high
     - Charge-exact vectors, tail fractions 0.98 to 0.999 spaced in log(1 - q), and refinement of
       intervals whose trapezoid misses their charge. The project adds its own bound of 1 % of
       C * Vdd beside the 2 fC.
     - ``tests/test_ccs.py::test_refine_adds_points_where_a_trapezoid_misses_its_charge``,
       ``tests/test_ccs.py::test_check_vector_charge_at_a_large_load``, and the written vectors at the
       largest load as for O1. The 2 fC and 1 % rows belong to the playback bench, not built yet
       (step 4).
   * - L3, F4 invisible
     - At degree 3 and alpha 1e-3 to 1 the predictions are unchanged to 0.0, and a stationary
       Gaussian-process kernel is equally blind.
     - high
     - As O5, plus a unit test showing that the reflection in the shared map changes nothing.
     - Not built yet (step 5).
   * - L4, targets on the hull edge, held-out points inside
     - automotive_hot and cold_fast lie on the 125 C and -40 C edges, where the prediction variance is
       about twice that at the interior held-out points, and their CCS tables are never compared with
       a direct run.
     - high
     - Held-out points on both temperature edges and one inside. The heldout bench also compares
       every written target corner with direct runs on a 3 x 3 sample.
     - Not built yet (step 5).
   * - L5, planted faults become crashes
     - F1's negative rise current never crosses 0.9 V, the measurement raises and the bench exits
       non-zero. signoff counts the crash as no catch.
     - high
     - A model-side miss prints its error as a known lower bound and exits 0. Only ngspice or
       transistor-side failures exit non-zero. The written corners are a committed list.
     - Not built yet (step 4).
   * - B1, a cold CI overruns
     - All configurations from an empty cache count to 168 to 225 CPU-minutes against a 60-minute
       budget and CI's 120.
     - medium
     - The economies B2 to B5, with the counts as the limits (recounted at 70 to 83 CPU-minutes).
     - ``tests/test_characterise.py::test_plan_stays_within_the_budget`` and
       ``tests/test_characterise.py::test_check_caps_just_past_each_cap`` (8245 transients and 68
       ngspice processes for seven cells and their side states), and the cold runs of ``make bench``
       on 8 and 2 cores in ``reports/performance.md``. Built for this configuration.
   * - B2, benches re-characterise at every corner
     - Unseen points at every load midpoint, 13 slews and 5 corner runs come to 5,850 transistor runs
       plus as many playbacks.
     - medium
     - A fixed 3 x 3 unseen sample per arc and side state (135 a corner). Playback, receiver and stage
       at tt.
     - Not built yet (step 4).
   * - B3, model loading per cell and corner
     - 54 release 2 processes load models for 486 s against 920 s of transients, and mux2_1 alone
       sets the tail on 8 cores.
     - medium
     - One pipe-mode process per deck and worker, fed every point of its deck, with decks handed out
       largest first. A release 2 session loops over (V, T) points with ``alterparam`` and
       ``reset``, the temperature through ``.options temp={tval}``.
     - ``tests/test_spice.py::test_programs_on_two_decks_run_every_point_once_in_one_process_a_deck``,
       ``tests/test_spice.py::test_one_worker_serves_a_program_on_more_decks_than_it_keeps_alive``.
       The (V, T) loop and its test against ``.temp`` are not built yet (step 5).
   * - B4, fault runs re-check the library and miss the cache
     - Absolute paths in the decks make every cache key miss in signoff's copy, so each fault build
       becomes a cold characterisation past its time-out.
     - medium
     - Cache keys hold no project path. The deck inlines the kit's subcircuit text and names the model
       file as ``$PDK_ROOT/...``.
     - ``tests/test_library.py::test_copy_at_another_root_rebuilds_from_the_cache`` (zero transients,
       equal Liberty). Narrowing each fault's ``fails`` to its cell waits for the faults (step 4).
   * - B5, kept plots and waveform files
     - Without ``destroy`` a mux2_1 session keeps about 1.8 GB, and ``wrdata`` leaves about 5 GB
       under ``build/``, past signoff's 3 GB copy rule.
     - medium
     - The session saves only ``v(a_in)``, ``v(y_out)``, ``i(vload)`` and ``i(vin)``, ends each
       point with ``destroy all`` and writes ``wrdata`` into the worker's ``tmp/``. Each file is
       deleted once its point is cached, or on any failure (``snapccs/spice.py``).
     - ``tests/test_library.py::test_build_holds_no_large_file_but_liberty``, and the peak ngspice
       memory per process in ``reports/performance.md``. The test leaves out ``build/signoff/``,
       signoff's own report folder, whose reference CSV and logic logs pass 100 kB with seven cells.
   * - Second review, case 1: no bound on the CCS figures
     - A driver model that plays back 30 % late can end in SIGNOFF PASS.
     - high
     - With the benches, ``signoff/hd_plain.toml`` gets ``[[spec]]`` rows at the architecture's bounds
       (section 6) and F1 and F2 name them. The specification's owner is asked to lock them.
     - Not built yet (step 4). Pending row ``brief:spec:hd_plain-bench-rows``.
   * - Second review, case 2: cache key and device models
     - The key held the model file only by its ``$PDK_ROOT`` path, so a model revised in place
       returned old results.
     - high
     - The key carries a hash of the section file that the decks include, with the kit's folder
       written as ``$PDK_ROOT``, and of every file it includes, followed recursively and computed once
       a run (``snapccs/cache.py``, ``models_hash``). The include pattern no longer runs across the
       line end.
     - ``tests/test_characterise.py::test_models_hash_follows_consecutive_includes``,
       ``tests/test_characterise.py::test_models_hash_does_not_depend_on_where_the_kit_lies``,
       ``tests/test_characterise.py::test_kit_revised_in_place_misses_the_cache``.
   * - Second review, case 3: receiver capacitance off by a factor of two
     - A pin of about 2 fF written as 4 fF passes the receiver bench.
     - high
     - ``rcap_err_pct`` gets a maximum, and the bench sizes its resistor per pin so that a 10 %
       capacitance error exceeds the delay bound.
     - Not built yet (step 4). Pending row ``brief:bench:receiver-rcap-err-max``.
   * - Second review, case 4: slowest side state
     - A correct slowest-state vector of a21oi_2 compared with side state 00 uses about 7 times its
       bound.
     - high
     - Each side state of an arc is now a conditional group of its own (row 1680405, optimistic slew),
       so playback compares each group with the cell held in its own state.
     - Not built yet (step 4). Pending row ``brief:bench:playback-side-states``.
   * - C1, side states against the timed-path gate
     - a21oi_2 B1 to Y rising is 158 ps at 10 fF with A1,A2 = 10 (the slowest state, which the
       library carries) and 116 ps with 00. A path that holds 00 gets 238 ps from OpenSTA against
       196 ps from ngspice, 21 % apart on an exact model.
     - high
     - The review's fix held the side inputs at the state each written entry came from. Since each
       state became a conditional group (row D1), OpenSTA times such a path with the side inputs free
       and takes the worst over the groups, and each pin is compared with the worst over one ngspice
       run per state. The spread of the states is reported.
     - ``tests/test_paths.py::test_gate_judges_against_the_worst_state``,
       ``tests/test_paths.py::test_worst_over_states_takes_arrival_and_slew_from_different_states``
       and ``make paths``: on the committed path ``in9`` (a21oi_2 B1 into 10 fF) ``r9_2/Y`` rises at
       284.3, 307.2 and 326.8 ps in the states 00, 01 and 10, and OpenSTA is 3.3 %
       (``dmp_ceff_elmore``) and 3.1 % (``ccs_ceff``) off the worst (``reports/sta_paths_plain.md``).
       Playback is not built yet (pending row ``brief:bench:playback-side-states``).
   * - C2, the overhead budget with pipe mode
     - A ``reset`` after each ``alterparam`` costs 0.034 to 0.061 s against 0.25 to 0.30 s a
       transient (14 %, and 44 % at 0.08 s transients). Large decks handed out largest first leave
       392 base points on one of 2 workers and 343 on the other (ratio 1.43).
     - medium
     - Load, stimulus and side levels change by ``alter`` where that needs no ``reset``, decks stay
       small enough to balance (one per arc and side state), and the ratio is measured on 2 and 8
       cores. The budget stands.
     - Built: pipe mode with ``alter`` (bit for bit the values a ``reset`` gives), one deck per arc
       and side state, each side level on its own DC source in the deck, largest first. ``tests/test_spice.py::test_alter_sets_the_values_that_alterparam_and_reset_set``,
       ``tests/test_spice.py::test_batch_and_pipe_mode_give_identical_figures``. ``make bench`` at
       commit 0e2c807 (seven cells, 17 decks) measured 1.25 on 8 cores and 1.18 on 2, and at commit
       fe058cb (both flavours, 34 decks) 1.31 and 1.33. With the section file of the device models, at
       commit af2206c, it measured 1.12 and 1.13, within the budget of 1.2
       (``reports/performance.md``).
   * - C3, the cut tried is not the cut the plan names
     - clkbuf_1 at 0.5 fF and 10 ps, rising. The output rises to +22 mV, dips to -279 mV at
       127.3 ps, and the charge is zero again at 133.4 ps, where the current is 84 % of its peak. A cut
       at the last non-positive current (127.3 ps) carries 1.155 C * Vdd.
     - medium
     - Fixed. Each written vector starts at the last zero of charge before the last crossing of the
       1 % fraction (``snapccs/ccs.py``, field ``t_zero`` of ``compress``, and ``vector``).
     - ``tests/test_ccs.py::test_bumped_vector_starts_where_the_charge_returns_to_zero``,
       ``tests/test_ccs.py::test_cut_at_the_bump_extremum_would_carry_the_bump_twice``,
       ``tests/test_library.py::test_clkbuf_1_rising_into_the_smallest_load_starts_at_the_charge_zero``. The OpenSTA run of the abort
       case on the written vectors is the ``snapccs paths`` step of ``make check``, reported in
       ``reports/sta_paths_plain.md``.
   * - C4, predicted times can lose their order
     - In the case of C3 the charge-zero time and the 1 %, 2 % and 5 % times lie 0.22, 0.22 and
       0.63 ps apart. One swapped pair makes OpenSTA warn (1178, non-increasing index) and integrate
       a negative step.
     - medium (high for release 2, as the review grades it)
     - Fixed for release 1. Every written ``index_3`` increases strictly at the six significant
       digits written, and ``snapccs/liberty.py`` raises otherwise. Release 2 regresses the start time
       and the logarithms of the gaps.
     - ``tests/test_library.py::test_every_written_index_3_increases_strictly``,
       ``tests/test_liberty.py::test_vector_times_that_merge_at_six_digits_raise``. The regression
       of the gaps is not built yet (step 5).
   * - 72f5d07, VDD not defined
     - OpenSTA's ``ccs_ceff`` and ``prima`` stop with messages 1700 and 1720 because the library does
       not define VDD.
     - high
     - Fixed. The header carries ``voltage_map("VDD", <vdd of the corner>)``.
     - ``tests/test_liberty.py::test_vdd_is_mapped_once_at_the_corner_voltage``, and the
       ``snapccs paths`` run.
   * - 72f5d07, ``ccs_ceff`` aborts
     - OpenSTA's ``ccs_ceff`` aborts on clkbuf_1 at input slews of 334 and 454 ps (a
       ``std::vector`` index assertion, exit -6).
     - high
     - Fixed. OpenSTA pins a vector's last voltage to vdd and divides by the last step, which was zero
       in single precision on nine clkbuf_1 vectors with a flat tail. Each vector now ends where its
       last interval carries at least 1e-4 of the charge, and starts at the charge zero of C3. Cause
       and runs: "snapccs: method notes", section "Output current vectors".
     - ``tests/test_ccs.py::test_vector_tail_leaves_a_last_step_clear_of_zero``,
       ``tests/test_library.py::test_every_written_vector_ends_on_a_step_clear_of_zero``, and the
       ``snapccs paths`` run in ``make check`` (paths ``in3`` and ``in4`` at 0.334 and 0.454 ns, both
       edges).
   * - 72f5d07, ``prima`` off ngspice
     - OpenSTA's ``prima`` differs from ngspice by 25 to 246 %.
     - medium
     - Reported, not gated. The cause lay in the vectors' start as OpenSTA reads them: prima's source
       depends on voltage only, so a bump at 0 V stalls it, and OpenSTA then reports stale threshold
       times instead of an error. With the start at the charge zero prima is within 8.4 % on every
       pin. Runs: "snapccs: method notes", section "Timed paths in OpenSTA".
     - The ``snapccs paths`` run, reported in ``reports/sta_paths_plain.md``.
   * - 72f5d07, ``report_dcalc`` segfault
     - ``report_dcalc`` with ``ccs_ceff`` and no parasitics ends in a segmentation fault in
       OpenSTA 3.1.
     - medium
     - None. It is a fault of OpenSTA, and the project's scripts do not use that command.
     - None.
   * - 72f5d07, 17 significant digits
     - Values and indices of the Liberty were written with 17 significant digits.
     - medium
     - Fixed. Six significant digits are written. The committed sample was regenerated.
     - ``tests/test_liberty.py::test_numbers_carry_six_significant_digits``,
       ``tests/test_liberty.py::test_every_written_number_has_at_most_six_significant_digits``,
       and signoff's ``[[rebuilt]]`` check of the sample.
   * - 72f5d07, no test on the vectors' time axis
     - ``t_ref0`` was moved and all 52 tests still passed.
     - high
     - Fixed by two tests.
     - ``tests/test_spice.py::test_capdut_vectors_start_at_the_ramp_and_hold_half_charge_at_the_reference``
       (both edges of the ideal-buffer case),
       ``tests/test_library.py::test_vector_half_charge_time_matches_the_delay_table`` (every written
       vector against ``cell_rise`` or ``cell_fall`` within 5 % or 2 ps).
   * - 72f5d07, the charge test built its own vector
     - The library's currents multiplied by -2 passed.
     - high
     - Fixed. The check runs on the written vectors.
     - ``tests/test_library.py::test_every_written_vector_holds_its_charge`` (``check_vector_charge``
       on every written vector).
   * - 1680405, optimistic slew
     - mux2_1 A0 rise_transition at 0.758 ns and 0.751 fF: the one unconditional group wrote 32.0 ps,
       from the state slowest by delay, where the other state gives 39.9 ps (3.94 times the bound).
       A1 fall_transition at 1.2 to 1.45 ns and 4 to 6.4 fF was written 12 to 14 ps below the slower
       state, so a downstream stage saw an optimistic slew.
     - high
     - An arc with several side states is written as one timing group per state, with ``when`` and
       ``sdf_cond`` of that state and its own tables and vectors, and no unconditional group.
     - ``tests/test_library.py::test_conditional_groups_hold_ngspice_off_the_grid`` (the review's
       points, each group against ngspice in its own state),
       ``tests/test_library.py::test_multi_state_arcs_are_written_as_conditional_groups_only``,
       ``tests/test_library.py::test_every_conditional_group_holds_its_own_state``,
       ``tests/test_characterise.py::test_each_state_is_a_group_of_its_own_with_its_when``, and
       signoff's arcs check, which compares each group with the state its ``when`` allows.
   * - 1680405, a step between grid points
     - Where the delay-slowest state of mux2_1 A0 and A1 changes, near 5 fF at large input slews, the
       written rise_transition stepped. At 1.45 ns and 5.06 fF 82.75 ps was interpolated against
       77.81 ps simulated, 1.27 times the bound. The widening had measured this miss (6.43 times its
       target) and the library was written anyway.
     - high
     - Each conditional group is one circuit state and widens its own grid. The midpoints that the
       widening simulated and did not keep are judged in units of the specification's bound, per
       group and table (``build/summary.json``), and ``make unseen`` fails above 1. A group that
       misses is left out by its flavour's ``exclude`` with a pending row.
     - ``tests/test_library.py::test_conditional_groups_hold_ngspice_off_the_grid`` (A0 and A1 at
       1.45 ns and 5.06 fF), ``tests/test_unseen.py`` (a group just past 1, unequal misses in both
       orders, a missing or garbled summary), ``tests/test_characterise.py::test_unseen_is_the_worst_final_midpoint_of_each_table``,
       ``tests/test_characterise.py::test_unseen_leaves_out_midpoints_the_grid_kept``,
       ``tests/test_library.py::test_worst_unseen_point_by_a_second_simulation`` (the summary's
       worst figure again from a fresh ngspice run and the written table), and the ``make unseen``
       step of ``make check``.
   * - D1, OpenSTA keeps the slew of groups whose ``when`` is false
     - a21oi_2 B1 in three groups, one ``cell_rise`` scaled by 1.3 and another group's
       ``rise_transition`` by 1.5. With A1 = A2 = 0 held by case analysis, the arrival follows
       ``when`` (510.1 ps), but the slew stays 473.9 ps against that state's 315.9 ps, so the next
       clkinv_4 is 11 % late.
     - medium
     - A path through a multi-state arc is timed with no case analysis on that cell, so OpenSTA takes
       the worst arrival and slew over the groups. ngspice runs the path once per side state, and each
       pin is compared with the worst arrival and the worst slew over those runs.
     - ``scripts/probes/conditional_groups.py`` (what OpenSTA 3.1 propagates with the side inputs free
       and with case analysis: "snapccs: method notes", section "Timed paths in OpenSTA"),
       ``tests/test_paths.py::test_committed_cases_leave_side_ports_untimed_in_opensta``,
       ``tests/test_paths.py::test_parse_sta_takes_untimed_side_pins_a_group_a_state_and_disabled_side_arcs``,
       ``tests/test_paths.py::test_worst_over_states_takes_arrival_and_slew_from_different_states``,
       and ``make paths``.
   * - D2, the CI sample's budget and coverage
     - The proposed CI sample (clkbuf_8, nand2_1, clkinv_4, a21oi_2) holds 56 % of the written points,
       drops mux2_1, and still comes to about 38 min on 2 cores for plain and extracted.
     - high
     - CI keeps every cell and characterises on committed grids written by ``make grids``, with a
       fixed 3 x 3 unseen sample a group as the 5 % or 2 ps gate in every run.
     - ``configs/grids/plain.toml`` and ``make unseen``;
       ``tests/test_grid.py::test_missing_group_fails``,
       ``tests/test_grid.py::test_garbled_grid_file_fails``,
       ``tests/test_grid.py::test_grid_that_is_not_strictly_increasing_fails``,
       ``tests/test_grid.py::test_sample_lies_off_the_grid_in_both_axes_and_in_the_last_interval``,
       ``tests/test_characterise.py::test_committed_grid_without_the_group_fails``, and the CI times of
       ``make bench`` in ``reports/performance.md``.
   * - D3, ``table2D`` holds its border values
     - A 4 x 3 table of x^2 + 10 y gives 0 below both axes and 29 beyond both. As a CCS source it
       would carry the first ``index_3`` current from the start of the simulation, about 7 fC before
       the edge against 1.4 fC in a 0.79 fF load.
     - medium-high
     - The table file carries zero-current columns before the first time and V_out rows extended to
       -0.3 V and Vdd + 0.3 V, and the time outside the characterised range is counted.
     - Not built yet. It is the issue "Release 1 playback: the CCS driver as a current source into
       unseen lumped loads, the receiver model against the transistor pin, and faults F1, F2 and F3".
   * - D4, ``bench.py`` beside the package ``bench/``
     - With ``bench/__init__.py``, ``import snapccs.bench`` loads the package and ``bench.py``'s
       ``main`` is unreachable. Without it, ``python3 -m snapccs.bench.playback`` fails.
     - medium
     - ``make bench`` stays in ``perf.py``. No ``bench.py`` exists in the package.
     - ``tests/test_layout.py::test_make_bench_lives_beside_the_bench_package_not_in_it``.
   * - 1680405, an import circle and the scheduler spread over three modules
     - ``cli`` imported ``paths`` and ``perf``, both imported ``cli`` back, and ``characterise``,
       ``spice`` and ``pool`` imported each other inside functions.
     - medium
     - The package is layered from ``cli`` down to ``project``, ``kit`` and ``model``. The scheduler
       is ``runner.py``, the workers ``pool.py``, ngspice I/O ``spice.py``, and the timed paths the
       package ``paths/``. Written Liberty is read by ``liberty.py`` alone.
     - ``tests/test_layout.py::test_the_package_has_no_import_circle``,
       ``tests/test_layout.py::test_nothing_imports_the_command_line``,
       ``tests/test_layout.py::test_every_import_inside_a_function_gives_its_reason``.
   * - 1680405, pin capacitance from the smallest state
     - ``pin_tables`` taking the smallest state instead of the largest for the pin's ``capacitance``
       passed every unit test. An understated pin capacitance makes every driver of that pin look fast.
     - high
     - A test on a two-group, two-state input.
     - ``tests/test_characterise.py::test_pin_capacitance_is_the_largest_over_two_groups_of_two_states``
       (the largest in either group order and either state order).
   * - 1680405, vector end
     - The clamp that zeroes the last current at a ringing turn was removed and nothing failed.
     - medium
     - A case whose turn, rounded to six digits, lies just past the zero of current.
     - ``tests/test_ccs.py::test_vector_ends_at_zero_current_when_the_rounded_turn_passes_the_zero``
       (both edges; on the planted copy the last current was -7.2e-8 mA).
   * - 1680405, receiver split
     - ``receiver_caps`` splitting C1 and C2 at the first crossing of the delay threshold instead of
       the last passed.
     - medium
     - A pin whose input glitches across 50 % before its edge. An ideal capacitor alone cannot show
       the fault, because its charge depends only on the end voltages, so the pin is 2C during the
       glitch and C during the edge.
     - ``tests/test_measure.py::test_receiver_caps_hold_the_edge_not_an_earlier_glitch_across_the_threshold``
       (both edges; on the planted copy C1 came out 2C).
   * - 1680405, vector start
     - ``compress`` taking the first zero of charge instead of the last before the 1 % time passed.
     - medium
     - A bump with two dips.
     - ``tests/test_ccs.py::test_vector_starts_at_the_last_zero_of_charge_after_two_dips`` (both
       edges; on the planted copy the start was the first zero, 0.04 ns).
   * - 1680405, simulation window
     - ``ArcJob.estimate`` sizing the window from the fastest state passed the unit tests, and the
       settle check would then raise at run time.
     - medium
     - A test with two states of different delays.
     - ``tests/test_characterise.py::test_simulation_window_comes_from_the_slower_state`` (both
       orders of the states).

   * - E1, a sub-grid and a factor on delay
     - A local cubic over a 4 x 4 sub-grid of the clkbuf_1 tables missed grid points by 3.76 times the
       bound, and a factor on delay missed a21oi_2 B1 ``cell_fall`` by 21 times.
     - high
     - The tt waveform times a fitted ratio of times from the start of the input ramp, with the
       sub-grid's density chosen by its measured miss.
     - ``make subgrids`` (``configs/grids/vt.toml``, each group's sub-grid with its measured miss;
       14 of the 17 extracted groups need their whole committed grid),
       ``tests/test_fit.py::test_a_factor_on_delay_misses_across_the_zero_of_the_tt_delay``,
       ``tests/test_fit.py::test_log_ratio_of_t50_holds_where_the_delay_is_near_zero``,
       ``tests/test_train.py::test_sample_lies_off_the_subgrid_with_one_point_in_its_last_interval``.
   * - E2, a corner that misses cannot leave CI green
     - The heldout rows were the worst over every held-out point, so a corner taken off the list still
       failed them.
     - high
     - Each held-out point belongs to its nearest target, and the rows judge the written corners only.
     - ``tests/test_train.py::test_a_corner_left_unwritten_moves_out_of_the_rows``,
       ``tests/test_vt.py::test_a_target_with_no_heldout_point_fails``,
       ``tests/test_vt.py::test_committed_plan_holds_every_rule``.
   * - E3, release 2 on every cell does not fit CI
     - About 4,760 transients at 4 x 4 and 11,490 at 7 x 7, against a CI of about 37 min.
     - high
     - CI runs release 2 on a fixed sample of cells as ``hd_corners_sample``.
     - ``signoff/hd_corners_sample.toml`` (clkinv_4, clkbuf_8, mux2_1) in ``make check``,
       ``signoff/hd_corners.toml`` in ``make release``,
       ``tests/test_train.py::test_release2_counts_hold_the_sample_under_its_cap_and_fail_just_past_it``.
   * - E4, cold_fast on a shipped point
     - The kit's ``ff_n40C_1v95`` holds 1.95 V at -40 C.
     - medium
     - cold_fast moves to 1.90 V, -40 C.
     - The locked ``signoff/hd_corners.limits.toml``, ``snapccs corners`` (``reports/corners.md``),
       ``tests/test_corners.py::test_target_shipped_at_other_process_fails``.
   * - E5, the heldout charge rows passed by construction
     - A predicted vector scaled to hold C * Vdd matches the direct run's total for any shape.
     - medium
     - The rows compare the delivered charge at the direct run's 10, 50 and 90 % charge times.
     - ``tests/test_train.py::test_a_stretched_prediction_moves_the_charge_figure`` (a 1 % stretch
       against the hand calculation).
   * - E6, the section file read half-written
     - signoff runs bench commands side by side, and a file rewritten in place can hand another
       ngspice a truncated copy.
     - low
     - ``build/models/<process>.spice`` is written before any ngspice or signoff run (``make models``),
       through a temporary file and a rename, and only when its text changes.
     - ``tests/test_kit.py::test_section_file_is_written_only_when_its_text_changes`` (a reader that
       opened the old file still reads all of it after a rewrite).
   * - D3, table2d holds its border values
     - Outside its table, ``table2d`` keeps its last output, so a source would carry current from the
       start of the run.
     - medium-high
     - The table file holds zero columns before the first vector time and after the last, and rows
       from -0.3 V to Vdd + 0.3 V. Beyond the family's voltages the slope dI/dV is cut to zero or
       below, because the two nearest curves can lie microvolts apart and drove a 0.79 fF load to
       -79 V.
     - ``tests/test_source.py::test_table_is_zero_before_the_first_time_and_after_the_last``,
       ``tests/test_source.py::test_beyond_the_points_the_source_never_pushes_away``,
       ``tests/test_source.py::test_ngspice_table2d_plays_the_table``,
       ``tests/test_bench.py::test_ngspice_plays_a_charge_exact_vector_into_its_own_load_within_a_tenth_of_a_femtocoulomb``.
   * - Playback between grid points
     - The first playback source blended two slews at equal time after the reference time and drew
       straight lines in V between the grid curves. Six of seven cells missed their playback rows, by up
       to 25 times the bound in slew (clkbuf_8 falling at 1.244 ns into 0.93 fF).
     - high
     - Slews are blended at equal charge fraction, seven vectors blended in load join the family inside
       the played load's interval, and the family is a monotone cubic in V (method notes, "Playback and
       receiver benches").
     - ``tests/test_source.py::test_source_between_slews_at_equal_charge_fraction``,
       ``tests/test_source.py::test_source_refined_around_its_load_plays_the_grid_load_unchanged``,
       ``tests/test_source.py::test_between_points_the_cubic_bends_where_a_chord_would_not``. Every
       playback row of both configurations passes in ``make signoff``; F1 turns the delay row of
       clkbuf_8 into 512 times the bound.
   * - Receiver model against a resistive drive
     - The C1/C2 model holds each pin's charge within 3.9 % at the midway slews but misses the
       resistor-driven pin's delay by 2.5 to 7.6 times the bound on every pin, because a slow ramp
       through R lags by R dQ/dV at the threshold, where the first stage's Miller charge peaks.
     - high
     - Every pin's receiver model is left out of both libraries and listed with its figure in
       ``signoff/pending``. A model that follows dQ/dV at the threshold, or a receiver check with
       another driver, is the specification owner's decision, because C1 cannot hold both the charge
       and the resistive delay. F2 waits for a written receiver model.
     - ``signoff sim <configuration> receiver_<cell>`` (uncommitted code on commit 9d574d7).
   * - baac44d, model loading
     - A clean-clone CI on CPUs 0 and 1 took 44.6 min, of which roughly 9 min were about 105 model
       loads of 10 s each, because ngspice reads every section of ``sky130.lib.spice``.
     - high
     - Every deck includes the section file, which holds the ``tt`` section's own ``.param`` and
       ``.include`` lines. A missing section, a missing include and any other card fail with their
       name.
     - ``tests/test_spice.py::test_section_file_gives_the_figures_of_the_kit_lib_line`` (second
       simulation), ``tests/test_kit.py::test_section_file_names_a_missing_section``,
       ``tests/test_kit.py::test_section_file_names_a_missing_include``,
       ``tests/test_kit.py::test_section_file_refuses_a_card_it_would_drop``. ``make bench`` at commit
       af2206c: a clean-clone CI of 18.5 min on CPUs 0 and 1 and 6.8 min on 8 cores, with 13.1 s of
       model loading in 39 characterisation processes on 2 cores (``reports/performance.md``).
   * - baac44d, the path runs
     - Each of the 64 path runs took about 13 core-seconds at a step chosen for the tables' 5 % or
       2 ps, and the two flavours ran one after the other.
     - medium
     - The step is the largest whose arrival and slew at every pin lie within 0.5 % of a run at a
       fifth of it, and both flavours run in one pool.
     - ``scripts/probes/path_step.py`` at commit 6bdfb00 chose 2 ps (method notes, "Timed paths in
       OpenSTA"). ``make bench`` at commit af2206c: the timed paths took 1.2 min on CPUs 0 and 1
       (``reports/performance.md``), and both flavours pass the 10 % gate
       (``reports/sta_paths_plain.md``, ``reports/sta_paths_extracted.md``).
   * - 459048d, chains
     - Chains of clkinv_4 and nand2_1 arrived 13.8 % early: arcs saw a straight ramp.
     - high
     - Inputs are 0.6 an inv_1 chain's edge, 0.4 a ramp, written as ``normalized_driver_waveform``.
     - ``make paths``, chains ``in23`` to ``in26``.
   * - baac44d, mutants that survived
     - Of 65 planted bugs the unit tests caught 52: a device check without its length comparison, a
       capacitor between two ports counted on one, a Magic error with exit 0, the extraction key
       without ``extract.py``, the cache key without the point's kind, a failed point kept in the
       memo, a conditional group after an unconditional one, ``when_of`` giving ``None``, a side pin
       timed on its fall edge only, a held instance given a side record, ``grid_rows`` naming the best
       table, a bound of 0, and ``or`` for ``and`` in the narrowing of a ``when``. Three femtofarad
       assertions of ``tests/test_devices.py`` could not fail.
     - medium
     - A test for each, shown to fail on its mutant in a scratch copy and to pass on the code.
     - ``tests/test_devices.py::test_other_width_or_length_fails[length]``,
       ``tests/test_devices.py::test_port_capacitance_by_hand``,
       ``tests/test_extract.py::test_magic_run_that_prints_an_error_fails_though_it_exits_0_and_writes_the_netlist``,
       ``tests/test_extract.py::test_extraction_key_follows_the_module_that_edits_magic_output``,
       ``tests/test_cache.py::test_calibration_and_arc_points_with_the_same_numbers_have_their_own_keys``,
       ``tests/test_runner.py::test_a_failed_point_is_never_in_the_memo``,
       ``tests/test_liberty.py::test_a_conditional_group_after_one_with_no_when_raises``,
       ``tests/test_liberty.py::test_when_of_reads_each_group_its_own_when``,
       ``tests/test_paths.py::test_parse_sta_fails_on_a_side_pin_timed_on_either_edge_alone``,
       ``tests/test_paths.py::test_combine_runs_gives_a_held_instance_no_side_state_record``,
       ``tests/test_characterise.py::test_grid_rows_name_the_table_with_the_worst_unseen_miss``,
       ``tests/test_unseen.py::test_a_bound_of_zero_fails``,
       ``tests/test_logic.py::test_when_naming_the_related_pin_must_hold_on_both_of_its_levels``.

The first review gave no severities, and neither did the second review or the rows marked 72f5d07
and 1680405. Those severities, and those of the rows marked baac44d, are ours: high where the finding makes a correct model fail, lets a
fault pass or lets a miss be written, medium otherwise. C1 to C4, D1 to D4 and E1 to E6 carry the
grades of their reviews.

The first review also lists points seen but not worked to a failing case. The one the project holds
now is the code version in the cache key. The key carries a hash of ``measure.py``, ``ccs.py``,
``reduce.py`` and the deck template, and since the second review's case 2 a hash of the device models'
section file and of every file it includes as well (``tests/test_characterise.py::test_kit_revised_in_place_misses_the_cache``).

Evidence
--------

Second review, case 1
~~~~~~~~~~~~~~~~~~~~~

The locked ``hd_plain`` limits hold the reference and arc limits and one corner, and no ``[[spec]]``
row (read from ``signoff/hd_plain.limits.toml``). signoff does not simulate ``output_current`` or
``receiver_capacitance``, and its arcs check says so in a note on every run. The bounds the rows will
carry are ``delay_bound_used`` and ``slew_bound_used`` at most 1, ``charge_err_fc`` at most 2,
``charge_err_pct`` at most 1, and the receiver figures.

Second review, case 2
~~~~~~~~~~~~~~~~~~~~~

Counting the files that the hash covered showed a second fault. The include pattern ran across the
line end and read every other ``.include`` of a file as part of the previous one's section.
``spice.model_files`` on the kit's ``sky130.lib.spice``, section ``tt``, listed 25 files at commit
5f74ac9 and lists 119 since the fix (commit e11263d). In
``test_kit_revised_in_place_misses_the_cache`` a copy of the kit gains one line in
``models_fet.spice``, and the same point's key then misses the cache, so the run simulates it again.

Second review, case 3
~~~~~~~~~~~~~~~~~~~~~

This case was worked by hand, because the receiver bench does not exist yet and no simulation was run.
A clkbuf_1 pin of about 2 fF is driven through 500 ohm. Writing 4 fF moves the pin's delay by about
0.69 * 500 ohm * 2 fF = 0.7 ps, which is inside the 2 ps floor, so the bound used stays well below 1.

Second review, case 4
~~~~~~~~~~~~~~~~~~~~~

``python scripts/probes/a21oi_2_b1_states.py`` was run at commit 875e080 on sky130_fd_sc_hd__a21oi_2,
B1 falling (Y rising), slew 0.1 ns, load 0.128 pF (the kit's largest for that arc), tt, 1.80 V, 25 C,
plain netlist. It runs one ngspice session per side state with the project's deck
``snapccs/decks/arc.sp``. The delays from B1 to Y at 50 %:

.. list-table::
   :header-rows: 1

   * - A1,A2
     - Delay (ps)
   * - 00
     - 773
   * - 01
     - 1038
   * - 10
     - 1057

The slowest state is 37 % slower than state 00.

``report_dcalc`` in OpenSTA 3.1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The review at commit 72f5d07 gave this evidence: in OpenSTA 3.1, ``report_dcalc`` with the
``ccs_ceff`` delay calculator and no parasitics read ends in a segmentation fault. The project's
scripts do not call ``report_dcalc``, and the fault is recorded here as OpenSTA's.
