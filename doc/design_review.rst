Design review
=============

This is the project's one review table. Each row is a finding, with the failing case, its severity,
the fix (or the reason for none) and the test or run that covers it. When your work changes the
design, add its rows here.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - O1
     - ``sdf_cond`` is written as an expression (``RDEN == 1'b1 && PGMEN == 1'b0``). The Verilog
       ``$width(posedge STROBE &&& <wire>)`` names a wire, so a simulator annotates no COND WIDTH
       and an audit that compares strings passes.
     - high
     - Each ``sdf_cond`` is a named condition. cells/odcw_dfsr_1.v and cells/odcw_strbcap_1.v declare
       each as a wire equal to its ``when``. ``odcw lint-lib --verilog`` compares every sdf_cond with
       its wire by truth table, and ``make lint`` runs it on every written library.
     - ``tests/test_lint.py::test_sdf_cond_against_the_wires``, ``::test_swapped_sdf_cond_is_found``,
       ``tests/test_faults.py::test_sdf_cond_swap_is_found_by_lint``; the planted fault
       tests/faults/sdf_cond_swap.patch (signoff's faults check)
   * - O2
     - SDF WIDTH is taken from the pin-level scalar, the largest table value. With a kit-shaped
       table (0.154, 0.833, 2.5 ns) the SDF holds 2.5 ns where OpenSTA requires 0.154 ns at 10 ps.
     - high
     - ``odcw sdf`` writes each WIDTH from the timing group's table at the slew OpenSTA uses at that
       pin (out.slews.json), and takes a pin-level scalar only where the pin has no timing group.
       ``odcw audit-sdf --slews`` reads the tables at the same slews. The pin-level group holds the
       largest value that is not edge-limited.
     - ``tests/test_sdf_write.py::test_hand_interpolation_off_grid``,
       ``tests/test_sdf_checks.py::test_dfsr_lines``, ``::test_incident_variants``,
       ``tests/test_sdf_audit.py::test_tables_at_the_slews``,
       ``tests/test_liberty_write.py::test_pin_level_value_is_largest_not_edge_limited``
   * - O3 = L5
     - The incident case is written as pin-level ``constraint_high`` groups only, or as timing
       groups in a cell with no other constraint arc. OpenSTA then requires 0.000, and the study
       would record "no violation" as OpenSTA's behaviour.
     - high
     - tests/cases/strobe_incident.lib holds three variants (pin-level groups, timing groups alone,
       timing groups and a setup arc), and ``python3 -m odcw.incident`` times each with and without
       ``set_case_analysis`` (reports/incident-opensta.md). Measured: the pin-level variant gets no
       check, the timing groups alone require 0 ns, and the variant with a setup arc requires
       11000 ns (slack -10886.0010 ns) with or without case analysis.
     - ``tests/test_incident.py::test_each_variant_ran_in_each_run``,
       ``::test_setup_variant_has_a_width_check``
   * - O4
     - One bisection per ``when`` writes one stored level, while signoff's arcs check holds the
       width for either level. The result is a failed arcs check or a width that is optimistic for
       one level.
     - high
     - A probe passes only if all its points pass. CLK pulses write 0 and 1, and SET_B and RESET_B
       widths run at CLK low and at CLK high.
     - ``tests/test_measure.py::test_clock_pulse``, ``::test_async_pulse``,
       ``tests/test_probe_worst.py::test_probe_is_the_worst_of_its_points``,
       ``tests/test_side_states.py::test_async_width_probes_both_clock_levels``.
   * - O5 = L3
     - At 0.5 and 1.5 ns slew a pulse narrower than its own ramp (slew/0.6) has no flat top, and
       ngspice PULSE reads PW <= 0 as held to the end. The ``lo`` probe then passes, so the bracket
       check stops ``make lib``.
     - high
     - Stimuli are PWL trapezoids from rail to rail, never PULSE. The search starts at slew/0.6 and
       writes an entry that passes there as the floor, marked edge-limited. Counting edge-limited
       entries apart in calibration is not built yet (``plan:calib/histograms``).
     - ``tests/test_search.py::test_floor_that_passes_is_edge_limited``,
       ``::test_floor_that_fails_searches_normally``, ``tests/test_measure.py::test_floor``,
       ``tests/test_deck.py::test_pwl_monotonic_at_the_floor``.
   * - L1
     - A failing setup/hold probe leaves Q unswitched, so a TRIG/TARG ``.measure`` on Q finds no
       crossing and every search aborts in its first round.
     - medium
     - Pass/fail is read from end-state values (``FIND v(node) AT=t``, MIN/MAX over a window). An
       ngspice error, a failed measure, a truncated run or an unparsed line is an error.
     - ``tests/test_measure.py::test_level1_end_band``, ``::test_level0_end_band``,
       ``::test_standing_half_swing``, ``tests/test_spice.py::test_failed_meas``,
       ``::test_no_end``, ``::test_garbled_line``, ``::test_nan_value``.
   * - L2
     - An audit that counts COND lines passes OpenSTA's merge (one unconditioned WIDTH, counts in
       balance) and flags a correct own SDF when pin-level copies double the group count.
     - high
     - ``odcw audit-sdf`` matches lines and groups per instance, pin, check, edge and condition. An
       unconditioned line over conditional groups is "conditions dropped", each group without its
       own line is "missing", and a pin's width is taken from its timing groups only, so the
       pin-level copies are not counted again.
     - ``tests/test_sdf_audit.py::test_opensta_drops_the_conditions``,
       ``::test_dropped_condition_on_tables``, ``::test_missing_and_duplicate``,
       ``tests/test_sdf_write.py::test_incident_audits_clean``
   * - L4
     - A STROBE slew of 3 ns lies outside a 0.01 to 1.5 ns index. OpenSTA extrapolates to 5.0 ns
       while the own SDF would write a value that ignores the slew.
     - medium
     - ``odcw sdf`` refuses a slew outside a table's index with an error that names the instance,
       pin, edge and slew, and writes no SDF. A slew exactly on the first or last index point is
       written.
     - ``tests/test_sdf_write.py::test_slew_at_and_past_the_index``, ``::test_no_sdc_is_below_the_index``,
       ``tests/test_sdf_checks.py::test_slew_at_and_past_the_index_ends``,
       ``::test_constrained_slew_past_the_index``
   * - B1
     - Claim: ``alterparam`` needs ``reset``, which re-parses the models for every point, so the
       budgets are 7 to 51 times low.
     - low
     - None needed. A run shows that the models are parsed once a deck.
     - Run: ``odcw bench --corner tt_025C_1v80 --points-timing`` on 2026-12-19 (one point
       0.40 CPU-s, 20 points 3.03 CPU-s, so 0.14 CPU-s a point after one model load).
   * - B2
     - The arc lists overrun a cap of 2,000 runs a cell-corner (strobe cell 2,492, sdfrtp_2
       calibration 3,013), and the cap forces a silent cut.
     - medium
     - The cap is ``run_limit`` in cellset.yaml, verification and retries included, and
       ``odcw bench`` fails over it. Runs are cut by batching (16 points a deck), never by dropping
       entries. Neighbour-centred brackets are not built yet (``plan:search/neighbour-brackets``).
     - ``tests/test_bench.py::test_limit_exactly_met``, ``::test_one_run_over_limit``. Run:
       ``make bench`` (797 and 839 of 2000 runs).
   * - B3
     - Constraint tables depart from linear interpolation by 14 to 41 ps mid-interval (42 kit tt
       tables), so a res + 5 ps gate between grid slews fails everywhere. A later draw of 32
       off-grid points a corner found half of them off by more than res + 5 ps, five on the unsafe
       side.
     - high
     - The unseen-point gate (``odcw verify``) runs at grid entries, at times absent from the probe
       log. The between-points gate, with grid points added until it holds, is not built yet
       (``plan:figure/between-slew-interpolation``).
     - ``tests/test_verify_plan.py::test_plus_minus_at_res_plus_5ps``,
       ``::test_logged_plus_moves_up_by_0p1ps``, ``::test_logged_minus_moves_down_by_0p1ps``. Run:
       ``make verify`` (52 of 52 entries met at each corner).
   * - B4
     - 0.2 s a run holds for a 3 ns span only. The long-channel program path (widths of tens of ns)
       takes 2 s or more a point and 16 rounds.
     - medium
     - Not built yet (``plan:cell/odcw_strbcap_1``). The program path is sized for 2 to 10 ns
       widths, and each template is budgeted by its span. Resolution is set per arc class
       (``resolution_ps`` in cellset.yaml).
     - Run: ``make bench`` after ``make all`` of 2026-12-20 (README, Cost). A program-mode point of the
       strobe cell spans up to about 30 ns, and odcw_strbcap_1 ran 13865 to 18121 transient runs and
       105603 to 147768 simulated ns a corner with its setup and hold tables (limits 20000 and 170000).
   * - B5
     - Model loads were left out of the budget. 469 decks at 10 s take 78 minutes alone, and CI
       would overrun 120 minutes on 2 cores.
     - medium
     - The FET model subset is the default, equal to the whole ``.lib`` section at one point per
       corner. Each template runs one deck a round. Targets are 600 CPU-s a cell-corner and CI
       within 60 minutes on 2 cores.
     - ``tests/test_model_subset.py::test_subset_equals_whole`` (tt, ss, ff). Run: ``make bench``
       on 2026-12-19 (206.1 and 215.9 CPU-s). ``.ci/run`` prints each step's time.
   * - C1
     - A latch's closing edge moves no output. Setup of D against STROBE fall, with the reference D
       change 2 ns early, gives no crossing after the fall or a negative d_ref. dlxtp_1 and dlrtp_4
       (setup_falling, recovery_falling) fail alike.
     - high
     - d_ref runs from the event of each reference point (``t_watch``): the CLK edge of a flip-flop,
       and for a latch the data event. The reference event stands two bracket widths away (3 ns at
       the present brackets, 32 ns for the program-mode setup of the strobe latch). The strobe
       latch's setup of D against its three closing edges takes D->Q from the D edge, keyed by D's
       transition. The kit latches are not characterised yet
       (``plan:calib/sky130_fd_sc_hd__dlxtp_1``, ``plan:calib/sky130_fd_sc_hd__dlrtp_4``).
     - ``tests/test_criteria.py::test_reference_from_the_data_event_of_a_latch``,
       ``::test_reference_points_move_the_event_two_bracket_widths``,
       ``tests/test_latch_setup_hold.py``, ``tests/test_latch_setup_second.py``
   * - C2
     - The hold rule "never more than 10% from the old rail" fails every probe where Q is written
       0->1 at the edge, so every hold entry widens out to an error. A first build of the new rule
       watched Q from the edge + 1.1 d_ref, when Q is only just past 50% (d_ref is a 50% time), so
       every hold probe failed too.
     - medium
     - Hold passes if Q is past 50% towards the level D held at the edge by the edge + 1.1 d_ref and
       stays within 10% of that rail from the edge + 1.1 times the reference's time to reach 10% of
       the rail, to the end. The old-rail rule is kept for removal only, with a 10% band.
     - ``tests/test_criteria.py::test_hold``, ``::test_hold_watches_from_the_rail_time``,
       ``::test_glitch``, ``::test_push_out``
   * - C3
     - On an ideal clock OpenSTA takes each check's clock-side slew from set_clock_transition (0 by
       default). CLK high width measured 220.0 ps with input transition 0.05 ns and 216.5 ps once
       set_clock_transition 0.05 was added, so a slews file holding 0.05 disagrees on every clock
       check.
     - high
     - sta/write_sdf.tcl prints the clock's own slew on a pin that an ideal clock reaches, because
       ``get_property slew_max_rise`` reads 0 there. tests/cases/strobe_top.sdc sets both
       transitions inside the index, and ``odcw sdf`` reads <design>.sdc beside the Verilog when no
       ``--sdc`` is given.
     - ``tests/test_sdf_write.py::test_hand_interpolation_off_grid`` (clock rise 0.4 ns, fall
       0.05 ns), ``::test_incident_audits_clean``
   * - C4
     - 15.3 runs and 3.7 CPU-s per constraint entry. About 1,100 constraint and 2,800 delay entries
       then take about 4,600 CPU-s, 38 minutes of char alone on 2 cores, and sdfrtp_2 alone needs
       about 2,070 runs.
     - medium
     - Budget of at most 8 runs and 1.8 CPU-s per constraint entry, verification included. Built:
       brackets centred on a finished neighbour, and references shared by CLK transition. Not met:
       19.1 to 19.2 runs and 3.0 to 3.3 CPU-s an entry, most of them in the refinement's window
       checks and the unseen-point gate, which no lever may drop (``plan:search/cost-per-entry``).
     - ``tests/test_search.py::test_neighbour_probes_fewer_than_class_brackets``,
       ``::test_neighbour_waves_find_every_value``, ``::test_neighbour_bracket_that_misses_widens``.
       Run: ``make bench`` on 2026-12-20 (README, Cost).
   * - S1
     - In the capture-register form the next state samples the mode at STROBE fall. With STROBE=1
       RDEN=1 D=1 IQ=0, then RDEN=0, then STROBE=0, silicon stores 1 and the function says 0, so
       signoff's logic check fails at every corner.
     - high
     - odcw_strbcap_1 is written in the latch form, ``latch ("IQ","IQ_N")`` with enable
       ``STROBE&(RDEN|PGMEN)`` and data_in D, exact for any order of the three pins.
     - Run: ``signoff run signoff/odcw.toml``, whose logic check runs the cell at every corner with
       ``legal = "!(RDEN & PGMEN)"`` (README, Sign-off).
   * - S2
     - Mode-pin setup to STROBE rise in an ff clocked on !STROBE. Nothing stores at STROBE rise, so
       signoff finds no race and the own bench's ``lo`` never fails.
     - high
     - Each mode pin gets hold against STROBE rise and setup against STROBE fall in its mode
       (F56). D gets setup and hold against each closing edge (STROBE fall per mode, RDEN and PGMEN
       fall).
     - Run: ``signoff run signoff/odcw.toml`` of 2026-12-20, whose arcs check simulates each of these
       groups at every corner (README, Sign-off); ``tests/test_runt_enable.py``
   * - S3
     - Signoff's logic step is max(2 ns, 4 x cell + 5 x transition), while a program write takes 2
       to 10 ns. The vector changes before the master is written, and logic fails in program mode.
     - medium
     - ``step_ns = 40`` for odcw_strbcap_1 in signoff/odcw.toml, above its slowest program write
       plus STROBE->Q at hot_low_supply (README, The strobe-capture cell). ``odcw lint-lib --signoff``
       checks it against each built library: it must exceed the largest high width plus the largest
       delay of the cell.
     - ``tests/test_lint.py::test_step_ns_just_past_the_slowest_write``; run: signoff's logic check
       of the strobe cell, program mode included, and ``make lint``.
   * - S4
     - Program points span about 20 ns (about 2 CPU-s each). About 78 program entries a corner at 8
       runs take about 3,700 CPU-s at three corners where 420 were budgeted, and ``odcw bench``
       passes because it counts runs only.
     - medium
     - cellset.yaml states ``simulated_ns_limit`` for each cell-corner and for its delay decks, and
       ``odcw bench`` sums the transient time of every run (cached runs too) and fails a cell-corner
       over either limit. A program point needs no write lead-in: the operating point at t = 0 stores
       its first level through the open latch, which is what ``.ic`` on the stored node would give.
     - ``tests/test_bench.py::test_simulated_ns_exactly_at_and_one_over_limit``,
       ``::test_delay_ns_over_limit``; run: ``make bench`` (README, Cost).
   * - S5
     - The closing-edge rule of C1 (d_ref from the data event), applied to a flip-flop's capture
       edge, lets setup drift to the metastable point.
     - high
     - The reference follows the storage group: CLK->Q from the edge for an ff, D->Q from the data
       event for a latch. The setup and hold tables of odcw_dfsr_1 take CLK->Q from the edge, and those
       of the strobe latch D->Q from the D edge.
     - ``tests/test_built_figures.py::test_setup_entry_second_route`` (odcw_dfsr_1),
       ``tests/test_latch_setup_second.py`` (the strobe latch)
   * - 2R-1
     - SET_B and RESET_B recovery/removal conditions were the wrong way round (RESET_B ``when`` !D,
       SET_B ``when`` D). The decks release RESET_B with D = 1 and SET_B with D = 0, the only
       states in which a late release changes Q.
     - high
     - cellset.yaml gives RESET_B ``when`` "SET_B&D" (``sdf_cond`` rst_d1) and SET_B ``when``
       "RESET_B&!D" (``sdf_cond`` set_d0). The lint-lib rule is not built yet
       (``plan:command/lint-lib``).
     - ``tests/test_side_states.py::test_when_holds_in_deck_side_levels``.
   * - 2R-2
     - STROBE->Q delay is written once for both modes, so one mode is timed with the other's
       delay.
     - high
     - STROBE->Q and D->Q delay per mode, each with its ``when`` and ``sdf_cond`` (README, The
       strobe-capture cell).
     - No test yet. The strobe cell's delay tables would hold it.
   * - 2R-3
     - Mode-pin setup/hold against one STROBE edge only lets a runt internal strobe pass.
     - high
     - RDEN and PGMEN get hold against STROBE rise and setup against STROBE fall, in the two
       directions that make a short enable. The other two directions store the same level in either
       order and have no table (F56).
     - ``tests/test_runt_enable.py``, ``tests/test_mode_pin_directions.py``
   * - 2R-4
     - The asynchronous pulse width is taken at one clock level. At tt_025C_1v80 and 10 ps slew
       RESET_B needs 280 ps with CLK low and 340 ps with CLK high (SET_B 130 ps and 110 ps).
     - high
     - measure.py runs each SET_B and RESET_B width probe at CLK low and at CLK high, and it passes
       only if both pass. ``odcw verify`` runs both levels at V ± (res + 5 ps).
     - ``tests/test_built_figures.py::test_reset_width_differs_by_clock_level`` (a 480 ps RESET_B
       pulse resets with CLK low only, on the netlist with junctions and wiring),
       ``tests/test_side_states.py::test_async_width_probes_both_clock_levels``.
   * - F1
     - spice.py's error scan matched ``Error`` on any line, so a deck whose title line holds the
       word failed.
     - medium
     - Only ngspice's own error lines, anchored at the line start, are read.
     - ``tests/test_spice.py::test_error_word_in_title_and_comment_runs_clean``,
       ``::test_real_error_still_fails``.
   * - F2
     - The cache key did not cover the simulator, so a result of another ngspice version was
       reused without a run.
     - high
     - The version line of ``ngspice -v`` enters the key.
     - ``tests/test_cache.py::test_key_changes_with_simulator_version``,
       ``::test_warm_rerun_under_one_version_all_hits``.
   * - F3
     - config.py missed a ``.subckt`` line with leading white space or with ports continued on
       ``+`` lines.
     - medium
     - Both forms are read.
     - ``tests/test_config.py::test_subckt_indented``, ``::test_subckt_ports_continued``
       (tests/cases/netlist_indented.spice, tests/cases/netlist_continued.spice).
   * - F4
     - verify.py took a pulse entry's floor from the entry's key name.
     - medium
     - The floor is taken from the arc class.
     - ``tests/test_verify_plan.py::test_floor_from_class_not_key_name``.
   * - F5
     - Liberty values written with ``%.10f`` lost every value below 5e-11 ns.
     - low
     - Values are written with 10 significant digits.
     - ``tests/test_liberty_write.py::test_tiny_values_keep_their_digits``.
   * - F6
     - The merged Liberty was not committed, so you could not see the library without a run.
     - low
     - ``make samples`` copies each merged library to lib/odcw__<corner>.lib, and signoff's
       ``rebuilt`` check compares these samples with the fresh build.
     - Run: ``signoff run signoff/odcw.toml`` on 2026-12-19 (rebuilt, 2 of 2 passed).
   * - F7
     - The module docstrings carried method text and cited the design notes.
     - low
     - Each docstring is a title only. The method text is in README.md.
     - No test yet. A check that each module docstring is one line would hold it.
   * - F8
     - A failed ``odcw char`` left the last run's <cell>.stats.json and <cell>.verify.stats.json
       behind, so ``odcw bench`` printed counts of another run.
     - medium
     - ``odcw char`` removes every result file of the cell before it searches.
     - ``tests/test_char_errors.py::test_failed_ngspice_run``,
       ``::test_bracket_that_does_not_bracket``
   * - F9
     - ``odcw merge`` with an output path that is also an input overwrote that input.
     - low
     - The merge refuses an output that is one of its inputs.
     - ``tests/test_merge.py::test_output_that_is_an_input_raises``
   * - F10
     - The error scan anchored ``doAnalyses`` at the line start, while ngspice can print it after a
       value on the same line (``0.00000e+00doAnalyses: ...``), so such an error passed.
     - medium
     - ``doAnalyses`` is matched anywhere in a line; the title echo lines are skipped before the scan.
     - ``tests/test_spice.py::test_ngspice_error_lines_fail``
   * - F11
     - The tests imported odcw from wherever an editable install pointed, so a second clone of the
       project (as CI makes) had the tests of one tree run the code of the other.
     - medium
     - tests/conftest.py puts this tree's src/ first, for the tests and their subprocesses.
     - Run: ``make test`` after ``.ci/run`` in another clone (267 passed on this tree's code).
   * - F12
     - The process factor of operating_conditions is 1.0 in every sky130_fd_sc_hd file, so a corner
       matched on that attribute pairs a tt corner with ff and ss files of the same voltage and
       temperature.
     - high
     - ``odcw corners`` takes the process corner from the first word of the default
       operating_conditions name. A word that is not a process of the kit, or a name of the kit's form
       (ff_n40C_1v95) that states another temperature or voltage than the group, is an error naming the
       file and the field.
     - ``tests/test_corners.py::test_match_needs_the_process``, ``::test_unknown_process_word``,
       ``::test_name_against_values``
   * - F13
     - liberty-parser reads a whole file character by character (about 16 s for the 12.8 MB tt file
       with one cell kept), so listing 18 files, two of them near 70 MB, would take many minutes.
     - medium
     - Only the text before the first ``cell (`` group is parsed, and the library group is closed
       after it. A file with no ``cell (`` group is reported as truncated.
     - ``tests/test_corners.py::test_case_header_fields`` (the text after ``cell (`` is not Liberty),
       ``::test_bad_header_named_and_others_printed``
   * - F14
     - A header whose voltage_unit is not 1V states its operating voltage in that unit, so a corner
       in volts would never match it, or match the wrong file.
     - low
     - The voltage is scaled by voltage_unit (1V, 100mV, 10mV, 1mV) before the match. Any other unit
       is an error.
     - ``tests/test_corners.py::test_case_header_fields`` (a 1mV header)
   * - F15
     - OpenSTA interpolates between grid points, where nothing was measured. On the first landing's
       4-slew and 3 x 3 grids the review's draw of 32 off-grid points found 16 at tt_025C_1v80 and 11
       at hot_low_supply off by more than res + 5 ps, 5 of them unsafe (V + 6 ps still fails, for
       example removal of RESET_B at 803.5 and 106.3 ps, written 186.2 ps).
     - high
     - ``odcw char`` refines every table. It checks the midpoint of every interval of each axis at
       every index value of the other axis, every cell centre of a 2-D table and the kink of a pulse
       table against the table's interpolation. Where one is off by more than res + 5 ps, the point
       joins the index, and the new entries are searched. This repeats up to ``refine.passes`` times
       (4). A table that still misses is left out of the library and must stand in signoff/pending as
       ``grid:<cell>:<corner>/<arc>``, or ``odcw verify`` fails. ``odcw verify`` also runs the
       gate at off-grid points that the refinement never simulated.
     - ``tests/test_refine.py``, ``tests/test_refine_measure.py``, ``tests/test_verify_between.py``.
       Run: ``odcw draw --seed 20261219 --points tests/cases/review_draw_unsafe.yaml`` gives 5 of 5
       survivors on the first landing's library and 0 of 5 on the refined one (README, Figures).
   * - F16
     - Midpoints along each axis alone leave the centre of a 2-D cell unchecked, and there the error
       is about the sum of the two axes' errors. A trial run at tt_025C_1v80 met every edge midpoint,
       while the gate found removal of RESET_B at 71.25 and 255 ps unsafe (V + 6 ps failed).
     - high
     - The centre of every cell is a check point. A missed centre splits the axis whose interpolation
       error, estimated from the second difference of the index values, is the larger, because
       splitting both axes tripled the entries for no gain.
     - ``tests/test_refine.py::test_missed_centre_splits_the_bent_axis``,
       ``::test_both_orders_of_finding_give_one_grid``
   * - F17
     - A pulse table's kink, where the cell's own width meets the floor slew/0.6, is not at an
       interval midpoint. At hot_low_supply a kink point placed short of the true kink left CLK high
       with the midpoint of its next interval within the window (-4.5 ps), while the gate at 255.1 ps
       slew found V - 6 ps (425.9 ps) passing, so the written width was more than 6 ps too wide.
     - medium
     - The kink of every interval whose ends differ in edge limitation is itself a check point,
       estimated from the two nearest cell-limited points and the floor. A missed kink or midpoint
       adds the kink too.
     - ``tests/test_refine.py::test_kink_near_an_index_value_is_found_by_its_own_check``,
       ``::test_refined_pulse_table_holds_between_every_point``
   * - F18
     - A new grid point searched from a bracket about the table's interpolation failed to bracket after
       4 widenings at hot_low_supply (CLK high at 240.1 ps slew, where the interpolation stood 145 ps
       above the limit), and the whole cell was not written.
     - medium
     - A kink point starts from its floor. A bracket set about a guess doubles at each widening, so 4
       widenings reach 31 times its width.
     - ``tests/test_refine_measure.py::test_kink_point_from_its_floor``,
       ``tests/test_search.py::test_growing_bracket_doubles_each_widening``
   * - F19
     - A kink estimate planned before a pass's midpoints were measured moved once they were, so the
       pass looked for a check it never ran (KeyError at tt_025C_1v80 on SET_B).
     - medium
     - The checks of a pass are planned once and used for both the measurement and the comparison.
     - ``tests/test_refine.py::test_kink_estimate_moved_by_a_measured_midpoint``
   * - F20
     - A searched value stands up to one resolution above the true limit, so a midpoint found 5.5 ps
       below the interpolation, within res + 5 ps, can still pass at V - (res + 5 ps) in the gate.
     - low
     - A midpoint holds when the limit lies in (V - 5 ps, V + 6 ps], so the low side allows
       res + 5 ps less one resolution. A check first probes only the two ends of that window and
       searches on only where the limit lies outside it.
     - ``tests/test_refine.py::test_window_edges``, ``tests/test_refine_measure.py``
   * - F21
     - The CLK high and low widths share one timing group, but their tables refine to different
       indexes, and the writer took one index for the group.
     - medium
     - Each table of a group may carry its own ``index_1`` and ``index_2``, and the templates follow
       every table's shape.
     - ``tests/test_liberty_write.py::test_each_table_keeps_its_own_index``,
       ``::test_opensta_reads_refined_tables_with_no_warning``,
       ``tests/test_refine_measure.py::test_refined_grid_writes_each_table_its_own_index``
   * - F22
     - The run limit of 2000 transient runs a cell-corner was stated for 52 entries. The refined
       tables hold 155 to 163 entries and need about 3,000 runs a cell-corner, so bench would fail on
       a count the limit never foresaw.
     - medium
     - The limit is restated as 3600 runs. That is 22 runs an entry at 163 entries, where 2000 allowed
       38 an entry at 52. The target of section 8, 8 runs an entry with verification, is still not
       met (19.3 to 19.9 measured) and stands in signoff/pending as ``plan:search/neighbour-brackets``.
     - Run: ``make bench`` (README, Figures).
   * - F23
     - OpenSTA 3.1.0's write_sdf takes a pin's WIDTH from the last conditional group in the Liberty
       file, not the larger one: with the program-mode group last the line holds 11000.0004, with
       the read-mode group last 142.4570.
     - high
     - None in OpenSTA. ``odcw sdf`` writes one COND line a group, and ``odcw audit-sdf`` reports
       the dropped conditions. The study records both orders (runs 1 and 5).
     - ``tests/test_incident.py::test_library_run_ran_each_variant``,
       ``::test_observations_from_recorded_runs``. Run: reports/incident-opensta.md.
   * - F24
     - OpenSTA 3.1.0's read_sdf keeps one WIDTH annotation a pin and edge. Of two COND WIDTH lines the
       last one sets the required width (11000 ns as written, 142.457 ns with the lines swapped),
       whatever the case analysis, and report_annotated_check names check_pgm_start as annotated in
       both orders.
     - high
     - None in OpenSTA: you cannot time a mode-dependent width in OpenSTA from such an SDF. The study
       records both orders (runs 3 and 4), and the SDF that ``odcw sdf`` writes is for simulators
       that match COND to the Verilog's named conditions.
     - ``tests/test_incident.py::test_sdf_runs_read_each_variant``. Run: reports/incident-opensta.md.
   * - F25
     - OpenSTA writes a setup check whose rise and fall values are equal with no edge on the data
       port (``(SETUP D (negedge STROBE) ...)``), and an audit that keys on the edge reports both
       Liberty tables as missing.
     - medium
     - A port with no edge stands for both edges in ``odcw audit-sdf``, and a reference port with no
       edge takes the one edge the Liberty gives.
     - ``tests/test_sdf_audit.py::test_opensta_drops_the_conditions``
   * - F26
     - Liberty's ``sdf_cond`` on a recovery or removal group covers both events, and OpenSTA writes
       the COND on both ports, while the Verilog model named the condition on the first event
       only. An annotator that matches conditions per event would then leave the check unannotated.
     - medium
     - ``odcw sdf`` writes the COND on both ports, as OpenSTA does, and cells/odcw_dfsr_1.v names the
       condition on both events of each ``$recovery`` and ``$removal``.
     - ``tests/test_sdf_write.py::test_incident_audits_clean``; signoff's logic check simulates the
       model.
   * - F27
     - A preset or clear arc has no ``when``, so its table must hold the slowest side state that it
       allows. Measured at tt_025C_1v80: RESET_B->Q differs by up to 38% between CLK low and CLK
       high, so a table from one state would be optimistic by that much.
     - high
     - Every delay entry runs all four CLK and D levels of a preset or clear arc (both D levels of a
       clock edge) and keeps the slowest delay with the transition of that same run.
     - ``tests/test_delay.py::test_side_states``, ``::test_slowest_state_in_both_orders``,
       ``::test_tables_pick_per_entry_and_name_the_inverted_output``; signoff's arcs check at three
       corners.
   * - F28
     - Q_N falls when SET_B falls, so the arc of Q_N from SET_B is a ``clear`` arc. A first build
       wrote it as ``preset`` with a ``cell_fall`` table, which OpenSTA and signoff read without a
       complaint.
     - medium
     - The inverted output takes the other of ``preset`` and ``clear`` and the other unateness.
     - ``tests/test_delay.py::test_tables_pick_per_entry_and_name_the_inverted_output``
   * - F29
     - The delay and capacitance runs (498 a corner) would have pushed a cell-corner past the
       constraint run limit of 3600, which was stated for the constraints alone.
     - low
     - They are counted apart, against ``delays.run_limit`` (600) in cellset.yaml, and ``odcw bench``
       prints them in a second table with the cell-corner's CPU seconds.
     - ``tests/test_bench.py::test_delay_runs_exactly_at_their_limit``,
       ``::test_one_delay_run_over_its_limit``, ``::test_missing_delay_counts``
   * - F30
     - A capacitance run ended 0.2 ns after its ramp, before a RESET_B fall had cleared the flop
       (about 0.5 ns at tt), so the run could not show that the flop did what it set up.
     - low
     - The run goes on to the settle time and checks the end state of Q and Q_N, while the charge is
       still taken over the ramp and 0.2 ns after it.
     - ``tests/test_pin_capacitance.py::test_wrong_end_state_raises``,
       ``::test_transient_charge_matches_ac_sweep`` (within 0.75% of an AC sweep over the bias)
   * - F31
     - Yosys 0.69's dfflibmap ignores ``clear_preset_var1`` and ``clear_preset_var2``: it maps a
       reset-wins flop onto a cell where set wins with no warning, and takes an inverted output from
       Q_N, which is low while both SET_B and RESET_B are low.
     - medium
     - None in odcw. The test checks that the written library says ``L`` for both, and it records
       Yosys's behaviour on a set-wins copy of the library.
     - ``tests/test_yosys_map.py``
   * - F32
     - OpenSTA leaves SET_B->Q and RESET_B->Q out of every arrival unless
       ``sta_preset_clear_arcs_enabled`` is set, so a timed path through them would compare nothing.
     - medium
     - sta/timed_path.tcl sets it, and the gate fails on any pin or edge missing from either side.
       A preset or clear arc in ngspice is run at CLK low and CLK high, and the slower one is
       compared, as the table holds the slowest side state.
     - ``tests/test_timed_path.py``; run: ``make timed-path``.
   * - F33
     - One setup table for both edges of D, from probes that had to pass writing 0 and writing 1,
       held the slower write for both. signoff's arcs check then found the rise_constraint at
       cold_high_supply (71.25 ps CLK, 1000 ps D) too large: 323.6 ps in the table, while the cell
       works at 226.5 ps, 30% short, with no glitch and under 1% push-out.
     - high
     - Setup and hold are searched for each edge of D as arcs of their own (``sense: rise`` and
       ``fall``), joined in one timing group as rise_constraint and fall_constraint.
     - ``tests/test_criteria.py::test_recovery_and_setup_put_the_deadline_on_q``,
       ``::test_hold_watches_from_the_rail_time``; signoff's arcs check at three corners.
   * - F34
     - At cold_high_supply the hold of a rising D at 1.5 ns CLK and 1.0 ns D transition passes at
       -23.2 ps and fails at -12.2 ps. A window check that finds its early end passing and its late
       end failing stopped ``odcw char`` for the whole cell.
     - medium
     - Such a check misses its table with the reason. The table is left out of the library and
       stands in signoff/pending with the numbers, like a table that misses the bound.
     - ``tests/test_refine.py::test_window_that_passes_early_and_fails_late_misses_its_table``,
       ``tests/test_refine_measure.py::test_window_that_passes_low_and_fails_high_is_a_note``,
       ``tests/test_verify_between.py::test_table_missed_on_a_window_names_why``
   * - F35
     - A reference point of a setup deck stopped on "Timestep too small", and the measures that
       followed the aborted tran ended ngspice with status 1 ("no simulations run"), which failed
       the deck instead of running the point again.
     - medium
     - A run that exits with status 1 is read anyway where points may fail, and it stands only if
       every error line belongs to a point that stopped on its time step. The measures after an
       aborted tran are listed as its consequences.
     - ``tests/test_spice.py::test_point_failure_with_a_later_measure``
   * - F36
     - The pending key of a missed table, ``odcw:grid:...``, names the signoff configuration
       ``odcw``, so ``signoff run`` refuses it as naming no check of that configuration.
     - medium
     - The key is ``grid:<cell>:<corner>/<arc>``, a name of the project's own.
     - ``tests/test_verify_between.py::test_missed_table_needs_its_pending_row``; run:
       ``make signoff`` with the row of cold_high_supply.
   * - F37
     - A reference run for every entry doubled the runs of the refinement (1192 reference points
       at tt_025C_1v80, one for each entry and midpoint).
     - medium
     - Replaced by F68: CLK->Q moves with the transition of an event 3 ns away (F44), so every
       entry and check point runs its own reference.
     - ``tests/test_built_figures.py::test_bench_counts_from_probe_log``,
       ``tests/test_criteria.py::test_reference_points_move_the_event_two_bracket_widths``
   * - F38
     - The run limit of 3600 transient runs a cell-corner was stated for 8 tables with end-state
       criteria. 12 tables with references, at 319 to 342 entries, need 6,099 to 6,527 runs, and the
       limit that the plan names (entries x 8 and retries, 2,560 to 2,740) fails bench at every
       corner.
     - medium
     - The limit is restated as 8000 runs, 23 to 25 an entry. This is a budget restated for the
       measured need, not an accuracy bound, and a reviewer may judge it an eased gate. The target
       of 8 runs an entry stands in signoff/pending. With the interpolated pairs (F40) and the
       netlist with junctions (F39) a cell-corner took 5103 to 6004 runs, and the limit is
       tightened to 7000.
     - ``tests/test_bench.py::test_limit_exactly_met``, ``::test_one_run_over_limit``; run:
       ``make bench`` (README, Cost).
   * - F39
     - An own netlist with bare w and l has no junction or wiring capacitance. The kit's dfrtp_1 in
       that form is a median 37.2% fast on CLK->Q against Magic's C-only extraction of its layout,
       so odcw_dfsr_1 described a cell about a third faster than a drawn one.
     - high
     - ``python3 -m odcw.geometry apply`` writes ad, as, pd and ps from a rule derived on that
       extraction (end, contacted and shared diffusions), and one capacitor to VGND on each internal
       net (0.475 fF a gate and 0.085 fF a diffusion). cells/schematic holds the drawn netlists,
       and ``make netlists`` writes cells/. A device that already carries ad is refused. The rule
       brings the kit cell to a median 1.4% of its extraction. It was derived on that same cell,
       and ports get no wiring.
     - ``tests/test_geometry.py`` (a series stack, a contacted device, a second apply, garbled
       lines, the derived constants, the committed netlists); run: ``python3 -m odcw.geometry
       check`` (reports/geometry-check.md)
   * - F40
     - Bisection spends 5 rounds on a 32 ps bracket though every recovery, removal, setup and hold
       probe also measures how far it passed or failed, and a bracket that moved probed its old end
       again.
     - low
     - A probe returns its margin (V) with its verdict. Where both ends of a bracket have one, the
       round probes a pair 1 ps apart about the interpolated limit, then about the line through a
       missed pair, at most 3 pairs before bisection. An end probed before is not probed again. The
       value still rests on a failing and a passing probe 1 ps apart. At tt_025C_1v80 the search took
       10.5% fewer runs (5147 to 4607), with every value within 1 ps of the bisection's.
     - ``tests/test_search.py`` (a linear and a bent margin, a missed pair, the pair count, a pass
       below a fail, no margin, a margin against its verdict, a known end),
       ``tests/test_criteria.py`` (margins of push-out and glitch, both levels, both orders)
   * - F41
     - ``tran 10p`` lets ngspice take 10 ps steps, and ``meas max`` sees only the computed points:
       a hold glitch read 0.078 V at a 10 ps step, 0.100 V at 5 ps and 0.134 V at 2 ps, so a
       glitch near the 0.18 V band could pass at 10 ps and fail at a finer step.
     - medium
     - No change of the step. ``odcw verify --max-step 3p`` runs the whole gate with ngspice's step
       capped at 3 ps, and at tt_025C_1v80 all 523 points met (293 entries, 230 between them). A cap
       of 2 ps stops a reference point on "Timestep too small". The capped gate is a check you run,
       not a CI gate.
     - ``tests/test_deck.py::test_capped_step_follows_every_stop``,
       ``::test_garbled_step_cap_fails``; run: ``odcw verify --corner tt_025C_1v80 -j 8 --max-step 3p
       --report reports/verify-step-tt_025C_1v80.md``
   * - F42
     - The model subset of kit.model_header (models_fet.spice and the parameter files) has no
       sky130_fd_pr__special_nfet_01v8, which the kit's dfrtp_1, dfbbp_1, dlrtp_4, sdfrtp_2 and
       dlxtp_1 contain, so a deck of a kit cell stops with "unknown subckt".
     - medium
     - The geometry check loads the whole tt section. The calibration cells will need the same or a
       wider subset; it stands with them in signoff/pending.
     - run: ``python3 -m odcw.geometry check``
   * - F43
     - The gate moved V - (res + 5 ps) of a width entry 0.1 ps off the probe log, and at hot_low_supply
       (SET_B, 278.461 ps slew) that V - 6 ps was the floor itself, so the moved time lay below the
       floor and the deck refused the overlapping ramps: ``odcw verify`` failed.
     - medium
     - A must-fail time that the move puts below the floor is dropped, as no narrower full-swing
       pulse exists, and the entry runs its must-pass side only.
     - ``tests/test_verify_plan.py::test_minus_moved_off_the_log_below_the_floor_has_no_minus``
   * - F44
     - d_ref is taken once for each CLK transition, at the table's first constrained transition
       (F37), on the ground that it depends on the CLK transition only. At hot_low_supply on the
       netlist with junctions it does not: with RESET_B released 3 ns before a 1.325 ns CLK edge,
       CLK->Q is 965.1 ps after a 0.01 ns release and 961.1 ps after a 1.35 ns one (the same at 2
       and 1.5 ns early, so the difference persists). The 4.5 ps earlier deadline moves the
       recovery limit there by more than 6 ps.
     - medium
     - Fixed by F68.
     - ``tests/test_built_figures.py::test_recovery_between_entries_second_route[hot_low_supply]``;
       run: that test's deck with RESET_B at 0.01 and 1.35 ns, 3, 2 and 1.5 ns early
   * - F45
     - The first drawn strobe cell opened its program path with a transmission gate of L 12 um and
       cut the keeper while the gate was open. The gate's channel charge is drawn from the storage
       node x when it opens, so a STROBE pulse in program mode over unchanged data moved x past the
       inverter threshold: at tt_025C_1v80 Q fell from 1.8 V to 0.2 mV in the low-width point that
       holds 1, and the search of the program-mode low width stopped with no passing width after 4
       widenings. A short program pulse could store the wrong level.
     - high
     - x carries a storage capacitance (an nfet and a pfet gate, W 1 um, L 1 um, one of them
       inverted at either level), the read gate and the input inverter are scaled up to keep the
       read width, and the long gate is shortened to L 4.5 um. Its channel charge falls to about a
       third while x's capacitance triples. A keeper cut late by two long-channel inverters was
       tried first and made it worse at hot_low_supply (Q down to 0.31 V). Q now stays above 1.59 V
       there, and above 1.78 V at tt_025C_1v80.
     - Every STROBE low-width probe in program mode opens the program path over unchanged data and
       requires that Q and Q_N never cross half the swing (``tests/test_latch_stimuli.py``
       checks the stimulus); run: ``make verify`` (README, The strobe-capture cell).
   * - F46
     - A latch point stored its first level through the open latch and closed it 0.5 ns before the
       event, as the flip-flop's points do. The close kicks x past its rail, and x relaxes over
       nanoseconds, so program-mode delays came out 5% to 7% above signoff's own runs (STROBE->Q
       rise at tt_025C_1v80, 16.5 ps slew, 6.4 fF: 3059 ps against 2873 ps), and 13 delay items of
       signoff's arcs check failed.
     - medium
     - A latch waits 4 ns after the close before its first event (``measure.LATCH_SETTLE``). The
       same entry then gives 2869.6 ps. The wait is in the Liberty header comment. The program
       mode's writes follow its settling low width instead (F69).
     - Run: ``signoff run signoff/odcw.toml`` (arcs, every delay and transition table of the strobe
       cell at three corners).
   * - F47
     - A program-mode delay moves about five times from cold_high_supply to hot_low_supply, so no
       single Verilog specify value lies within every corner's table range (STROBE->Q rise: at most
       3.41 ns at cold_high_supply, at least 4.94 ns at hot_low_supply).
     - low
     - Those paths in cells/odcw_strbcap_1.v carry min:typ:max, each within the table range of
       cold_high_supply, tt_025C_1v80 and hot_low_supply. iverilog picks typ with ``-Ttyp``.
     - Run: signoff's liberty check (specify delays within the table range);
       ``tests/test_incident.py::test_iverilog_compiles_models``
   * - F48
     - signoff's arcs check does not simulate min_pulse_width, so a Liberty writer that swaps the
       strobe cell's high and low widths passes it, and the unseen-point gate read its values from
       the characterisation record, not from the written library.
     - high
     - ``odcw verify`` first compares every written table, index and pin-level value with the
       record, and stops on any difference. The planted fault tests/faults/strobe_high_low_swap.patch
       runs ``make verify`` by ``command``. The arcs part stands in signoff/pending as
       ``fault:strobe-high-low-swap/arcs`` (tool).
     - ``tests/test_verify_written.py`` (a swap, a value 1.2e-9 ns off and 0.8e-9 ns off, a
       missing table and file, a garbled library, a pin-level value one step off),
       ``tests/test_faults.py``
   * - F49
     - The program-mode STROBE high width at cold_high_supply, on the starting index 0.01, 0.1, 0.5
       and 1.5 ns, met the refinement at the midpoint 0.3 ns but missed the gate at 0.2 ns: the
       table read 2096.0 ps there and V + 6 ps failed, as the width bends between 0.1 and 0.5 ns.
     - medium
     - 0.3 ns is added to the starting index of the program-mode high width. The gate then met
       every point at cold_high_supply. The refinement still checks midpoints only, so a bend
       between a midpoint and an index point is left to the gate.
     - Run: ``make verify`` (reports/verify-cold_high_supply.md)
   * - F50
     - OpenSTA 3.1.0 does not honour the conditional widths of odcw_strbcap_1: with both the timing
       groups and the pin-level groups written, report_check_types requires 0.0000 ns of a STROBE
       high pulse on u_cap, and write_sdf writes ``(WIDTH (posedge STROBE) (0.0000::0.0000))``
       without COND, so the program width of about 4 ns is checked by no one.
     - high
     - Not a fault of the written library, and not fixed in OpenSTA here. ``odcw sdf`` writes one
       COND WIDTH line for each mode and edge at the Liberty's values, and ``odcw audit-sdf``
       reports OpenSTA's SDF (conditions dropped). The incident study passes over u_cap and its
       unclocked mode pins, which only ``make sdf`` times.
     - ``tests/test_sdf_write.py::test_strobe_cell_widths_keep_their_modes``,
       ``tests/test_sdf_audit.py::test_opensta_drops_the_conditions``,
       ``tests/test_incident.py::test_unclocked_pin_of_a_studied_instance_fails``
   * - F51
     - ``odcw sdf --lib build/lib/hot_low_supply`` passed the folder itself to OpenSTA's
       ``read_liberty``, which stopped on a syntax error, and with the folder's files named instead
       OpenSTA warned that library odcw__hot_low_supply already exists, as every per-cell library of a
       corner bore that one name.
     - medium
     - ``odcw sdf`` expands a folder into its *.lib files for OpenSTA as for its own checks, and each
       per-cell library is named odcw__<corner>__<cell>. ``make lib`` names the merged library, and
       ``python3 -m odcw.merge`` without ``--library-name`` drops the ``__<cell>`` suffix.
     - ``tests/test_sdf_write.py::test_folder_of_libraries``, ``tests/test_merge.py::test_main_cli``;
       run: the command above (README, The incident case)
   * - F52
     - F48 said that signoff's arcs check simulates no min_pulse_width, so the strobe cell's swapped
       high and low widths could not fail it. Its note names only the pin-level groups: the timing
       groups are simulated (items ``pulse/STROBE-...@!RDEN&PGMEN/rise``), and with the swap the
       program-mode high width is written at the floor of the low one.
     - medium
     - The fault tests/faults/strobe_high_low_swap.patch takes ``fails = "arcs"`` in signoff/odcw.toml
       and signoff/sample.toml, with the ``make verify`` form kept as a second ``[[fault]]``
       (strobe_high_low_swap_verify). The tool row fault:strobe-high-low-swap/arcs is removed.
     - Run: ``make all`` (signoff's faults check, both faults caught), ``make ci`` (the same in
       sample.toml)
   * - Q2
     - Steps of the flow that named tt_025C_1v80 or every corner (SDF_LIBS, ``make bench``, tests of
       built figures, the ``[[fault]]`` builds over the default corners) fail on a clone that builds
       hot_low_supply only, and a fault copy would characterise the other corners from a cold cache.
     - high
     - The sample is stated once in the Makefile (``SAMPLE_CORNERS``); ``RUN=sample`` sets the
       corners and the signoff configuration of every step, and every ``[[fault]]`` of
       signoff/sample.toml passes it. ``make sdf`` takes ``SDF_CORNER`` (hot_low_supply) in both
       runs. ``make lib`` writes build/lib/corners, from which the tests that read a build take their
       corners; conftest prints them.
     - ``tests/test_makefile.py::test_ci_names_the_sample_corner_only``,
       ``::test_sample_faults_pass_the_sample``, ``::test_sample_has_every_fault_of_the_full_build``,
       ``tests/test_built_corners.py``
   * - Q3
     - A full build that ends SIGNOFF FAIL could still be copied to lib/, and CI, rebuilding
       hot_low_supply only, would pass with a library of another corner that was never judged. A hash
       of the sources alone also misses the simulator and the model files.
     - high
     - ``make samples`` (``python3 -m odcw.sources write``) refuses unless each full configuration's
       report.json says PASS and lists the very libraries it copies among its inputs. lib/SOURCES
       holds the verdicts, ngspice's version line and one sha256 a file of src/odcw, cells/, the yaml
       files, the committed libraries and the kit files that the decks include. CI runs ``make
       sources`` first, which names each file that differs and fails.
     - ``tests/test_sources.py`` (a FAIL and an OPEN report refused, a missing, garbled and stale
       report refused, a changed, added and removed file named, an edited sample library named, an
       unchanged tree passes, the committed lib/SOURCES against the tree)
   * - Q4
     - CI characterised both own cells at all three corners, one cell-corner at a time: 59.3 minutes
       on 2 cores at the specification's 60, with the strobe cell's checks, the pulse latch and
       calibration still to come.
     - high
     - CI builds the fixed sample. Each cell-corner is one char and one verify target under
       ``make -j JOBS``, the longest first. A first form gave each target JOBS / (cell-corners)
       workers for its whole run. On 8 cores from a cold cache the strobe cell's three targets ended
       after 11 to 12 minutes and left their cores idle, while odcw_dfsr_1 at tt_025C_1v80 took
       834 s for 1210 CPU-s of char on its 2 workers. Now a target runs its first ngspice on its own
       job slot and takes free slots of make's jobserver for a batch of several decks, up to JOBS,
       and gives them back after the batch. The timed paths and signoff wait for every verify
       target.
     - ``tests/test_jobserver.py`` (slots taken and given back, after an error too, two recipes of
       ``make -j3`` sharing three slots), ``tests/test_makefile.py::test_each_target_is_capped_at_the_cores``,
       ``::test_longest_cell_corner_starts_first``; runs: the cold ``make all`` of 2026-12-20 (20 min 39 s on 8 cores) and ``.ci/run`` on a clean clone of 4266e76 pinned to 2 cores (27 min 16 s), README, Run times
   * - Q5
     - The pending guard refused accuracy rows only under the names odcw and calib, so a
       ``sample:arcs:...`` row passed it and signoff would end OPEN, which CI accepts.
     - high
     - The guard refuses an arcs or reference row under any configuration's name.
     - ``tests/test_pending.py::test_accuracy_checks_fail`` (``sample:arcs:...``,
       ``calib-sample:reference:...``, ``*:arcs`` and others)
   * - F53
     - The first clean-clone run of ``.ci/run`` on the sample ended ``SIGNOFF FAIL sample`` on the
       liberty check: it holds every specify delay of the Verilog models (min, typ and max alike) to
       the range of the tables of the configuration's own corners, and sample.toml names
       hot_low_supply only. The models carry values for all three corners (CLK => Q of odcw_dfsr_1
       0.5 ns against 0.5387 to 2.764 ns at hot_low_supply; min:typ:max on the strobe cell's program
       paths, F47).
     - medium
     - Not a fault of the models, and they are not changed for the sample. The two specify items
       stand in signoff/pending as sample:liberty:<cell>/specify rows (tool), so the sample ends
       ``SIGNOFF OPEN sample``, which CI accepts as no accuracy check stands open. signoff/odcw.toml
       judges the same values against all three corners, and its PASS, which lib/SOURCES holds and
       ``make sources`` checks, stands in.
     - Runs: ``.ci/run`` on a clean clone of 6bd9f91 (failed on it), then of 4266e76 (passed, ``SIGNOFF OPEN sample``)
   * - F54
     - The jobserver client set O_NONBLOCK on a pipe descriptor inherited from an older make, which
       changes make's own reads of that pipe, and a jobserver that make named but this process could
       not open counted as no make at all, so each target side by side would have run JOBS workers.
     - medium
     - An inherited pipe is opened anew through /proc/self/fd, and a jobserver that cannot be opened
       lends no slot, so such a target runs one worker. make 4.4 on this machine passes a FIFO, which
       neither case touches.
     - ``tests/test_jobserver.py::test_inherited_pipe_stays_blocking_for_make``,
       ``::test_unusable_jobserver_lends_no_slot``
   * - F55
     - The strobe cell's D setup and hold against its three closing edges and the mode-pin tables
       (20 tables) took 4862 CPU-s of characterisation at hot_low_supply (734 entries, 11753
       transient runs, 21.6 min on 6 workers), against about 1,700 CPU-s expected for the sample
       (Q4). With their unseen-point gate, CI's sample on two cores would take well over an hour,
       past the specification's 60 minutes.
     - high
     - The sample leaves these two classes of odcw_strbcap_1 out (``SAMPLE_LEAVE_OUT`` in the
       Makefile, ``--leave-out`` of ``odcw char`` and ``odcw verify``). The full build
       characterises, verifies and signs them off at every corner, and lib/SOURCES holds its PASS.
       ``make samples`` writes lib/sample/odcw__hot_low_supply.lib from the full build's records
       (``odcw lib-subset``, no new simulation), and sample.toml's rebuilt check compares CI's fresh
       library with it. The cost stands in signoff/pending (flow:ci-sample/odcw_strbcap_1-setup-hold)
       until cost work in the method brings the tables back into the sample.
     - ``tests/test_makefile.py::test_sample_leaves_out_the_strobe_setup_and_hold_only``,
       ``::test_samples_writes_the_sample_library_with_the_same_leave_out``,
       ``tests/test_sources.py::test_sample_library_is_copied_and_checked``,
       ``tests/test_latch_setup_hold.py::test_subset_equals_the_library_of_the_reduced_cell``
   * - F56
     - A mode pin that rises after STROBE rises, or falls before STROBE falls, stores the same level
       in either order of the two edges, so a table in that direction has no limit to find, and
       signoff's arcs check fails such a group ("by the function it is the other edge of STROBE
       that stores").
     - medium
     - Each mode pin gets the two directions that make a short enable: hold_rising with a
       fall_constraint (the pin falls after STROBE rises) and setup_falling with a rise_constraint
       (the pin rises before STROBE falls). The other two are measured, not written.
     - ``tests/test_mode_pin_directions.py`` (both orders 10 and 100 ps apart, both levels, both
       modes, at the first built corner)
   * - F57
     - OpenSTA 3.1.0 times a min_pulse_width arc only on a pin that is the reference of a setup or
       hold check (``makePortInstanceEdges`` marks check pins by ``isTimingCheckBetween``), so with
       the earlier library STROBE's width was required as 0.000 ns. It also takes the first width arc
       of the pin whatever its ``when`` and the case analysis (``Graph::minPulseWidthArc``), so a
       read-mode STROBE is held to the program-mode width.
     - medium
     - Not a fault of the library. D's setup and hold against STROBE make STROBE a check reference,
       so OpenSTA now times its width, at the program-mode value. The runt-enable case (a 20 ns
       STROBE with RDEN falling 50 ps after it rises) is reported by RDEN's hold check, while the
       width check passes.
     - ``tests/test_runt_enable.py`` (OpenSTA's report and a SPICE run of the case)
   * - F58
     - A latch's hold window taken from the closing edge + 1.1 d_ref, as for the flip-flop, starts
       nanoseconds after the close in program mode, so it would pass a glitch that D sends through
       the slow gate before the close.
     - medium
     - The hold of D against a closing edge watches Q and Q_N from the start of the first of the two
       ramps, as Q already holds its level in the open latch. Setup uses d_ref = D->Q from the D
       edge (review C1) with the latch held open from the operating point.
     - ``tests/test_latch_setup_hold.py`` (stimuli and windows)
   * - F59
     - D's setup against a closing edge falls out of one route only.
     - medium
     - tests/test_latch_setup_second.py writes its own deck and bisects the setup of a rising D at
       10 ps transitions against each closing edge. At hot_low_supply its values agree with the
       library within 1 ps (-40.8, 4090.2, -55.5 and 4069.1 ps against -41.3, 4090.8, -55.5 and
       4068.4 ps). A falling D, and a rising D in program mode, are set by the storage node's end
       state 3 ns after the close (the keeper pulls a weak level slowly), not by Q's deadline.
     - ``tests/test_latch_setup_second.py``
   * - F60
     - A mode-pin point judged only by its end state does not look for a glitch after a clean write.
     - low
     - None. The outputs move during a write, so no window before the end can be glitch-free, and a
       short enable that fails to write is caught by the end state, where the keeper has restored
       the old level.
     - ``tests/test_runt_enable.py`` (the 50 ps runt is not written)
   * - F61
     - The unseen-point gate of odcw_strbcap_1 at tt_025C_1v80 missed one of 1533 points: the setup
       of a falling D against STROBE in read mode at 1.5 ns STROBE and 10 ps D transition, where the
       table holds -109.7 ps, fails at V + 6 ps (-103.7 ps) as well as at V - 6 ps. A sweep at the
       same 10 ps time step passes at -106 and -102 ps and fails at -103.7 ps (Q 3 mV short of half
       the swing at the deadline). With ngspice's step capped at 2 ps every point from -110.5 ps up
       passes and d_ref moves from 188.0 to 189.3 ps, so the miss is the deadline read between time
       points, not the cell.
     - medium
     - The table is left out of that corner's library (``left_out`` of the cell in cellset.yaml) and
       stands in signoff/pending as a grid row with its measured error. ``odcw verify`` still runs
       its gate and fails once every point of it passes, so the row and the entry go together. A
       finer step for the latch's read-mode points, which would cost about three times the CPU of
       those points, was not run. Since the 10 ns end-state read (F70) every gate point passes, and
       the table is written again.
     - ``tests/test_verify_between.py::test_left_out_table_needs_its_pending_row``,
       ``::test_left_out_table_that_passes_every_gate_point_goes_back``,
       ``::test_left_out_table_is_not_written``, ``::test_garbled_left_out_fails``; run: ``make all``
       of 2026-12-20 (the gate's report reports/verify-tt_025C_1v80-odcw_strbcap_1.md)
   * - P1
     - CLK drove the pulse latch's NAND and its inverter chain directly. On a slow CLK ramp the
       chain's first inverter trips before the NAND's CLK input does, so the internal pulse shrank
       with the CLK slew and nothing was captured at 1.5 ns at tt_025C_1v80.
     - high
     - cells/odcw_plat_1.spice buffers CLK with two inverters, and the NAND and the five-inverter
       chain both take the buffered clock. The pulse p (50% to 50%) is 357.2, 536.7 and 239.1 ps at
       tt_025C_1v80, hot_low_supply and cold_high_supply at 10 ps, and moves by at most 0.11% up to
       1.5 ns.
     - ``tests/test_plat_cell.py`` (P1, the probe deck tests/cases/plat_pulse_probe.sp at every
       corner and CLK slew)
   * - P2
     - A chain sized at one corner leaves too little pulse at another, because the write of x and
       the chain scale differently with the corner.
     - high
     - The chain is sized so that the pulse is at least twice the write of x (from p's 50% rise to x
       within 10% of its new rail, the slower direction) at every corner and CLK slew of the width
       index. With the drawn geometry the ratio is 2.86, 3.07 and 2.37 at tt_025C_1v80,
       hot_low_supply and cold_high_supply, and cold_high_supply sets the chain (write 103.8 ps, pulse
       239.1 ps), not hot_low_supply as an earlier probe netlist suggested. The chain's devices are
       L = 0.21 um.
     - ``tests/test_plat_cell.py`` (P2 at all twelve points; the planted fault
       tests/faults/plat_chain_cut.patch, two stages cut, gives 1.32 to 1.87 and is caught)
   * - P3
     - A width written by the settle criterion leaves CLK->Q pushed out at that width, and neither
       the gate nor signoff's 30%-short probe shows it.
     - medium
     - None to the criterion, which defines the width by the stored node settling. ``odcw verify``
       measures each width table's output delay with a pulse at its written value and after a pulse
       2 ns longer, at the first slew, and prints both in its report. For odcw_plat_1 at
       tt_025C_1v80 the CLK low width pushes CLK->Q out by 1.64 times and the high width by 1.07
       times; for odcw_dfsr_1 at hot_low_supply the RESET_B width by 1.50 and the SET_B width by 1.76
       times. It gates nothing.
     - ``tests/test_pushout.py`` (the delay read by the deck's measure against the 50% crossing of
       the raw vectors that the same deck saves, within 1 ps, on both cells); the verify reports
   * - P4
     - A transmission gate on pin D shares charge with the D net, so a cell driven by a real gate
       writes later than one driven by an ideal ramp.
     - high
     - D reaches the gate through an input inverter (n 1.3 um, p 2.0 um).
     - ``tests/test_plat_cell.py`` (P4: an inverter of the kit's inv_1 sizes drives D through 1 fF,
       and the cell writes at its written CLK high width at every corner)
   * - F62
     - A flop without set and reset had no stimulus that stores the level a point starts from.
     - high
     - Such a flop stores it with a CLK pulse at 0.2 ns (1 ns high) over D at that level. D then
       moves to the event's first level at 1.5 ns, and the event starts at 2.71 ns. The flip-flop's
       decks are unchanged, and a warm run of odcw_dfsr_1 simulated nothing.
     - ``tests/test_pulsed_flop.py``
   * - F63
     - At ngspice's 10 ps step a hold point of odcw_plat_1 near its limit read Q 94 mV apart for two
       D times 0.04 ps apart (hot_low_supply, 1.5 ns CLK and 1.25 ns D transition), so the bisection
       and the gate's window checks disagreed. With the step capped at 1 ps the reads follow D
       smoothly.
     - high
     - cellset.yaml caps the cell's step at 2.5 ps (``max_step``), in characterisation and in the
       gate. At 2.5 ps the reads stay within 15 mV of those at 1 ps there. A cap of 2 ps and of
       2.5 ps each stopped some points on "Timestep too small" at the start of a PWL ramp, so a
       capped deck's retries shrink the cap to 0.96 and 0.88 of it besides the tran step. The
       second routes of the cell's widths, setup and hold, the push-out decks and ``odcw draw`` use
       the same cap, and ``odcw verify --max-step`` keeps the finer of the two. At the written CLK
       high width a deck at the 10 ps step with no cap does not write at tt_025C_1v80 and
       cold_high_supply, and one with the cap does. The timed-path deck has no cap, as its rows
       through the cell agree within 0.7%.
     - ``tests/test_pulsed_flop.py::test_retry_cap_shrinks_a_cap_only``,
       ``::test_runner_keeps_the_cell_cap_and_shrinks_it_on_retry``, ``::test_finer_cap_in_both_orders``;
       run: ``odcw char`` of the cell at the three corners, 2026-12-21
   * - F64
     - The hold table of a rising D of odcw_plat_1 missed its refinement at tt_025C_1v80 (off by up
       to 5.4 ps at the last of 4 passes, near 0.21 ns CLK and 1.5 ns D transition; 6 passes left
       7.3 ps) and at cold_high_supply (a window check at 1.25 ns CLK and 1.5 ns D transition passes
       at 725.1 ps and fails at 736.1 ps). There the D ramp of 2.5 ns starts before the CLK edge, Q's
       arrival at its rail, not a glitch, decides the point, and it moves by only 0.12 ps for each ps
       of D, so noise of a few ps in Q's arrival flips points over tens of ps.
     - medium
     - The table is left out of those two libraries and stands in signoff/pending with its measured
       error. The hold of a falling D is written at cold_high_supply, and OpenSTA checks that edge
       alone there. Both tables are written at hot_low_supply.
     - run: ``odcw char`` of 2026-12-21; the records build/lib/<corner>/odcw_plat_1.json
   * - F65
     - The setup and hold tables of odcw_plat_1 at hot_low_supply, at the 2.5 ps step cap, cost
       more than CI's two cores can add to the sample.
     - medium
     - CI's sample leaves them out, as it does the strobe cell's (``SAMPLE_LEAVE_OUT``). The full
       build characterises, verifies and signs them off, and lib/SOURCES holds its verdict.
     - ``tests/test_makefile.py::test_sample_leaves_out_the_strobe_and_plat_setup_and_hold_only``
   * - F66
     - Two odcw_plat_1 back to back with no logic between fail hold in OpenSTA at hot_low_supply
       (-0.279 ns) and cold_high_supply (-0.097 ns). The hold requirement of the cell is about 1.4
       to 1.7 times its own CLK->Q. tt_025C_1v80 holds no hold table of the cell, so it is not
       timed there.
     - medium
     - None to the cell or its criteria: the hold follows from the pulse that P2 requires. The
       study reports the hold slack, the setup slack and the hold to CLK->Q ratio of each corner, and
       a design that chains these latches needs hold buffering between them.
     - ``tests/test_plat_chain.py`` (the hold slack against the library's own tables by hand within
       1 ps); run: ``make plat-chain`` (reports/plat-chain.md)
   * - F67
     - The unseen-point gate of odcw_plat_1 at tt_025C_1v80 missed 2 of the points of the hold table
       of a falling D, both at 1.375 ns D transition. At 0.0406 ns CLK transition V + 6 ps fails with
       Q 1 mV short of its 10% band at the start of the glitch window. That window starts at 1.1 times the
       reference's time to the rail, and a reference of the same stimulus measured in another deck
       came out 1.1 ps later, with which the point passes by 27 mV. At the hold limit Q is still
       settling into its band there, so about 1 ps of noise in the reference decides the point.
     - medium
     - The table is left out of that corner's library and stands in signoff/pending with its
       measured error, so the tt_025C_1v80 library holds no hold table of odcw_plat_1 (F64 left out
       the other). A reference measured once and shared by the characterisation and the gate would
       remove the noise between them; it was not built.
     - run: ``make verify`` of 2026-12-21 (reports/verify-tt_025C_1v80-odcw_plat_1.md)
   * - F68
     - RESET_B recovery of odcw_dfsr_1, tt_025C_1v80, CLK 0.242 ns, RESET_B 1.375 ns: 19.2 ps
       written, 29.5 ps needed.
     - high
     - d_ref at each entry's own transitions. The run limits of odcw_dfsr_1 and odcw_strbcap_1 are
       raised for the added references.
     - ``tests/test_reference_per_entry.py``
   * - F69
     - odcw_strbcap_1, tt_025C_1v80: a program STROBE pulse 0.614 ns after a close needs 4040.6 ps,
       4022.5 ps written.
     - high
     - Keeper inner nodes rest at rails. Program writes follow a low width that lets x settle.
     - ``tests/test_strobe_after_close.py``
   * - F70
     - odcw_strbcap_1 at hot_low_supply: a 3 ns end-state read set program widths 227 ps long.
     - high
     - End states read 10 ns after the last event. Run limits raised for the longer runs.
     - ``tests/test_strobe_read_time.py``
   * - F71
     - Read-mode path strobe -> odcw_strbcap_1 -> held-open latch, tt_025C_1v80: OpenSTA gives Q the
       program arcs' transition, tr/Q fall +59.7% against ngspice.
     - high
     - Q and Q_N buffered three and four stages from x.
     - ``tests/test_timed_path.py::test_program_transition_on_the_read_path_fails``; ``make timed-path``
   * - F72
     - odcw_strbcap_1, tt_025C_1v80, 0.5 fF: Q_N fall transition 19.1 ps written, 16.8 ps in
       signoff's run (10 ps step).
     - medium
     - Delay decks of the strobe cell cap the step at 2 ps.
     - ``tests/test_delay_step_cap.py``; signoff's arcs check
   * - F73
     - odcw_strbcap_1, tt_025C_1v80, STROBE high: a 50 ps RDEN or 1 ns PGMEN pulse meets
       every table and writes nothing.
     - high
     - RDEN and PGMEN get widths. PGMEN's setup and hold follow both program low widths. Run limits raised.
     - ``tests/test_mode_pin_widths.py``
