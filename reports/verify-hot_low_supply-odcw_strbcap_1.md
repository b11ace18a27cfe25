# verify: hot_low_supply

Made by `odcw verify --corner hot_low_supply --cell odcw_strbcap_1 -j 8 --report reports/verify-hot_low_supply-odcw_strbcap_1.md` on 2026-12-22 (ss, 1.6 V, 125 C).

Gate at grid entries: at every entry V, fresh runs at V + (res + 5 ps) pass and at V - (res + 5 ps)
fail, every point of the probe (both stored levels; both CLK levels for SET_B and RESET_B widths),
at times absent from the search's probe log.
Gate between entries: the same two runs at the table's own interpolation V, at slews never
simulated before (the quarter points of every interval of a pulse table, the centre of every
cell of a recovery or removal table).
A pulse point whose V - (res + 5 ps) is narrower than its full-swing floor (slew/0.6) runs the
must-pass side only, as no narrower full-swing pulse exists.

## odcw_strbcap_1

1304 points, 1304 met, 0 missed. Runs: 0 transient runs, 5094 from cache, 320 decks, 0.0 CPU-s.

| arc | index (related x constrained) | refinement | cellset grid: checks off by more than res + 5 ps, worst (ps) | last pass: checks within | grid entries met | between entries met |
|---|---|---|---|---|---|---|
| enable_pulse_high/STROBE/strobe_rd | 7 | met after 1 pass, 3 points added | 2/4, -67.4 | 7/7 | 7/7 | 12/12 |
| enable_pulse_low/STROBE/strobe_rd | 4 | met after 0 passes, 0 points added | 0/3 | 3/3 | 4/4 | 6/6 |
| enable_pulse_high/STROBE/strobe_pgm | 9 | met after 1 pass, 2 points added | 2/6, -14.5 | 8/8 | 9/9 | 16/16 |
| enable_pulse_low/STROBE/strobe_pgm | 6 | met after 1 pass, 2 points added | 2/4, -167.3 | 5/5 | 6/6 | 10/10 |
| enable_pulse_high/RDEN/rden_open | 7 | met after 1 pass, 3 points added | 2/4, -71.4 | 6/6 | 7/7 | 12/12 |
| enable_pulse_low/RDEN/rden_open | 4 | met after 0 passes, 0 points added | 0/3 | 3/3 | 4/4 | 6/6 |
| enable_pulse_high/PGMEN/pgmen_open | 9 | met after 1 pass, 2 points added | 2/6, -12.5 | 8/8 | 9/9 | 16/16 |
| enable_pulse_low/PGMEN/pgmen_open | 6 | met after 1 pass, 2 points added | 2/4, -182.5 | 5/5 | 6/6 | 10/10 |
| setup_rise/D/strobe_rd | 5 x 5 | met after 2 passes, 4 points added | 10/16, -21.4 | 56/56 | 25/25 | 16/16 |
| setup_fall/D/strobe_rd | 6 x 5 | met after 2 passes, 5 points added | 12/16, +18.2 | 69/69 | 30/30 | 20/20 |
| hold_rise/D/strobe_rd | 6 x 6 | met after 2 passes, 6 points added | 13/16, +21.0 | 85/85 | 36/36 | 25/25 |
| hold_fall/D/strobe_rd | 4 x 5 | met after 2 passes, 3 points added | 9/16, -18.0 | 43/43 | 20/20 | 12/12 |
| setup_rise/D/strobe_pgm | 5 x 6 | met after 2 passes, 5 points added | 12/16, -19.9 | 69/69 | 30/30 | 20/20 |
| setup_fall/D/strobe_pgm | 6 x 6 | met after 2 passes, 6 points added | 13/16, -32.0 | 85/85 | 36/36 | 25/25 |
| hold_rise/D/strobe_pgm | 5 x 6 | met after 2 passes, 5 points added | 12/16, +20.0 | 69/69 | 30/30 | 20/20 |
| hold_fall/D/strobe_pgm | 5 x 7 | met after 2 passes, 6 points added | 13/16, +32.0 | 82/82 | 35/35 | 24/24 |
| setup_rise/D/rden_open | 5 x 5 | met after 2 passes, 4 points added | 11/16, -22.3 | 56/56 | 25/25 | 16/16 |
| setup_fall/D/rden_open | 5 x 4 | met after 1 pass, 3 points added | 12/16, +18.1 | 43/43 | 20/20 | 12/12 |
| hold_rise/D/rden_open | 6 x 6 | met after 2 passes, 6 points added | 13/16, +22.0 | 85/85 | 36/36 | 25/25 |
| hold_fall/D/rden_open | 4 x 5 | met after 2 passes, 3 points added | 9/16, -19.0 | 43/43 | 20/20 | 12/12 |
| setup_rise/D/pgmen_open | 5 x 6 | met after 2 passes, 5 points added | 12/16, -19.7 | 69/69 | 30/30 | 20/20 |
| setup_fall/D/pgmen_open | 5 x 5 | met after 2 passes, 4 points added | 13/16, -28.0 | 56/56 | 25/25 | 16/16 |
| hold_rise/D/pgmen_open | 4 x 6 | met after 2 passes, 4 points added | 12/16, +19.0 | 53/53 | 24/24 | 15/15 |
| hold_fall/D/pgmen_open | 5 x 6 | met after 2 passes, 5 points added | 13/16, +27.5 | 69/69 | 30/30 | 20/20 |
| hold_fall/RDEN/pgmen_low | 6 x 7 | met after 3 passes, 7 points added | 13/16, -37.0 | 101/101 | 42/42 | 30/30 |
| setup_rise/RDEN/pgmen_low | 10 x 5 | met after 3 passes, 9 points added | 16/16, -42.0 | 121/121 | 50/50 | 36/36 |
| hold_fall/PGMEN/rden_low | 8 x 9 | met after 2 passes, 5 points added | 22/85, -17.0 | 183/183 | 72/72 | 56/56 |
| setup_rise/PGMEN/rden_low | 8 x 9 | met after 2 passes, 5 points added | 22/85, -17.0 | 183/183 | 72/72 | 56/56 |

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
| enable_pulse_high/STROBE/strobe_rd | 0.01 | 257.7 | 1668.1 | 576.9 | 2.892 | STROBE rise starting the pulse, write 0, Q fall |
| enable_pulse_high/STROBE/strobe_pgm | 0.01 | 6435.5 | 8484.5 | 7984.9 | 1.063 | STROBE rise starting the pulse, write 0, Q fall |
| enable_pulse_high/RDEN/rden_open | 0.01 | 255.8 | 1929.2 | 582.9 | 3.310 | RDEN rise starting the pulse, write 0, Q fall |
| enable_pulse_high/PGMEN/pgmen_open | 0.01 | 6410.2 | 8315.4 | 7988.3 | 1.041 | PGMEN rise starting the pulse, write 0, Q fall |

