# verify: tt_025C_1v80

Made by `odcw verify --corner tt_025C_1v80 --cell odcw_strbcap_1 -j 8 --report reports/verify-tt_025C_1v80-odcw_strbcap_1.md` on 2026-12-22 (tt, 1.8 V, 25 C).

Gate at grid entries: at every entry V, fresh runs at V + (res + 5 ps) pass and at V - (res + 5 ps)
fail, every point of the probe (both stored levels; both CLK levels for SET_B and RESET_B widths),
at times absent from the search's probe log.
Gate between entries: the same two runs at the table's own interpolation V, at slews never
simulated before (the quarter points of every interval of a pulse table, the centre of every
cell of a recovery or removal table).
A pulse point whose V - (res + 5 ps) is narrower than its full-swing floor (slew/0.6) runs the
must-pass side only, as no narrower full-swing pulse exists.

## odcw_strbcap_1

1484 points, 1484 met, 0 missed. Runs: 0 transient runs, 5857 from cache, 369 decks, 0.0 CPU-s.

| arc | index (related x constrained) | refinement | cellset grid: checks off by more than res + 5 ps, worst (ps) | last pass: checks within | grid entries met | between entries met |
|---|---|---|---|---|---|---|
| enable_pulse_high/STROBE/strobe_rd | 8 | met after 1 pass, 4 points added | 2/4, -7.0 | 7/7 | 8/8 | 14/14 |
| enable_pulse_low/STROBE/strobe_rd | 4 | met after 0 passes, 0 points added | 0/3 | 3/3 | 4/4 | 6/6 |
| enable_pulse_high/STROBE/strobe_pgm | 10 | met after 2 passes, 2 points added | 1/7, -21.0 | 9/9 | 10/10 | 18/18 |
| enable_pulse_low/STROBE/strobe_pgm | 8 | met after 1 pass, 4 points added | 2/4, -53.6 | 7/7 | 8/8 | 14/14 |
| enable_pulse_high/RDEN/rden_open | 8 | met after 1 pass, 4 points added | 2/4, -9.9 | 7/7 | 8/8 | 14/14 |
| enable_pulse_low/RDEN/rden_open | 4 | met after 0 passes, 0 points added | 0/3 | 3/3 | 4/4 | 6/6 |
| enable_pulse_high/PGMEN/pgmen_open | 9 | met after 2 passes, 2 points added | 1/6, -23.5 | 8/8 | 9/9 | 16/16 |
| enable_pulse_low/PGMEN/pgmen_open | 7 | met after 1 pass, 3 points added | 2/4, -40.6 | 6/6 | 7/7 | 12/12 |
| setup_rise/D/strobe_rd | 6 x 5 | met after 2 passes, 5 points added | 13/16, -18.1 | 69/69 | 30/30 | 20/20 |
| setup_fall/D/strobe_rd | 5 x 5 | met after 1 pass, 4 points added | 10/16, +16.1 | 56/56 | 25/25 | 16/16 |
| hold_rise/D/strobe_rd | 5 x 7 | met after 2 passes, 6 points added | 12/16, +18.0 | 82/82 | 35/35 | 24/24 |
| hold_fall/D/strobe_rd | 5 x 6 | met after 2 passes, 5 points added | 12/16, -15.0 | 69/69 | 30/30 | 20/20 |
| setup_rise/D/strobe_pgm | 6 x 6 | met after 2 passes, 6 points added | 8/16, -16.3 | 85/85 | 36/36 | 25/25 |
| setup_fall/D/strobe_pgm | 6 x 6 | met after 3 passes, 6 points added | 10/16, -28.0 | 85/85 | 36/36 | 25/25 |
| hold_rise/D/strobe_pgm | 5 x 6 | met after 2 passes, 5 points added | 11/16, +16.0 | 69/69 | 30/30 | 20/20 |
| hold_fall/D/strobe_pgm | 6 x 6 | met after 2 passes, 6 points added | 13/16, +24.9 | 85/85 | 36/36 | 25/25 |
| setup_rise/D/rden_open | 6 x 5 | met after 2 passes, 5 points added | 12/16, -18.2 | 69/69 | 30/30 | 20/20 |
| setup_fall/D/rden_open | 5 x 5 | met after 1 pass, 4 points added | 10/16, +16.1 | 56/56 | 25/25 | 16/16 |
| hold_rise/D/rden_open | 6 x 7 | met after 2 passes, 7 points added | 13/16, +18.0 | 101/101 | 42/42 | 30/30 |
| hold_fall/D/rden_open | 5 x 6 | met after 2 passes, 5 points added | 13/16, -15.0 | 69/69 | 30/30 | 20/20 |
| setup_rise/D/pgmen_open | 6 x 6 | met after 2 passes, 6 points added | 8/16, -17.0 | 85/85 | 36/36 | 25/25 |
| setup_fall/D/pgmen_open | 6 x 5 | met after 2 passes, 5 points added | 9/16, -28.0 | 69/69 | 30/30 | 20/20 |
| hold_rise/D/pgmen_open | 6 x 6 | met after 2 passes, 6 points added | 10/16, +17.0 | 85/85 | 36/36 | 25/25 |
| hold_fall/D/pgmen_open | 6 x 6 | met after 2 passes, 6 points added | 13/16, +24.3 | 85/85 | 36/36 | 25/25 |
| hold_fall/RDEN/pgmen_low | 5 x 7 | met after 3 passes, 6 points added | 11/16, -20.0 | 82/82 | 35/35 | 24/24 |
| setup_rise/RDEN/pgmen_low | 8 x 5 | met after 3 passes, 7 points added | 15/16, -23.0 | 95/95 | 40/40 | 28/28 |
| hold_fall/PGMEN/rden_low | 9 x 10 | met after 2 passes, 4 points added | 27/139, -29.0 | 233/233 | 90/90 | 72/72 |
| setup_rise/PGMEN/rden_low | 11 x 8 | met after 4 passes, 4 points added | 13/139, -29.0 | 227/227 | 88/88 | 70/70 |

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
| enable_pulse_high/STROBE/strobe_rd | 0.01 | 150.1 | 737.2 | 372.9 | 1.977 | STROBE rise starting the pulse, write 0, Q fall |
| enable_pulse_high/STROBE/strobe_pgm | 0.01 | 3375.0 | 4347.5 | 4292.5 | 1.013 | STROBE rise starting the pulse, write 0, Q fall |
| enable_pulse_high/RDEN/rden_open | 0.01 | 147.3 | 835.8 | 376.4 | 2.220 | RDEN rise starting the pulse, write 0, Q fall |
| enable_pulse_high/PGMEN/pgmen_open | 0.01 | 3357.4 | 4455.6 | 4293.8 | 1.038 | PGMEN rise starting the pulse, write 0, Q fall |

