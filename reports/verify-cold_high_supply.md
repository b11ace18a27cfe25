# verify: cold_high_supply

Made by `odcw verify --corner cold_high_supply -j 8 --report reports/verify-cold_high_supply.md` on 2026-12-20 (ff, 1.98 V, -40 C).

Gate at grid entries: at every entry V, fresh runs at V + (res + 5 ps) pass and at V - (res + 5 ps)
fail, every point of the probe (both stored levels; both CLK levels for SET_B and RESET_B widths),
at times absent from the search's probe log.
Gate between entries: the same two runs at the table's own interpolation V, at slews never
simulated before (the quarter points of every interval of a pulse table, the centre of every
cell of a recovery or removal table).
A pulse point whose V - (res + 5 ps) is narrower than its full-swing floor (slew/0.6) runs the
must-pass side only, as no narrower full-swing pulse exists.

## odcw_dfsr_1

560 points, 560 met, 0 missed. Runs: 1249 transient runs, 1 from cache, 82 decks, 224.3 CPU-s.

| arc | index (related x constrained) | refinement | cellset grid: checks off by more than res + 5 ps, worst (ps) | last pass: checks within | grid entries met | between entries met |
|---|---|---|---|---|---|---|
| clock_pulse_high/CLK | 7 | met after 1 pass, 3 points added | 2/4, -32.0 | 6/6 | 7/7 | 12/12 |
| clock_pulse_low/CLK | 8 | met after 1 pass, 4 points added | 2/4, -26.6 | 7/7 | 8/8 | 14/14 |
| async_pulse/SET_B | 8 | met after 1 pass, 4 points added | 2/4, -11.8 | 7/7 | 8/8 | 14/14 |
| async_pulse/RESET_B | 7 | met after 1 pass, 3 points added | 2/4, -81.8 | 6/6 | 7/7 | 12/12 |
| recovery/RESET_B | 10 x 6 | met after 3 passes, 10 points added | 13/16, -32.0 | 149/149 | 60/60 | 45/45 |
| removal/RESET_B | 6 x 5 | met after 3 passes, 5 points added | 7/16, +17.0 | 69/69 | 30/30 | 20/20 |
| recovery/SET_B | 7 x 6 | met after 3 passes, 7 points added | 12/16, -19.0 | 101/101 | 42/42 | 30/30 |
| removal/SET_B | 6 x 6 | met after 2 passes, 6 points added | 9/16, +17.0 | 85/85 | 36/36 | 25/25 |
| setup_rise/D | 6 x 6 | met after 2 passes, 6 points added | 8/16, +14.5 | 85/85 | 36/36 | 25/25 |
| setup_fall/D | 8 x 5 | met after 3 passes, 7 points added | 14/16, -23.0 | 95/95 | 40/40 | 28/28 |
| hold_rise/D | 3 x 3 | **missed** after 0 passes: left out of the library (-23.2 ps passes and -12.2 ps fails at [1.5, 1.0] ns) | 0/0 | 0/0 | n/a | n/a |
| hold_fall/D | 6 x 6 | met after 2 passes, 6 points added | 8/16, -15.0 | 85/85 | 36/36 | 25/25 |

