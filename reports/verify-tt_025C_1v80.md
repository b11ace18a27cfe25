# verify: tt_025C_1v80

Made by `odcw verify --corner tt_025C_1v80 -j 8 --report reports/verify-tt_025C_1v80.md` on 2026-12-20 (tt, 1.8 V, 25 C).

Gate at grid entries: at every entry V, fresh runs at V + (res + 5 ps) pass and at V - (res + 5 ps)
fail, every point of the probe (both stored levels; both CLK levels for SET_B and RESET_B widths),
at times absent from the search's probe log.
Gate between entries: the same two runs at the table's own interpolation V, at slews never
simulated before (the quarter points of every interval of a pulse table, the centre of every
cell of a recovery or removal table).
A pulse point whose V - (res + 5 ps) is narrower than its full-swing floor (slew/0.6) runs the
must-pass side only, as no narrower full-swing pulse exists.

## odcw_dfsr_1

615 points, 615 met, 0 missed. Runs: 1380 transient runs, 0 from cache, 90 decks, 198.7 CPU-s.

| arc | index (related x constrained) | refinement | cellset grid: checks off by more than res + 5 ps, worst (ps) | last pass: checks within | grid entries met | between entries met |
|---|---|---|---|---|---|---|
| clock_pulse_high/CLK | 6 | met after 1 pass, 2 points added | 2/4, -43.5 | 5/5 | 6/6 | 10/10 |
| clock_pulse_low/CLK | 8 | met after 1 pass, 4 points added | 2/4, -14.2 | 8/8 | 8/8 | 14/14 |
| async_pulse/SET_B | 9 | met after 1 pass, 5 points added | 3/4, -12.8 | 8/8 | 9/9 | 16/16 |
| async_pulse/RESET_B | 8 | met after 1 pass, 4 points added | 2/4, -86.2 | 7/7 | 8/8 | 14/14 |
| recovery/RESET_B | 9 x 6 | met after 3 passes, 9 points added | 13/16, -34.0 | 133/133 | 54/54 | 40/40 |
| removal/RESET_B | 6 x 5 | met after 3 passes, 5 points added | 10/16, +19.0 | 69/69 | 30/30 | 20/20 |
| recovery/SET_B | 6 x 6 | met after 2 passes, 6 points added | 12/16, -21.0 | 85/85 | 36/36 | 25/25 |
| removal/SET_B | 6 x 6 | met after 2 passes, 6 points added | 13/16, +19.0 | 85/85 | 36/36 | 25/25 |
| setup_rise/D | 7 x 6 | met after 3 passes, 7 points added | 12/16, -19.0 | 101/101 | 42/42 | 30/30 |
| setup_fall/D | 7 x 5 | met after 3 passes, 6 points added | 14/16, -25.0 | 82/82 | 35/35 | 24/24 |
| hold_rise/D | 6 x 7 | met after 2 passes, 7 points added | 12/16, +19.5 | 101/101 | 42/42 | 30/30 |
| hold_fall/D | 6 x 6 | met after 2 passes, 6 points added | 12/16, -17.0 | 85/85 | 36/36 | 25/25 |

