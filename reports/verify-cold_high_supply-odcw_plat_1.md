# verify: cold_high_supply

Made by `odcw verify --corner cold_high_supply --cell odcw_plat_1 -j 8 --report reports/verify-cold_high_supply-odcw_plat_1.md` on 2026-12-22 (ff, 1.98 V, -40 C).

Gate at grid entries: at every entry V, fresh runs at V + (res + 5 ps) pass and at V - (res + 5 ps)
fail, every point of the probe (both stored levels; both CLK levels for SET_B and RESET_B widths),
at times absent from the search's probe log.
Gate between entries: the same two runs at the table's own interpolation V, at slews never
simulated before (the quarter points of every interval of a pulse table, the centre of every
cell of a recovery or removal table).
A pulse point whose V - (res + 5 ps) is narrower than its full-swing floor (slew/0.6) runs the
must-pass side only, as no narrower full-swing pulse exists.

## odcw_plat_1

324 points, 324 met, 0 missed. Runs: 0 transient runs, 966 from cache, 69 decks, 0.0 CPU-s.

| arc | index (related x constrained) | refinement | cellset grid: checks off by more than res + 5 ps, worst (ps) | last pass: checks within | grid entries met | between entries met |
|---|---|---|---|---|---|---|
| clock_pulse_high/CLK | 6 | met after 1 pass, 2 points added | 2/4, -38.4 | 5/5 | 6/6 | 10/10 |
| clock_pulse_low/CLK | 8 | met after 1 pass, 4 points added | 2/4, -15.1 | 7/7 | 8/8 | 14/14 |
| setup_rise/D | 9 x 6 | met after 3 passes, 9 points added | 13/16, -27.3 | 133/133 | 54/54 | 40/40 |
| setup_fall/D | 8 x 5 | met after 3 passes, 7 points added | 15/16, -31.6 | 95/95 | 40/40 | 28/28 |
| hold_rise/D | 5 x 5 | **missed** after 1 passes: left out of the library (725.1 ps passes and 736.1 ps fails at [1.25, 1.5] ns) | 9/16, -18.4 | 7/16 | n/a | n/a |
| hold_fall/D | 10 x 7 | met after 4 passes, 11 points added | 8/16, -41.4 | 177/177 | 70/70 | 54/54 |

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
| clock_pulse_high/CLK | 0.01 | 93.5 | 218.5 | 209.3 | 1.044 | CLK rise starting the pulse, write 0, Q fall |
| clock_pulse_low/CLK | 0.01 | 129.0 | 328.9 | 209.3 | 1.572 | CLK rise ending the pulse, write 0, Q fall |

