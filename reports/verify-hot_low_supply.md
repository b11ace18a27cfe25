# verify: hot_low_supply

Made by `odcw verify --corner hot_low_supply -j 8 --report reports/verify-hot_low_supply.md` on 2026-12-19 (ss, 1.6 V, 125 C).
Gate: at every entry V, fresh runs at V + (res + 5 ps) pass and at V - (res + 5 ps) fail,
every point of the probe (both stored levels; both CLK levels for SET_B and RESET_B widths),
at times absent from the search's probe log.

## odcw_dfsr_1

52 entries, 52 met, 0 missed; 7 edge-limited, 0 within res + 5 ps of the floor (slew/0.6: must-pass side only, as no narrower full-swing pulse exists).
Runs: 122 transient runs, 0 from cache, 9 decks, 27.1 CPU-s.

| arc | entry (ns) | V (ps) | V+ (ps) | passes | V- (ps) | fails |
|---|---|---|---|---|---|---|
| clock_pulse_high/CLK | 0.01 | 405.6 | 411.6 | yes | 399.6 | yes |
| clock_pulse_high/CLK | 0.1 | 403.5 | 409.5 | yes | 397.5 | yes |
| clock_pulse_high/CLK | 0.5 | 833.3 | 839.3 | yes | edge-limited | n/a |
| clock_pulse_high/CLK | 1.5 | 2500.0 | 2506.0 | yes | edge-limited | n/a |
| clock_pulse_low/CLK | 0.01 | 201.0 | 207.0 | yes | 195.0 | yes |
| clock_pulse_low/CLK | 0.1 | 209.0 | 215.0 | yes | 203.0 | yes |
| clock_pulse_low/CLK | 0.5 | 833.3 | 839.3 | yes | edge-limited | n/a |
| clock_pulse_low/CLK | 1.5 | 2500.0 | 2506.0 | yes | edge-limited | n/a |
| async_pulse/SET_B | 0.01 | 191.4 | 197.4 | yes | 185.4 | yes |
| async_pulse/SET_B | 0.1 | 235.0 | 241.0 | yes | 229.0 | yes |
| async_pulse/SET_B | 0.5 | 833.3 | 839.3 | yes | edge-limited | n/a |
| async_pulse/SET_B | 1.5 | 2500.0 | 2506.0 | yes | edge-limited | n/a |
| async_pulse/RESET_B | 0.01 | 525.6 | 531.6 | yes | 519.6 | yes |
| async_pulse/RESET_B | 0.1 | 587.4 | 593.4 | yes | 581.4 | yes |
| async_pulse/RESET_B | 0.5 | 900.4 | 906.4 | yes | 894.4 | yes |
| async_pulse/RESET_B | 1.5 | 2500.0 | 2506.0 | yes | edge-limited | n/a |
| recovery/RESET_B | 0.01, 0.01 | -150.6 | -144.6 | yes | -156.6 | yes |
| recovery/RESET_B | 0.01, 0.5 | -213.6 | -207.6 | yes | -219.6 | yes |
| recovery/RESET_B | 0.01, 1.5 | -286.9 | -280.9 | yes | -292.9 | yes |
| recovery/RESET_B | 0.5, 0.01 | -296.4 | -290.4 | yes | -302.4 | yes |
| recovery/RESET_B | 0.5, 0.5 | -342.5 | -336.5 | yes | -348.5 | yes |
| recovery/RESET_B | 0.5, 1.5 | -397.5 | -391.5 | yes | -403.5 | yes |
| recovery/RESET_B | 1.5, 0.01 | -439.2 | -433.2 | yes | -445.2 | yes |
| recovery/RESET_B | 1.5, 0.5 | -472.2 | -466.2 | yes | -478.2 | yes |
| recovery/RESET_B | 1.5, 1.5 | -518.3 | -512.3 | yes | -524.3 | yes |
| removal/RESET_B | 0.01, 0.01 | 151.1 | 157.1 | yes | 145.1 | yes |
| removal/RESET_B | 0.01, 0.5 | 214.8 | 220.8 | yes | 208.8 | yes |
| removal/RESET_B | 0.01, 1.5 | 288.1 | 294.1 | yes | 282.1 | yes |
| removal/RESET_B | 0.5, 0.01 | 296.9 | 302.9 | yes | 290.9 | yes |
| removal/RESET_B | 0.5, 0.5 | 343.8 | 349.7 | yes | 337.8 | yes |
| removal/RESET_B | 0.5, 1.5 | 397.9 | 403.9 | yes | 391.9 | yes |
| removal/RESET_B | 1.5, 0.01 | 440.4 | 446.4 | yes | 434.4 | yes |
| removal/RESET_B | 1.5, 0.5 | 472.7 | 478.7 | yes | 466.7 | yes |
| removal/RESET_B | 1.5, 1.5 | 518.8 | 524.8 | yes | 512.8 | yes |
| recovery/SET_B | 0.01, 0.01 | -57.6 | -51.6 | yes | -63.6 | yes |
| recovery/SET_B | 0.01, 0.5 | 11.2 | 17.2 | yes | 5.2 | yes |
| recovery/SET_B | 0.01, 1.5 | 37.6 | 43.6 | yes | 31.6 | yes |
| recovery/SET_B | 0.5, 0.01 | -212.9 | -206.9 | yes | -218.9 | yes |
| recovery/SET_B | 0.5, 0.5 | -144.0 | -138.0 | yes | -150.0 | yes |
| recovery/SET_B | 0.5, 1.5 | -120.6 | -114.6 | yes | -126.6 | yes |
| recovery/SET_B | 1.5, 0.01 | -354.2 | -348.2 | yes | -360.2 | yes |
| recovery/SET_B | 1.5, 0.5 | -284.7 | -278.7 | yes | -290.7 | yes |
| recovery/SET_B | 1.5, 1.5 | -263.4 | -257.4 | yes | -269.4 | yes |
| removal/SET_B | 0.01, 0.01 | 58.1 | 64.1 | yes | 52.1 | yes |
| removal/SET_B | 0.01, 0.5 | -10.7 | -4.7 | yes | -16.7 | yes |
| removal/SET_B | 0.01, 1.5 | -37.1 | -31.1 | yes | -43.1 | yes |
| removal/SET_B | 0.5, 0.01 | 214.1 | 220.1 | yes | 208.1 | yes |
| removal/SET_B | 0.5, 0.5 | 144.5 | 150.5 | yes | 138.5 | yes |
| removal/SET_B | 0.5, 1.5 | 121.8 | 127.8 | yes | 115.8 | yes |
| removal/SET_B | 1.5, 0.01 | 354.7 | 360.7 | yes | 348.7 | yes |
| removal/SET_B | 1.5, 0.5 | 285.2 | 291.2 | yes | 279.2 | yes |
| removal/SET_B | 1.5, 1.5 | 263.9 | 269.9 | yes | 257.9 | yes |

