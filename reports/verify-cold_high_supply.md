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

291 points, 291 met, 0 missed. Runs: 640 transient runs, 0 from cache, 41 decks, 63.0 CPU-s.

| arc | index (related x constrained) | refinement | cellset grid: checks off by more than res + 5 ps, worst (ps) | last pass: checks within | grid entries met | between entries met |
|---|---|---|---|---|---|---|
| clock_pulse_high/CLK | 7 | met after 1 pass, 3 points added | 2/4, -32.0 | 6/6 | 7/7 | 12/12 |
| clock_pulse_low/CLK | 8 | met after 1 pass, 4 points added | 2/4, -26.6 | 7/7 | 8/8 | 14/14 |
| async_pulse/SET_B | 8 | met after 1 pass, 4 points added | 2/4, -11.8 | 7/7 | 8/8 | 14/14 |
| async_pulse/RESET_B | 7 | met after 1 pass, 3 points added | 2/4, -81.8 | 6/6 | 7/7 | 12/12 |
| recovery/RESET_B | 7 x 5 | met after 3 passes, 6 points added | 10/16, -16.5 | 82/82 | 35/35 | 24/24 |
| removal/RESET_B | 6 x 5 | met after 3 passes, 5 points added | 7/16, +17.0 | 69/69 | 30/30 | 20/20 |
| recovery/SET_B | 6 x 5 | met after 2 passes, 5 points added | 11/16, -17.0 | 69/69 | 30/30 | 20/20 |
| removal/SET_B | 5 x 6 | met after 2 passes, 5 points added | 8/16, +17.0 | 69/69 | 30/30 | 20/20 |

