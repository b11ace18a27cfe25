# verify: tt_025C_1v80

Made by `odcw verify --corner tt_025C_1v80 --cell odcw_strbcap_1 -j 8 --report reports/verify-tt_025C_1v80-odcw_strbcap_1.md` on 2026-12-21 (tt, 1.8 V, 25 C).

Gate at grid entries: at every entry V, fresh runs at V + (res + 5 ps) pass and at V - (res + 5 ps)
fail, every point of the probe (both stored levels; both CLK levels for SET_B and RESET_B widths),
at times absent from the search's probe log.
Gate between entries: the same two runs at the table's own interpolation V, at slews never
simulated before (the quarter points of every interval of a pulse table, the centre of every
cell of a recovery or removal table).
A pulse point whose V - (res + 5 ps) is narrower than its full-swing floor (slew/0.6) runs the
must-pass side only, as no narrower full-swing pulse exists.

## odcw_strbcap_1

1516 points, 1515 met, 1 missed. Runs: 4331 transient runs, 0 from cache, 278 decks, 1625.7 CPU-s.

| arc | index (related x constrained) | refinement | cellset grid: checks off by more than res + 5 ps, worst (ps) | last pass: checks within | grid entries met | between entries met |
|---|---|---|---|---|---|---|
| enable_pulse_high/STROBE/strobe_rd | 7 | met after 1 pass, 3 points added | 2/4, -11.6 | 6/6 | 7/7 | 12/12 |
| enable_pulse_low/STROBE/strobe_rd | 4 | met after 0 passes, 0 points added | 0/3 | 3/3 | 4/4 | 6/6 |
| enable_pulse_high/STROBE/strobe_pgm | 7 | met after 2 passes, 2 points added | 1/4, -17.0 | 6/6 | 7/7 | 12/12 |
| enable_pulse_low/STROBE/strobe_pgm | 4 | met after 0 passes, 0 points added | 0/3 | 3/3 | 4/4 | 6/6 |
| setup_rise/D/strobe_rd | 7 x 6 | met after 2 passes, 7 points added | 14/16, -17.4 | 101/101 | 42/42 | 30/30 |
| setup_fall/D/strobe_rd | 8 x 8 | met after 3 passes, **left out** of the library after a gate miss (cellset.yaml) | 13/16, -22.1 | 161/161 | 63/64 | 49/49 |
| hold_rise/D/strobe_rd | 6 x 7 | met after 2 passes, 7 points added | 12/16, +17.1 | 101/101 | 42/42 | 30/30 |
| hold_fall/D/strobe_rd | 5 x 6 | met after 2 passes, 5 points added | 13/16, -14.1 | 69/69 | 30/30 | 20/20 |
| setup_rise/D/strobe_pgm | 6 x 6 | met after 2 passes, 6 points added | 8/16, -16.0 | 85/85 | 36/36 | 25/25 |
| setup_fall/D/strobe_pgm | 7 x 6 | met after 2 passes, 7 points added | 13/16, -31.5 | 101/101 | 42/42 | 30/30 |
| hold_rise/D/strobe_pgm | 6 x 7 | met after 3 passes, 7 points added | 12/16, +16.3 | 101/101 | 42/42 | 30/30 |
| hold_fall/D/strobe_pgm | 7 x 6 | met after 2 passes, 7 points added | 12/16, +21.7 | 101/101 | 42/42 | 30/30 |
| setup_rise/D/rden_open | 7 x 6 | met after 2 passes, 7 points added | 14/16, -18.4 | 101/101 | 42/42 | 30/30 |
| setup_fall/D/rden_open | 9 x 8 | met after 3 passes, 11 points added | 14/16, -24.0 | 183/183 | 72/72 | 56/56 |
| hold_rise/D/rden_open | 6 x 6 | met after 2 passes, 6 points added | 12/16, +18.3 | 85/85 | 36/36 | 25/25 |
| hold_fall/D/rden_open | 5 x 6 | met after 2 passes, 5 points added | 13/16, +14.8 | 69/69 | 30/30 | 20/20 |
| setup_rise/D/pgmen_open | 6 x 6 | met after 2 passes, 6 points added | 8/16, -17.0 | 85/85 | 36/36 | 25/25 |
| setup_fall/D/pgmen_open | 7 x 6 | met after 2 passes, 7 points added | 10/16, -31.5 | 101/101 | 42/42 | 30/30 |
| hold_rise/D/pgmen_open | 7 x 6 | met after 2 passes, 7 points added | 12/16, +17.0 | 101/101 | 42/42 | 30/30 |
| hold_fall/D/pgmen_open | 6 x 6 | met after 2 passes, 6 points added | 12/16, +22.1 | 85/85 | 36/36 | 25/25 |
| hold_fall/RDEN/pgmen_low | 5 x 7 | met after 3 passes, 6 points added | 13/16, -26.0 | 82/82 | 35/35 | 24/24 |
| setup_rise/RDEN/pgmen_low | 8 x 5 | met after 3 passes, 7 points added | 16/16, -28.0 | 95/95 | 40/40 | 28/28 |
| hold_fall/PGMEN/rden_low | 8 x 7 | met after 2 passes, 9 points added | 13/16, -31.0 | 139/139 | 56/56 | 42/42 |
| setup_rise/PGMEN/rden_low | 7 x 6 | met after 2 passes, 7 points added | 16/16, -31.5 | 101/101 | 42/42 | 30/30 |

Misses (a table left out of the library is marked so):

| arc | point (ns) | V (ps) | V+ (ps) | passes | V- (ps) | fails |
|---|---|---|---|---|---|---|
| setup_fall/D/strobe_rd (left out) | 1.5, 0.01 | -109.7 | -103.7 | **no** | -115.7 | yes |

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
| enable_pulse_high/STROBE/strobe_rd | 0.01 | 179.0 | 262.0 | 253.7 | 1.033 | STROBE rise starting the pulse, write 0, Q fall |
| enable_pulse_high/STROBE/strobe_pgm | 0.01 | 4022.5 | 3964.8 | 3964.8 | 1.000 | STROBE rise starting the pulse, write 0, Q fall |

