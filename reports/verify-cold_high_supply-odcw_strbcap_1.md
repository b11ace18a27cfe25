# verify: cold_high_supply

Made by `odcw verify --corner cold_high_supply --cell odcw_strbcap_1 -j 8 --report reports/verify-cold_high_supply-odcw_strbcap_1.md` on 2026-12-20 (ff, 1.98 V, -40 C).

Gate at grid entries: at every entry V, fresh runs at V + (res + 5 ps) pass and at V - (res + 5 ps)
fail, every point of the probe (both stored levels; both CLK levels for SET_B and RESET_B widths),
at times absent from the search's probe log.
Gate between entries: the same two runs at the table's own interpolation V, at slews never
simulated before (the quarter points of every interval of a pulse table, the centre of every
cell of a recovery or removal table).
A pulse point whose V - (res + 5 ps) is narrower than its full-swing floor (slew/0.6) runs the
must-pass side only, as no narrower full-swing pulse exists.

## odcw_strbcap_1

64 points, 64 met, 0 missed. Runs: 176 transient runs, 0 from cache, 11 decks, 82.3 CPU-s.

| arc | index (related x constrained) | refinement | cellset grid: checks off by more than res + 5 ps, worst (ps) | last pass: checks within | grid entries met | between entries met |
|---|---|---|---|---|---|---|
| enable_pulse_high/STROBE/strobe_rd | 7 | met after 1 pass, 3 points added | 2/4, -33.7 | 6/6 | 7/7 | 12/12 |
| enable_pulse_low/STROBE/strobe_rd | 4 | met after 0 passes, 0 points added | 0/3 | 3/3 | 4/4 | 6/6 |
| enable_pulse_high/STROBE/strobe_pgm | 9 | met after 1 pass, 4 points added | 2/5, -435.2 | 8/8 | 9/9 | 16/16 |
| enable_pulse_low/STROBE/strobe_pgm | 4 | met after 0 passes, 0 points added | 0/3 | 3/3 | 4/4 | 6/6 |

