# verify: cold_high_supply

Made by `odcw verify --corner cold_high_supply --cell odcw_strbcap_1 -j 8 --report reports/verify-cold_high_supply-odcw_strbcap_1.md` on 2026-12-22 (ff, 1.98 V, -40 C).

Gate at grid entries: at every entry V, fresh runs at V + (res + 5 ps) pass and at V - (res + 5 ps)
fail, every point of the probe (both stored levels; both CLK levels for SET_B and RESET_B widths),
at times absent from the search's probe log.
Gate between entries: the same two runs at the table's own interpolation V, at slews never
simulated before (the quarter points of every interval of a pulse table, the centre of every
cell of a recovery or removal table).
A pulse point whose V - (res + 5 ps) is narrower than its full-swing floor (slew/0.6) runs the
must-pass side only, as no narrower full-swing pulse exists.

## odcw_strbcap_1

1388 points, 1388 met, 0 missed. Runs: 0 transient runs, 5638 from cache, 356 decks, 0.0 CPU-s.

| arc | index (related x constrained) | refinement | cellset grid: checks off by more than res + 5 ps, worst (ps) | last pass: checks within | grid entries met | between entries met |
|---|---|---|---|---|---|---|
| enable_pulse_high/STROBE/strobe_rd | 8 | met after 1 pass, 4 points added | 2/4, -33.5 | 7/7 | 8/8 | 14/14 |
| enable_pulse_low/STROBE/strobe_rd | 4 | met after 0 passes, 0 points added | 0/3 | 3/3 | 4/4 | 6/6 |
| enable_pulse_high/STROBE/strobe_pgm | 11 | met after 1 pass, 3 points added | 2/8, -444.5 | 10/10 | 11/11 | 20/20 |
| enable_pulse_low/STROBE/strobe_pgm | 8 | met after 1 pass, 4 points added | 2/4, -120.1 | 7/7 | 8/8 | 14/14 |
| enable_pulse_high/RDEN/rden_open | 7 | met after 1 pass, 3 points added | 2/4, -35.0 | 6/6 | 7/7 | 12/12 |
| enable_pulse_low/RDEN/rden_open | 4 | met after 0 passes, 0 points added | 0/3 | 3/3 | 4/4 | 6/6 |
| enable_pulse_high/PGMEN/pgmen_open | 11 | met after 1 pass, 3 points added | 2/8, -445.3 | 10/10 | 11/11 | 20/20 |
| enable_pulse_low/PGMEN/pgmen_open | 8 | met after 1 pass, 4 points added | 2/4, -118.6 | 7/7 | 8/8 | 14/14 |
| setup_rise/D/strobe_rd | 6 x 5 | met after 2 passes, 5 points added | 12/16, +14.1 | 69/69 | 30/30 | 20/20 |
| setup_fall/D/strobe_rd | 5 x 5 | met after 1 pass, 4 points added | 12/16, -13.8 | 56/56 | 25/25 | 16/16 |
| hold_rise/D/strobe_rd | 5 x 6 | met after 2 passes, 5 points added | 12/16, -13.0 | 69/69 | 30/30 | 20/20 |
| hold_fall/D/strobe_rd | 5 x 5 | met after 1 pass, 4 points added | 11/16, +13.0 | 56/56 | 25/25 | 16/16 |
| setup_rise/D/strobe_pgm | 6 x 5 | met after 2 passes, 5 points added | 10/16, +13.0 | 69/69 | 30/30 | 20/20 |
| setup_fall/D/strobe_pgm | 6 x 4 | met after 2 passes, 4 points added | 10/16, -14.5 | 53/53 | 24/24 | 15/15 |
| hold_rise/D/strobe_pgm | 5 x 5 | met after 2 passes, 4 points added | 10/16, -13.0 | 56/56 | 25/25 | 16/16 |
| hold_fall/D/strobe_pgm | 6 x 6 | met after 2 passes, 6 points added | 9/16, +19.2 | 85/85 | 36/36 | 25/25 |
| setup_rise/D/rden_open | 6 x 5 | met after 2 passes, 5 points added | 12/16, -13.3 | 69/69 | 30/30 | 20/20 |
| setup_fall/D/rden_open | 5 x 5 | met after 1 pass, 4 points added | 13/16, -13.6 | 56/56 | 25/25 | 16/16 |
| hold_rise/D/rden_open | 5 x 6 | met after 2 passes, 5 points added | 12/16, +13.0 | 69/69 | 30/30 | 20/20 |
| hold_fall/D/rden_open | 5 x 6 | met after 2 passes, 5 points added | 12/16, +13.0 | 69/69 | 30/30 | 20/20 |
| setup_rise/D/pgmen_open | 6 x 5 | met after 2 passes, 5 points added | 10/16, -13.0 | 69/69 | 30/30 | 20/20 |
| setup_fall/D/pgmen_open | 6 x 4 | met after 2 passes, 4 points added | 9/16, -15.0 | 53/53 | 24/24 | 15/15 |
| hold_rise/D/pgmen_open | 6 x 5 | met after 2 passes, 5 points added | 11/16, +13.0 | 69/69 | 30/30 | 20/20 |
| hold_fall/D/pgmen_open | 6 x 5 | met after 2 passes, 5 points added | 9/16, +19.2 | 69/69 | 30/30 | 20/20 |
| hold_fall/RDEN/pgmen_low | 6 x 7 | met after 3 passes, 7 points added | 9/16, +18.0 | 101/101 | 42/42 | 30/30 |
| setup_rise/RDEN/pgmen_low | 7 x 6 | met after 4 passes, 7 points added | 12/16, -15.0 | 101/101 | 42/42 | 30/30 |
| hold_fall/PGMEN/rden_low | 9 x 10 | met after 2 passes, 3 points added | 29/161, -16.0 | 233/233 | 90/90 | 72/72 |
| setup_rise/PGMEN/rden_low | 10 x 9 | met after 2 passes, 3 points added | 29/161, -16.0 | 233/233 | 90/90 | 72/72 |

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
| enable_pulse_high/STROBE/strobe_rd | 0.01 | 92.5 | 416.0 | 266.2 | 1.563 | STROBE rise starting the pulse, write 0, Q fall |
| enable_pulse_high/STROBE/strobe_pgm | 0.01 | 1838.9 | 2223.4 | 2366.5 | 0.940 | STROBE rise starting the pulse, write 0, Q fall |
| enable_pulse_high/RDEN/rden_open | 0.01 | 90.6 | 412.0 | 268.5 | 1.534 | RDEN rise starting the pulse, write 0, Q fall |
| enable_pulse_high/PGMEN/pgmen_open | 0.01 | 1831.1 | 2205.0 | 2368.3 | 0.931 | PGMEN rise starting the pulse, write 0, Q fall |

