# verify: tt_025C_1v80

Made by `odcw verify --corner tt_025C_1v80 --cell odcw_dfsr_1 -j 8 --report reports/verify-tt_025C_1v80-odcw_dfsr_1.md` on 2026-12-22 (tt, 1.8 V, 25 C).

Gate at grid entries: at every entry V, fresh runs at V + (res + 5 ps) pass and at V - (res + 5 ps)
fail, every point of the probe (both stored levels; both CLK levels for SET_B and RESET_B widths),
at times absent from the search's probe log.
Gate between entries: the same two runs at the table's own interpolation V, at slews never
simulated before (the quarter points of every interval of a pulse table, the centre of every
cell of a recovery or removal table).
A pulse point whose V - (res + 5 ps) is narrower than its full-swing floor (slew/0.6) runs the
must-pass side only, as no narrower full-swing pulse exists.

## odcw_dfsr_1

523 points, 523 met, 0 missed. Runs: 0 transient runs, 1488 from cache, 105 decks, 0.0 CPU-s.

| arc | index (related x constrained) | refinement | cellset grid: checks off by more than res + 5 ps, worst (ps) | last pass: checks within | grid entries met | between entries met |
|---|---|---|---|---|---|---|
| clock_pulse_high/CLK | 7 | met after 1 pass, 3 points added | 2/4, -137.2 | 6/6 | 7/7 | 12/12 |
| clock_pulse_low/CLK | 7 | met after 1 pass, 3 points added | 2/4, -47.2 | 7/7 | 7/7 | 12/12 |
| async_pulse/SET_B | 9 | met after 1 pass, 5 points added | 3/4, -46.1 | 8/8 | 9/9 | 16/16 |
| async_pulse/RESET_B | 6 | met after 1 pass, 2 points added | 2/4, -34.6 | 5/5 | 6/6 | 10/10 |
| recovery/RESET_B | 8 x 6 | met after 2 passes, 8 points added | 13/16, -36.9 | 117/117 | 48/48 | 35/35 |
| removal/RESET_B | 6 x 4 | met after 2 passes, 4 points added | 10/16, +20.0 | 53/53 | 24/24 | 15/15 |
| recovery/SET_B | 7 x 6 | met after 2 passes, 7 points added | 15/16, -21.1 | 101/101 | 42/42 | 30/30 |
| removal/SET_B | 5 x 6 | met after 2 passes, 5 points added | 13/16, +18.0 | 69/69 | 30/30 | 20/20 |
| setup_rise/D | 6 x 5 | met after 2 passes, 5 points added | 14/16, -21.1 | 69/69 | 30/30 | 20/20 |
| setup_fall/D | 6 x 5 | met after 2 passes, 5 points added | 14/16, -26.7 | 69/69 | 30/30 | 20/20 |
| hold_rise/D | 5 x 6 | met after 2 passes, 5 points added | 14/16, +18.2 | 69/69 | 30/30 | 20/20 |
| hold_fall/D | 5 x 6 | met after 2 passes, 5 points added | 11/16, +16.7 | 69/69 | 30/30 | 20/20 |

### CLK->Q at the written width

Each width table's written value at its first slew is run again, beside the same point with
the pulse 2 ns longer. The delay runs from 50% of the edge that launches Q's change
(the CLK or latch enable rise that starts a high pulse or ends a low one, the SET_B or RESET_B
fall that starts its pulse) to 50% of Q. A row holds the slower of the table's points (writing 0
and writing 1, or CLK low and CLK high), and the push-out ratio is its delay at the written width
over its delay after the long pulse. A latch's low enable pulse writes nothing, so it has no row.
The figure is reported and gates nothing.

| table | slew (ns) | written width (ps) | delay at the written width (ps) | delay after the long pulse (ps) | push-out ratio | launched by |
|---|---|---|---|---|---|---|
| clock_pulse_high/CLK | 0.01 | 366.2 | 378.7 | 378.7 | 1.000 | CLK rise starting the pulse, write 0, Q fall |
| clock_pulse_low/CLK | 0.01 | 217.4 | 811.2 | 377.6 | 2.148 | CLK rise ending the pulse, write 0, Q fall |
| async_pulse/SET_B | 0.01 | 188.6 | 571.3 | 333.1 | 1.715 | SET_B fall, CLK=0, Q rise |
| async_pulse/RESET_B | 0.01 | 526.6 | 1049.0 | 685.0 | 1.531 | RESET_B fall, CLK=1, Q fall |

