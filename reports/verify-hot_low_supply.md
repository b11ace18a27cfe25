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

599 points, 599 met, 0 missed. Runs: 1366 transient runs, 0 from cache, 89 decks, 212.6 CPU-s.

| arc | index (related x constrained) | refinement | cellset grid: checks off by more than res + 5 ps, worst (ps) | last pass: checks within | grid entries met | between entries met |
|---|---|---|---|---|---|---|
| clock_pulse_high/CLK | 7 | met after 1 pass, 3 points added | 2/4, -144.7 | 6/6 | 7/7 | 12/12 |
| clock_pulse_low/CLK | 9 | met after 1 pass, 5 points added | 3/4, -30.0 | 8/8 | 9/9 | 16/16 |
| async_pulse/SET_B | 9 | met after 1 pass, 5 points added | 3/4, -41.8 | 9/9 | 9/9 | 16/16 |
| async_pulse/RESET_B | 6 | met after 1 pass, 2 points added | 2/4, -62.8 | 5/5 | 6/6 | 10/10 |
| recovery/RESET_B | 9 x 6 | met after 2 passes, 9 points added | 13/16, -34.0 | 133/133 | 54/54 | 40/40 |
| removal/RESET_B | 5 x 4 | met after 1 pass, 3 points added | 10/16, +15.0 | 43/43 | 20/20 | 12/12 |
| recovery/SET_B | 7 x 6 | met after 2 passes, 7 points added | 14/16, -19.0 | 101/101 | 42/42 | 30/30 |
| removal/SET_B | 5 x 6 | met after 2 passes, 5 points added | 13/16, +18.0 | 69/69 | 30/30 | 20/20 |
| setup_rise/D | 7 x 5 | met after 3 passes, 6 points added | 14/16, -23.0 | 82/82 | 35/35 | 24/24 |
| setup_fall/D | 6 x 5 | met after 2 passes, 5 points added | 14/16, -24.0 | 69/69 | 30/30 | 20/20 |
| hold_rise/D | 8 x 7 | met after 2 passes, 9 points added | 13/16, +21.0 | 139/139 | 56/56 | 42/42 |
| hold_fall/D | 5 x 7 | met after 2 passes, 6 points added | 13/16, -16.5 | 82/82 | 35/35 | 24/24 |

