# verify: tt_025C_1v80

Made by `odcw verify --corner tt_025C_1v80 -j 8 --report reports/verify-tt_025C_1v80.md` on 2026-12-19 (tt, 1.8 V, 25 C).
Gate: at every entry V, fresh runs at V + (res + 5 ps) pass and at V - (res + 5 ps) fail,
every point of the probe (both stored levels; both CLK levels for SET_B and RESET_B widths),
at times absent from the search's probe log.

## odcw_dfsr_1

52 entries, 52 met, 0 missed; 9 edge-limited, 0 within res + 5 ps of the floor (slew/0.6: must-pass side only, as no narrower full-swing pulse exists).
Runs: 118 transient runs, 0 from cache, 8 decks, 23.2 CPU-s.

| arc | entry (ns) | V (ps) | V+ (ps) | passes | V- (ps) | fails |
|---|---|---|---|---|---|---|
| clock_pulse_high/CLK | 0.01 | 219.3 | 225.3 | yes | 213.3 | yes |
| clock_pulse_high/CLK | 0.1 | 213.1 | 219.1 | yes | 207.1 | yes |
| clock_pulse_high/CLK | 0.5 | 833.3 | 839.3 | yes | edge-limited | n/a |
| clock_pulse_high/CLK | 1.5 | 2500.0 | 2506.0 | yes | edge-limited | n/a |
| clock_pulse_low/CLK | 0.01 | 126.1 | 132.1 | yes | 120.1 | yes |
| clock_pulse_low/CLK | 0.1 | 166.7 | 172.7 | yes | edge-limited | n/a |
| clock_pulse_low/CLK | 0.5 | 833.3 | 839.3 | yes | edge-limited | n/a |
| clock_pulse_low/CLK | 1.5 | 2500.0 | 2506.0 | yes | edge-limited | n/a |
| async_pulse/SET_B | 0.01 | 122.3 | 128.3 | yes | 116.3 | yes |
| async_pulse/SET_B | 0.1 | 182.9 | 188.9 | yes | 176.9 | yes |
| async_pulse/SET_B | 0.5 | 833.3 | 839.3 | yes | edge-limited | n/a |
| async_pulse/SET_B | 1.5 | 2500.0 | 2506.0 | yes | edge-limited | n/a |
| async_pulse/RESET_B | 0.01 | 331.6 | 337.6 | yes | 325.6 | yes |
| async_pulse/RESET_B | 0.1 | 392.9 | 398.9 | yes | 386.9 | yes |
| async_pulse/RESET_B | 0.5 | 833.3 | 839.3 | yes | edge-limited | n/a |
| async_pulse/RESET_B | 1.5 | 2500.0 | 2506.0 | yes | edge-limited | n/a |
| recovery/RESET_B | 0.01, 0.01 | -86.9 | -80.9 | yes | -92.9 | yes |
| recovery/RESET_B | 0.01, 0.5 | -140.4 | -134.4 | yes | -146.4 | yes |
| recovery/RESET_B | 0.01, 1.5 | -200.4 | -194.4 | yes | -206.4 | yes |
| recovery/RESET_B | 0.5, 0.01 | -168.9 | -162.9 | yes | -174.9 | yes |
| recovery/RESET_B | 0.5, 0.5 | -210.0 | -204.0 | yes | -216.0 | yes |
| recovery/RESET_B | 0.5, 1.5 | -261.2 | -255.2 | yes | -267.2 | yes |
| recovery/RESET_B | 1.5, 0.01 | -199.0 | -193.0 | yes | -205.0 | yes |
| recovery/RESET_B | 1.5, 0.5 | -233.4 | -227.4 | yes | -239.4 | yes |
| recovery/RESET_B | 1.5, 1.5 | -283.2 | -277.2 | yes | -289.2 | yes |
| removal/RESET_B | 0.01, 0.01 | 87.4 | 93.4 | yes | 81.4 | yes |
| removal/RESET_B | 0.01, 0.5 | 140.9 | 146.9 | yes | 134.9 | yes |
| removal/RESET_B | 0.01, 1.5 | 200.9 | 206.9 | yes | 194.9 | yes |
| removal/RESET_B | 0.5, 0.01 | 169.4 | 175.4 | yes | 163.4 | yes |
| removal/RESET_B | 0.5, 0.5 | 210.4 | 216.4 | yes | 204.4 | yes |
| removal/RESET_B | 0.5, 1.5 | 261.7 | 267.7 | yes | 255.7 | yes |
| removal/RESET_B | 1.5, 0.01 | 199.5 | 205.5 | yes | 193.5 | yes |
| removal/RESET_B | 1.5, 0.5 | 233.9 | 239.9 | yes | 227.9 | yes |
| removal/RESET_B | 1.5, 1.5 | 284.4 | 290.4 | yes | 278.4 | yes |
| recovery/SET_B | 0.01, 0.01 | -37.8 | -31.8 | yes | -43.8 | yes |
| recovery/SET_B | 0.01, 0.5 | -10.0 | -4.0 | yes | -16.0 | yes |
| recovery/SET_B | 0.01, 1.5 | -49.6 | -43.6 | yes | -55.6 | yes |
| recovery/SET_B | 0.5, 0.01 | -127.9 | -121.9 | yes | -133.9 | yes |
| recovery/SET_B | 0.5, 0.5 | -100.1 | -94.1 | yes | -106.1 | yes |
| recovery/SET_B | 0.5, 1.5 | -142.6 | -136.6 | yes | -148.6 | yes |
| recovery/SET_B | 1.5, 0.01 | -155.0 | -149.0 | yes | -161.0 | yes |
| recovery/SET_B | 1.5, 0.5 | -127.9 | -121.9 | yes | -133.9 | yes |
| recovery/SET_B | 1.5, 1.5 | -171.9 | -165.9 | yes | -177.9 | yes |
| removal/SET_B | 0.01, 0.01 | 38.3 | 44.3 | yes | 32.3 | yes |
| removal/SET_B | 0.01, 0.5 | 10.5 | 16.5 | yes | 4.5 | yes |
| removal/SET_B | 0.01, 1.5 | 50.8 | 56.8 | yes | 44.8 | yes |
| removal/SET_B | 0.5, 0.01 | 128.4 | 134.4 | yes | 122.4 | yes |
| removal/SET_B | 0.5, 0.5 | 101.3 | 107.3 | yes | 95.3 | yes |
| removal/SET_B | 0.5, 1.5 | 143.8 | 149.8 | yes | 137.8 | yes |
| removal/SET_B | 1.5, 0.01 | 156.2 | 162.2 | yes | 150.2 | yes |
| removal/SET_B | 1.5, 0.5 | 128.4 | 134.4 | yes | 122.4 | yes |
| removal/SET_B | 1.5, 1.5 | 172.4 | 178.4 | yes | 166.4 | yes |

