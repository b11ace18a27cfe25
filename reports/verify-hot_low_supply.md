# verify: hot_low_supply

Made by `odcw verify --corner hot_low_supply -j 8 --report reports/verify-hot_low_supply.md` on 2026-12-20 (ss, 1.6 V, 125 C).

Gate at grid entries: at every entry V, fresh runs at V + (res + 5 ps) pass and at V - (res + 5 ps)
fail, every point of the probe (both stored levels; both CLK levels for SET_B and RESET_B widths),
at times absent from the search's probe log.
Gate between entries: the same two runs at the table's own interpolation V, at slews never
simulated before (the quarter points of every interval of a pulse table, the centre of every
cell of a recovery or removal table).
A pulse point whose V - (res + 5 ps) is narrower than its full-swing floor (slew/0.6) runs the
must-pass side only, as no narrower full-swing pulse exists.

## odcw_dfsr_1

292 points, 292 met, 0 missed. Runs: 672 transient runs, 0 from cache, 43 decks, 67.6 CPU-s.

| arc | index (related x constrained) | refinement | cellset grid: checks off by more than res + 5 ps, worst (ps) | last pass: checks within | grid entries met | between entries met |
|---|---|---|---|---|---|---|
| clock_pulse_high/CLK | 7 | met after 1 pass, 3 points added | 2/4, -144.8 | 6/6 | 7/7 | 12/12 |
| clock_pulse_low/CLK | 9 | met after 1 pass, 5 points added | 3/4, -30.0 | 8/8 | 9/9 | 16/16 |
| async_pulse/SET_B | 9 | met after 1 pass, 5 points added | 3/4, -41.0 | 9/9 | 9/9 | 16/16 |
| async_pulse/RESET_B | 6 | met after 1 pass, 2 points added | 2/4, -61.2 | 5/5 | 6/6 | 10/10 |
| recovery/RESET_B | 7 x 4 | met after 2 passes, 5 points added | 11/16, -15.0 | 63/63 | 28/28 | 18/18 |
| removal/RESET_B | 6 x 4 | met after 2 passes, 4 points added | 10/16, +15.0 | 53/53 | 24/24 | 15/15 |
| recovery/SET_B | 7 x 6 | met after 2 passes, 7 points added | 14/16, -18.0 | 101/101 | 42/42 | 30/30 |
| removal/SET_B | 5 x 6 | met after 2 passes, 5 points added | 13/16, +17.5 | 69/69 | 30/30 | 20/20 |

