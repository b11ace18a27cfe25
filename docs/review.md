# Review table of odcw

One row for each finding of the design review of the architecture (the review held before any code,
findings O1 to O5, L1 to L4, B1 to B5). Each row names the test or run that holds the finding now,
or says "part not built yet" where the part comes in a later issue (the part then stands in
signoff/pending). Test names are pytest node names under tests/.

| id | finding, in short | holds it now |
|---|---|---|
| O1 | `sdf_cond` as an expression leaves the Verilog `$width ... &&& <wire>` without a named condition. | Partly. cells/odcw_dfsr_1.v declares each `sdf_cond` as a wire equal to its `when` (`sr_idle`, `rst_d1`, `set_d0`) and uses it in the specify block; signoff's logic and liberty checks read that model. The lint rule that checks it: part not built yet (`plan:command/lint-lib`). |
| O2 | SDF WIDTH taken from the pin-level scalar. | Part not built yet (`plan:command/sdf`). The pin-level `min_pulse_width` group holds the largest value that is not edge-limited: `test_liberty_write.py::test_pin_level_value_is_largest_not_edge_limited` (largest entry first and last). |
| O3 = L5 | The incident case as pin-level groups only reads as "no violation". | Part not built yet (`plan:incident/strobe_incident`, `plan:incident/opensta-case-analysis`). Seen here: OpenSTA 3.1.0 reads a pin-level `min_pulse_width` group with no warning and uses none of it (the Liberty writer's test run, `test_liberty_write.py::test_opensta_reads_with_no_warning`). |
| O4 | One bisection per `when` writes one stored level. | Every probe passes only if all its points pass: CLK pulses write 0 and 1; SET_B and RESET_B widths run at CLK low and CLK high. `test_measure.py::test_clock_pulse`, `test_measure.py::test_async_pulse`, `test_side_states.py::test_async_width_probes_both_clock_levels`; the gate `odcw verify` runs both points at V +- (res + 5 ps). |
| O5 = L3 | Pulses narrower than their own ramps; PULSE reads PW <= 0 as held. | Stimuli are PWL only (deck.py writes no PULSE source); pulses are trapezoids rail to rail in slew/0.6; the search starts at that floor and writes an entry that passes there as the floor, marked edge-limited. `test_search.py::test_floor_that_passes_is_edge_limited`, `test_search.py::test_floor_that_fails_searches_normally`, `test_measure.py::test_floor`, `test_deck.py::test_pwl_monotonic_at_the_floor`. Calibration counting edge-limited entries apart: part not built yet (`plan:calib/histograms`). |
| L1 | A failing probe leaves no crossing, so a TRIG/TARG measure aborts the search. | Pass/fail reads only `FIND v(node) AT=t` and MIN/MAX over a window (measure.py); no crossing is measured. `test_measure.py::test_level1_end_band`, `::test_level0_end_band`, `::test_standing_half_swing`; an ngspice error, a failed measure, a truncated run or an unparsed line raises: `test_spice.py::test_failed_meas`, `::test_no_end`, `::test_garbled_line`, `::test_nan_value`. |
| L2 | Counting COND lines misses the OpenSTA form of the merge. | Part not built yet (`plan:command/audit-sdf`). |
| L4 | A slew outside the index extrapolated into SDF. | Part not built yet (`plan:command/sdf`). |
| B1 | `alterparam` + `reset` said to re-parse the models for every point. | Run: `odcw bench --corner tt_025C_1v80 --points-timing` (2026-12-19): one deck of 1 point 0.44 CPU-s, one deck of 20 points 3.92 CPU-s, so 0.18 CPU-s a point after one model load. |
| B2 | Arc lists overrun a run cap; the cap forces a silent cut. | The cap is `run_limit` a cell-corner in cellset.yaml (2000 transient runs, verification and retries included); `odcw bench` fails over it: `test_bench.py::test_limit_exactly_met`, `::test_one_run_over_limit`. Runs are cut only by batching (one deck a template a round, 16 points a deck), never by dropping entries. |
| B3 | A res + 5 ps gate between grid slews fails everywhere. | The gate (`odcw verify`) is at grid entries, at times absent from the probe log: `test_verify_plan.py::test_plus_minus_at_res_plus_5ps`, `::test_logged_plus_moves_up_by_0p1ps`, `::test_logged_minus_moves_down_by_0p1ps`. The between-slew figure: part not built yet (`plan:figure/between-slew-interpolation`). |
| B4 | The long-channel program path runs long spans. | Part not built yet (the strobe cell, `plan:cell/odcw_strbcap_1`). Resolution is set per arc class in cellset.yaml (`resolution_ps`), read by config.py: `test_config.py::test_real_files_load`. |
| B5 | Model loads left out of the budget. | FET model subset by default, equal to the whole `.lib` section at one point per corner: `test_model_subset.py::test_subset_equals_whole` (tt, ss, ff: CLK->Q delay equal to 1e-15 s). Budget: `make bench` prints CPU seconds per cell-corner (README figures: 192 and 203 CPU-s, against 600). |
