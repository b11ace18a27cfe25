# verify: hot_low_supply

Made by `odcw verify --corner hot_low_supply --cell odcw_dfsr_1 -j 8 --report reports/verify-hot_low_supply-odcw_dfsr_1.md` on 2026-12-22 (ss, 1.6 V, 125 C).

Gate at grid entries: at every entry V, fresh runs at V + (res + 5 ps) pass and at V - (res + 5 ps)
fail, every point of the probe (both stored levels; both CLK levels for SET_B and RESET_B widths),
at times absent from the search's probe log.
Gate between entries: the same two runs at the table's own interpolation V, at slews never
simulated before (the quarter points of every interval of a pulse table, the centre of every
cell of a recovery or removal table).
A pulse point whose V - (res + 5 ps) is narrower than its full-swing floor (slew/0.6) runs the
must-pass side only, as no narrower full-swing pulse exists.

## odcw_dfsr_1

618 points, 618 met, 0 missed. Runs: 0 transient runs, 1736 from cache, 118 decks, 0.0 CPU-s.

| arc | index (related x constrained) | refinement | cellset grid: checks off by more than res + 5 ps, worst (ps) | last pass: checks within | grid entries met | between entries met |
|---|---|---|---|---|---|---|
| clock_pulse_high/CLK | 8 | met after 1 pass, 4 points added | 2/4, -98.0 | 7/7 | 8/8 | 14/14 |
| clock_pulse_low/CLK | 9 | met after 2 passes, 5 points added | 2/4, -96.1 | 8/8 | 9/9 | 16/16 |
| async_pulse/SET_B | 9 | met after 1 pass, 5 points added | 3/4, -83.7 | 9/9 | 9/9 | 16/16 |
| async_pulse/RESET_B | 7 | met after 1 pass, 3 points added | 2/4, -212.3 | 6/6 | 7/7 | 12/12 |
| recovery/RESET_B | 9 x 7 | met after 3 passes, 10 points added | 16/16, -30.7 | 158/158 | 63/63 | 48/48 |
| removal/RESET_B | 7 x 7 | met after 3 passes, 8 points added | 14/16, +22.0 | 120/120 | 49/49 | 36/36 |
| recovery/SET_B | 6 x 5 | met after 2 passes, 5 points added | 14/16, -18.9 | 69/69 | 30/30 | 20/20 |
| removal/SET_B | 5 x 6 | met after 2 passes, 5 points added | 14/16, +17.0 | 69/69 | 30/30 | 20/20 |
| setup_rise/D | 6 x 5 | met after 2 passes, 5 points added | 14/16, -19.8 | 69/69 | 30/30 | 20/20 |
| setup_fall/D | 7 x 5 | met after 2 passes, 6 points added | 12/16, -19.5 | 82/82 | 35/35 | 24/24 |
| hold_rise/D | 7 x 6 | met after 2 passes, 7 points added | 14/16, +21.0 | 101/101 | 42/42 | 30/30 |
| hold_fall/D | 5 x 6 | met after 2 passes, 5 points added | 12/16, -16.7 | 69/69 | 30/30 | 20/20 |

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
| clock_pulse_high/CLK | 0.01 | 681.2 | 710.8 | 711.0 | 1.000 | CLK rise starting the pulse, write 0, Q fall |
| clock_pulse_low/CLK | 0.01 | 351.8 | 1114.8 | 707.8 | 1.575 | CLK rise ending the pulse, write 0, Q fall |
| async_pulse/SET_B | 0.01 | 299.0 | 982.5 | 557.8 | 1.761 | SET_B fall, CLK=0, Q rise |
| async_pulse/RESET_B | 0.01 | 852.1 | 1852.0 | 1234.3 | 1.500 | RESET_B fall, CLK=1, Q fall |

