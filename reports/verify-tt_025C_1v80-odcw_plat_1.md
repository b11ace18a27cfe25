# verify: tt_025C_1v80

Made by `odcw verify --corner tt_025C_1v80 --cell odcw_plat_1 -j 8 --report reports/verify-tt_025C_1v80-odcw_plat_1.md` on 2026-12-22 (tt, 1.8 V, 25 C).

Gate at grid entries: at every entry V, fresh runs at V + (res + 5 ps) pass and at V - (res + 5 ps)
fail, every point of the probe (both stored levels; both CLK levels for SET_B and RESET_B widths),
at times absent from the search's probe log.
Gate between entries: the same two runs at the table's own interpolation V, at slews never
simulated before (the quarter points of every interval of a pulse table, the centre of every
cell of a recovery or removal table).
A pulse point whose V - (res + 5 ps) is narrower than its full-swing floor (slew/0.6) runs the
must-pass side only, as no narrower full-swing pulse exists.

## odcw_plat_1

315 points, 313 met, 2 missed. Runs: 0 transient runs, 940 from cache, 67 decks, 0.0 CPU-s.

| arc | index (related x constrained) | refinement | cellset grid: checks off by more than res + 5 ps, worst (ps) | last pass: checks within | grid entries met | between entries met |
|---|---|---|---|---|---|---|
| clock_pulse_high/CLK | 7 | met after 1 pass, 3 points added | 2/4, -28.7 | 6/6 | 7/7 | 12/12 |
| clock_pulse_low/CLK | 7 | met after 1 pass, 3 points added | 2/4, -32.0 | 6/6 | 7/7 | 12/12 |
| setup_rise/D | 7 x 7 | met after 2 passes, 8 points added | 15/16, -33.9 | 120/120 | 49/49 | 36/36 |
| setup_fall/D | 9 x 6 | met after 3 passes, 9 points added | 13/16, -32.9 | 133/133 | 54/54 | 40/40 |
| hold_rise/D | 9 x 10 | **missed** after 4 passes: left out of the library | 13/16, -26.3 | 231/233 | n/a | n/a |
| hold_fall/D | 7 x 8 | met after 3 passes, **left out** of the library after a gate miss (cellset.yaml) | 12/16, -43.1 | 139/139 | 56/56 | 40/42 |

Misses (a table left out of the library is marked so):

| arc | point (ns) | V (ps) | V+ (ps) | passes | V- (ps) | fails |
|---|---|---|---|---|---|---|
| hold_fall/D (left out) | 0.040625, 1.375 | 496.8 | 502.8 | **no** | 490.8 | yes |
| hold_fall/D (left out) | 0.209062, 1.375 | 530.5 | 536.5 | yes | 524.5 | **no** |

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
| clock_pulse_high/CLK | 0.01 | 128.1 | 311.7 | 292.3 | 1.066 | CLK rise starting the pulse, write 0, Q fall |
| clock_pulse_low/CLK | 0.01 | 198.2 | 478.6 | 292.3 | 1.637 | CLK rise ending the pulse, write 0, Q fall |

