# verify: cold_high_supply

Made by `odcw verify --corner cold_high_supply --cell odcw_dfsr_1 -j 8 --report reports/verify-cold_high_supply-odcw_dfsr_1.md` on 2026-12-22 (ff, 1.98 V, -40 C).

Gate at grid entries: at every entry V, fresh runs at V + (res + 5 ps) pass and at V - (res + 5 ps)
fail, every point of the probe (both stored levels; both CLK levels for SET_B and RESET_B widths),
at times absent from the search's probe log.
Gate between entries: the same two runs at the table's own interpolation V, at slews never
simulated before (the quarter points of every interval of a pulse table, the centre of every
cell of a recovery or removal table).
A pulse point whose V - (res + 5 ps) is narrower than its full-swing floor (slew/0.6) runs the
must-pass side only, as no narrower full-swing pulse exists.

## odcw_dfsr_1

526 points, 526 met, 0 missed. Runs: 0 transient runs, 1470 from cache, 103 decks, 0.0 CPU-s.

| arc | index (related x constrained) | refinement | cellset grid: checks off by more than res + 5 ps, worst (ps) | last pass: checks within | grid entries met | between entries met |
|---|---|---|---|---|---|---|
| clock_pulse_high/CLK | 6 | met after 1 pass, 2 points added | 2/4, -28.0 | 5/5 | 6/6 | 10/10 |
| clock_pulse_low/CLK | 9 | met after 1 pass, 5 points added | 3/4, -9.6 | 8/8 | 9/9 | 16/16 |
| async_pulse/SET_B | 9 | met after 1 pass, 5 points added | 3/4, -19.1 | 8/8 | 9/9 | 16/16 |
| async_pulse/RESET_B | 8 | met after 1 pass, 4 points added | 2/4, -96.0 | 7/7 | 8/8 | 14/14 |
| recovery/RESET_B | 7 x 7 | met after 3 passes, 8 points added | 13/16, -37.4 | 120/120 | 49/49 | 36/36 |
| removal/RESET_B | 6 x 4 | met after 2 passes, 4 points added | 9/16, +21.0 | 53/53 | 24/24 | 15/15 |
| recovery/SET_B | 6 x 6 | met after 2 passes, 6 points added | 12/16, -22.4 | 85/85 | 36/36 | 25/25 |
| removal/SET_B | 6 x 6 | met after 2 passes, 6 points added | 12/16, +18.8 | 85/85 | 36/36 | 25/25 |
| setup_rise/D | 7 x 6 | met after 3 passes, 7 points added | 12/16, -19.9 | 101/101 | 42/42 | 30/30 |
| setup_fall/D | 7 x 5 | met after 3 passes, 6 points added | 14/16, -28.1 | 82/82 | 35/35 | 24/24 |
| hold_rise/D | 9 x 9 | **missed** after 2 passes: left out of the library (25.3 ps passes and 36.3 ps fails at [0.875, 0.3775] ns) | 11/16, +26.3 | 30/56 | n/a | n/a |
| hold_fall/D | 6 x 6 | met after 2 passes, 6 points added | 11/16, +18.6 | 85/85 | 36/36 | 25/25 |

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
| clock_pulse_high/CLK | 0.01 | 203.9 | 224.9 | 225.0 | 1.000 | CLK rise starting the pulse, write 1, Q rise |
| clock_pulse_low/CLK | 0.01 | 147.3 | 331.9 | 215.9 | 1.537 | CLK rise ending the pulse, write 0, Q fall |
| async_pulse/SET_B | 0.01 | 134.8 | 299.2 | 225.1 | 1.329 | SET_B fall, CLK=0, Q rise |
| async_pulse/RESET_B | 0.01 | 354.7 | 439.1 | 406.3 | 1.081 | RESET_B fall, CLK=1, Q fall |

