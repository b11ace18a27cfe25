# odcondwidth (`odcw`)

A Python 3.11 characteriser that re-measures min_pulse_width, recovery and removal constraints of own
sky130 mode-pin cells in ngspice, at corners that the shipped sky130_fd_sc_hd Liberty lacks, and writes
Liberty that OpenSTA and Yosys read. Every number comes from this project's own ngspice runs; no table is
copied from a shipped library. The plan: architecture and design review in the project's steering
notes; the review findings and the tests that hold them: docs/review.md and doc/design_review.rst.

Built so far: the method on the first cell, odcw_dfsr_1 (D flip-flop, active-low asynchronous SET_B
and RESET_B, own transistor netlist), at tt_025C_1v80 and hot_low_supply. Everything else of the
specification stands in signoff/pending, one row each.

## Set-up on a fresh machine

Main job: characterise the default cell set (cellset.yaml) at the default corners (tt_025C_1v80,
hot_low_supply), merge, verify, sign off:

    python3 -m pip install -e ".[test]" && make all

Tests (pytest; the ngspice tests read what `make all` built):

    python3 -m pip install -e ".[test]" && make test

`.ci/run` runs both, with an empty HOME, and prints signoff/pending.

## Tools the project needs

- `ngspice` 45 (batch mode, one thread a run), the sky130A kit in `$PDK_ROOT` (default /opt/pdk):
  libs.tech/combined/sky130.lib.spice.
- `sta` (OpenSTA 3.1.0) and `yosys`: the Liberty tests read every written library with both.
- `iverilog`: signoff's logic check simulates cells/odcw_dfsr_1.v.
- `signoff`, the project's sign-off command: `signoff run signoff/odcw.toml` (`make signoff`).
  Its last line is the verdict. Only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
  every failed item stands in signoff/pending; it is not signed off.

## Commands

    odcw char --cells cellset.yaml --corner hot_low_supply -j 2   # build/lib/<corner>/<cell>.lib, .json, .stats.json
    odcw verify --corner hot_low_supply -j 2 --report reports/verify-hot_low_supply.md   # the R12 gate
    odcw bench --corner tt_025C_1v80 --corner hot_low_supply      # counts of the last char and verify runs
    odcw bench --corner tt_025C_1v80 --points-timing              # one deck of 1 point against one of 20
    odcw merge build/lib/odcw__tt_025C_1v80.lib build/lib/tt_025C_1v80/*.lib --library odcw__tt_025C_1v80
    python3 -m odcw.pending signoff/pending                       # prints the list; fails on a guarded row

`make char`, `make lib`, `make verify`, `make signoff`, `make bench` do the same for every corner of
`CORNERS` (default: tt_025C_1v80 hot_low_supply) with `JOBS` ngspice processes (default: nproc).
`odcw corners`, `lint-lib`, `sdf`, `audit-sdf` and `calib` are not built yet: each exits 2 and stands in
signoff/pending.

A missing or garbled cellset.yaml, corners.yaml or netlist, an unknown corner, a failed ngspice run, an
unread measure, or a bracket that does not bracket after its counted widenings: `odcw char` names the
cell and the entry (or the deck's entries), writes no Liberty for that cell, and keeps other cells'
libraries and the cache (tests/test_char_errors.py, tests/test_config.py).

## Method (section 6 of the plan, as built)

- Decks: src/odcw/decks/pulse.sp and recrem.sp, rendered with the cell, corner, PWL sources whose
  breakpoints are `.param`s, and a `.control` block that `alterparam`s, `reset`s and runs `tran 10p`
  for every point. Models: the FET files of the corner's section of sky130.lib.spice (parameters,
  models_global, models_fet), equal to the whole `.lib` section at one point per corner
  (tests/test_model_subset.py: CLK->Q delay equal to 1e-15 s at tt, ss and ff).
  `.option seed=1`, `set num_threads=1`; one run folder a worker; decks of at most 16 points.
- Stimuli: PWL ramps rail to rail in slew/0.6 (slew = 20-80%, as the library's thresholds), edge times
  at 50%. Never PULSE.
- Pass/fail: end state only (`meas tran ... find v(node) at=t`, and `min`/`max` over a window): Q, Q_N
  and the slave node within 10% of their rails 2 ns after the last event; where Q must stand
  (removal), it never crosses 50% of the swing.
- Pulse widths: a probe passes only if both points pass: CLK high and low pulses write 0 and write 1;
  SET_B and RESET_B low pulses run at CLK low and CLK high (at tt and 10 ps, RESET_B needs 280 ps with
  CLK low and 340 ps with CLK high: doc/design_review.rst, case 4). The search starts at the full-swing
  floor slew/0.6; an entry that passes there is written as the floor and marked edge-limited.
- Recovery: SET_B (RESET_B) released t before CLK rises, D at the other level: pass if Q takes D.
  Removal: released t after CLK rises: pass if Q stays set (reset). `when` "SET_B&D" (RESET_B) and
  "RESET_B&!D" (SET_B), the side-pin levels the decks hold (tests/test_side_states.py).
- Bisection (src/odcw/search.py): all open entries of a cell-corner in one round; round one proves
  lo fails and hi passes, else the bracket moves by its width up to 4 times, then an error; stop at
  hi - lo <= 1 ps; the value is hi. Every probe is logged for verification.
- A point whose transient run stops on "Timestep too small" runs again with `tran 5p`, then `tran 2p`
  (two counted retries); then it is an error. 7 points a corner needed one in the run below.
- Cache: build/cache/<sha256>.json over the deck text and every file it includes, recursively. The
  deck names the netlist relative to its run folder and no deck depends on `-j`, so a warm run, or a
  copy of the project with its build folder, simulates nothing.

## Figures

Run: `make all JOBS=8` on 2026-12-19, 8 cores, ngspice 45, cold cache. Values in ps at the smallest
index transition (10 ps); full tables in build/lib/odcw__<corner>.lib.

| constraint of odcw_dfsr_1 | tt_025C_1v80 | hot_low_supply |
|---|---|---|
| CLK high width (rise_constraint), `when` SET_B&RESET_B | 219.3 | 405.6 |
| CLK low width (fall_constraint), `when` SET_B&RESET_B | 126.1 | 201.0 |
| SET_B low width | 122.3 | 191.4 |
| RESET_B low width | 331.6 | 525.6 |
| RESET_B recovery_rising (CLK 10 ps, RESET_B 10 ps) | -86.9 | -150.6 |
| RESET_B removal_rising | 87.4 | 151.1 |
| SET_B recovery_rising | -37.8 | -57.6 |
| SET_B removal_rising | 38.3 | 58.1 |

Recovery is about minus removal at every entry (within 1.2 ps): by these definitions the two outcomes,
"Q takes D" and "Q stays reset", meet at one release time, and the window between them is within the
search resolution. Widths at 0.5 and 1.5 ns slew are edge-limited (833.3 and 2500 ps), except RESET_B at
hot_low_supply and 0.5 ns (900.4 ps).

Verify gate (R12), same run: `make verify` (`odcw verify --corner C -j 8 --report reports/verify-C.md`):
52 of 52 entries met at each corner; reports/verify-tt_025C_1v80.md and
reports/verify-hot_low_supply.md list every entry.

Bench, same run (`make bench`; char and verify together):

| cell | corner | entries | rounds | transient runs / limit | decks (= model loads) | CPU-s | share in tran |
|---|---|---|---|---|---|---|---|
| odcw_dfsr_1 | tt_025C_1v80 | 52 | 12 | 797 / 2000 | 65 | 191.5 | 67% |
| odcw_dfsr_1 | hot_low_supply | 52 | 13 | 839 / 2000 | 75 | 203.3 | 66% |

B1 of the design review, `odcw bench --corner tt_025C_1v80 --points-timing` on 2026-12-19: one deck of
1 point 0.44 CPU-s, one deck of 20 points 3.92 CPU-s: 0.18 CPU-s a point after one model load.

Sign-off, same run: `signoff run signoff/odcw.toml` ended `SIGNOFF OPEN odcw (not signed off)`: lock,
liberty (15 of 16), arcs (16 of 16), logic (8 of 8) and faults (1 of 1) passed; the open item is
`cold_high_supply/present`, the third corner, not built yet (signoff/pending). reference is N/A: the kit
ships no Liberty at either corner. The planted fault tests/faults/recovery_removal_swap.patch (recovery
and removal swapped in the written Liberty) fails signoff's arcs check, as it must.

## Layout

    cells/odcw_dfsr_1.spice   own netlist (sky130_fd_pr__nfet_01v8, __pfet_01v8_hvt), kit pin order
    cells/odcw_dfsr_1.v       Verilog model; specify block with named conditions (sdf_cond wires)
    cellset.yaml corners.yaml cells, arcs, grids and limits by count; project corners
    src/odcw/                 config, measure (stimuli, criteria), deck (+ decks/*.sp), spice, cache,
                              kit, search, char, verify, bench, merge, pending, table, liberty/
    signoff/                  odcw.toml, the locked odcw.limits.toml, pending
    tests/                    pytest; tests/cases (inputs written here), tests/faults (planted bugs)
    reports/                  verify reports, each naming its command and date
    docs/review.md            design-review findings and the tests that hold them
    doc/design_review.rst     cases of the second review of the plan
