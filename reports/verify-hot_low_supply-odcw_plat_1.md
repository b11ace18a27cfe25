# verify: hot_low_supply

Made by `odcw verify --corner hot_low_supply --cell odcw_plat_1 -j 8 --report reports/verify-hot_low_supply-odcw_plat_1.md` on 2026-12-22 (ss, 1.6 V, 125 C).

Gate at grid entries: at every entry V, fresh runs at V + (res + 5 ps) pass and at V - (res + 5 ps)
fail, every point of the probe (both stored levels; both CLK levels for SET_B and RESET_B widths),
at times absent from the search's probe log.
Gate between entries: the same two runs at the table's own interpolation V, at slews never
simulated before (the quarter points of every interval of a pulse table, the centre of every
cell of a recovery or removal table).
A pulse point whose V - (res + 5 ps) is narrower than its full-swing floor (slew/0.6) runs the
must-pass side only, as no narrower full-swing pulse exists.

## odcw_plat_1

321 points, 321 met, 0 missed. Runs: 0 transient runs, 957 from cache, 65 decks, 0.0 CPU-s.

| arc | index (related x constrained) | refinement | cellset grid: checks off by more than res + 5 ps, worst (ps) | last pass: checks within | grid entries met | between entries met |
|---|---|---|---|---|---|---|
| clock_pulse_high/CLK | 7 | met after 1 pass, 3 points added | 2/4, -37.8 | 6/6 | 7/7 | 12/12 |
| clock_pulse_low/CLK | 7 | met after 1 pass, 3 points added | 2/4, -92.0 | 7/7 | 7/7 | 12/12 |
| setup_rise/D | 9 x 5 | met after 3 passes, 8 points added | 13/16, -22.8 | 108/108 | 45/45 | 32/32 |
| setup_fall/D | 8 x 4 | met after 2 passes, 6 points added | 12/16, -26.2 | 73/73 | 32/32 | 21/21 |
| hold_rise/D | 6 x 9 | met after 4 passes, 9 points added | 14/16, -65.5 | 133/133 | 54/54 | 40/40 |
| hold_fall/D | 5 x 7 | met after 3 passes, 6 points added | 13/16, -41.8 | 82/82 | 35/35 | 24/24 |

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
| clock_pulse_high/CLK | 0.01 | 209.7 | 485.0 | 456.3 | 1.063 | CLK rise starting the pulse, write 0, Q fall |
| clock_pulse_low/CLK | 0.01 | 292.3 | 740.9 | 456.3 | 1.624 | CLK rise ending the pulse, write 0, Q fall |

