# verify: cold_high_supply

Made by `odcw verify --corner cold_high_supply -j 8 --report reports/verify-cold_high_supply.md` on 2026-12-19 (ff, 1.98 V, -40 C).
Gate: at every entry V, fresh runs at V + (res + 5 ps) pass and at V - (res + 5 ps) fail,
every point of the probe (both stored levels; both CLK levels for SET_B and RESET_B widths),
at times absent from the search's probe log.

## odcw_dfsr_1

52 entries, 52 met, 0 missed; 11 edge-limited, 0 within res + 5 ps of the floor (slew/0.6: must-pass side only, as no narrower full-swing pulse exists).
Runs: 114 transient runs, 0 from cache, 8 decks, 27.8 CPU-s.

| arc | entry (ns) | V (ps) | V+ (ps) | passes | V- (ps) | fails |
|---|---|---|---|---|---|---|
| clock_pulse_high/CLK | 0.01 | 120.4 | 126.4 | yes | 114.4 | yes |
| clock_pulse_high/CLK | 0.1 | 166.7 | 172.7 | yes | edge-limited | n/a |
| clock_pulse_high/CLK | 0.5 | 833.3 | 839.3 | yes | edge-limited | n/a |
| clock_pulse_high/CLK | 1.5 | 2500.0 | 2506.0 | yes | edge-limited | n/a |
| clock_pulse_low/CLK | 0.01 | 86.8 | 92.8 | yes | 80.8 | yes |
| clock_pulse_low/CLK | 0.1 | 166.7 | 172.7 | yes | edge-limited | n/a |
| clock_pulse_low/CLK | 0.5 | 833.3 | 839.3 | yes | edge-limited | n/a |
| clock_pulse_low/CLK | 1.5 | 2500.0 | 2506.0 | yes | edge-limited | n/a |
| async_pulse/SET_B | 0.01 | 88.7 | 94.7 | yes | 82.7 | yes |
| async_pulse/SET_B | 0.1 | 166.7 | 172.7 | yes | edge-limited | n/a |
| async_pulse/SET_B | 0.5 | 833.3 | 839.3 | yes | edge-limited | n/a |
| async_pulse/SET_B | 1.5 | 2500.0 | 2506.0 | yes | edge-limited | n/a |
| async_pulse/RESET_B | 0.01 | 228.9 | 234.9 | yes | 222.9 | yes |
| async_pulse/RESET_B | 0.1 | 284.7 | 290.7 | yes | 278.7 | yes |
| async_pulse/RESET_B | 0.5 | 833.3 | 839.3 | yes | edge-limited | n/a |
| async_pulse/RESET_B | 1.5 | 2500.0 | 2506.0 | yes | edge-limited | n/a |
| recovery/RESET_B | 0.01, 0.01 | -54.7 | -48.7 | yes | -60.7 | yes |
| recovery/RESET_B | 0.01, 0.5 | -92.8 | -86.8 | yes | -98.8 | yes |
| recovery/RESET_B | 0.01, 1.5 | -130.9 | -124.9 | yes | -136.9 | yes |
| recovery/RESET_B | 0.5, 0.01 | -84.0 | -78.0 | yes | -90.0 | yes |
| recovery/RESET_B | 0.5, 0.5 | -114.7 | -108.7 | yes | -120.7 | yes |
| recovery/RESET_B | 0.5, 1.5 | -142.6 | -136.6 | yes | -148.6 | yes |
| recovery/RESET_B | 1.5, 0.01 | -37.8 | -31.8 | yes | -43.8 | yes |
| recovery/RESET_B | 1.5, 0.5 | -70.1 | -64.1 | yes | -76.1 | yes |
| recovery/RESET_B | 1.5, 1.5 | -106.0 | -100.0 | yes | -112.0 | yes |
| removal/RESET_B | 0.01, 0.01 | 55.2 | 61.2 | yes | 49.2 | yes |
| removal/RESET_B | 0.01, 0.5 | 94.0 | 100.0 | yes | 88.0 | yes |
| removal/RESET_B | 0.01, 1.5 | 132.1 | 138.1 | yes | 126.1 | yes |
| removal/RESET_B | 0.5, 0.01 | 84.5 | 90.5 | yes | 78.5 | yes |
| removal/RESET_B | 0.5, 0.5 | 116.0 | 122.0 | yes | 110.0 | yes |
| removal/RESET_B | 0.5, 1.5 | 143.8 | 149.8 | yes | 137.8 | yes |
| removal/RESET_B | 1.5, 0.01 | 38.3 | 44.3 | yes | 32.3 | yes |
| removal/RESET_B | 1.5, 0.5 | 70.6 | 76.6 | yes | 64.6 | yes |
| removal/RESET_B | 1.5, 1.5 | 106.4 | 112.4 | yes | 100.4 | yes |
| recovery/SET_B | 0.01, 0.01 | -27.6 | -21.6 | yes | -33.6 | yes |
| recovery/SET_B | 0.01, 0.5 | -38.6 | -32.6 | yes | -44.6 | yes |
| recovery/SET_B | 0.01, 1.5 | -130.1 | -124.1 | yes | -136.1 | yes |
| recovery/SET_B | 0.5, 0.01 | -62.0 | -56.0 | yes | -68.0 | yes |
| recovery/SET_B | 0.5, 0.5 | -73.7 | -67.7 | yes | -79.7 | yes |
| recovery/SET_B | 0.5, 1.5 | -166.7 | -160.7 | yes | -172.7 | yes |
| recovery/SET_B | 1.5, 0.01 | -10.7 | -4.7 | yes | -16.7 | yes |
| recovery/SET_B | 1.5, 0.5 | -23.2 | -17.2 | yes | -29.2 | yes |
| recovery/SET_B | 1.5, 1.5 | -116.9 | -110.9 | yes | -122.9 | yes |
| removal/SET_B | 0.01, 0.01 | 28.1 | 34.1 | yes | 22.1 | yes |
| removal/SET_B | 0.01, 0.5 | 39.8 | 45.8 | yes | 33.8 | yes |
| removal/SET_B | 0.01, 1.5 | 130.6 | 136.6 | yes | 124.6 | yes |
| removal/SET_B | 0.5, 0.01 | 62.5 | 68.5 | yes | 56.5 | yes |
| removal/SET_B | 0.5, 0.5 | 75.0 | 81.0 | yes | 69.0 | yes |
| removal/SET_B | 0.5, 1.5 | 167.2 | 173.2 | yes | 161.2 | yes |
| removal/SET_B | 1.5, 0.01 | 12.0 | 18.0 | yes | 6.0 | yes |
| removal/SET_B | 1.5, 0.5 | 23.7 | 29.7 | yes | 17.7 | yes |
| removal/SET_B | 1.5, 1.5 | 117.4 | 123.4 | yes | 111.4 | yes |

