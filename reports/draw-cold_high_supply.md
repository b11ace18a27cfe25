# draw: cold_high_supply

Made by `odcw draw --corner cold_high_supply --seed 4242 --per-arc 8 -j 8 --report reports/draw-cold_high_supply.md` on 2026-12-19 (ff, 1.98 V, -40 C).
Each point runs V + (res + 5 ps), which must pass, and V - (res + 5 ps), which must fail,
V being the written table's interpolation there. A survivor breaks either side. This is a
score, not a gate.

0 of 64 points off by more than res + 5 ps, 0 on the unsafe side (V + (res + 5 ps) fails).

| cell | arc | slews (ns) | V (ps) | V+ passes | V- fails |
|---|---|---|---|---|---|
| odcw_dfsr_1 | clock_pulse_high/CLK | 1.1756 | 1959.3 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_high/CLK | 0.3637 | 606.2 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_high/CLK | 0.5265 | 877.5 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_high/CLK | 0.474 | 790.0 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_high/CLK | 0.8199 | 1366.5 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_high/CLK | 0.672 | 1120.0 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_high/CLK | 0.8672 | 1445.3 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_high/CLK | 0.9892 | 1648.7 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_low/CLK | 1.3738 | 2289.7 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_low/CLK | 0.1929 | 321.5 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_low/CLK | 1.0728 | 1788.0 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_low/CLK | 0.3398 | 566.3 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_low/CLK | 1.2254 | 2042.3 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_low/CLK | 1.4446 | 2407.7 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_low/CLK | 0.0642 | 108.0 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_low/CLK | 0.2217 | 369.5 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/SET_B | 1.4519 | 2419.8 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/SET_B | 0.5997 | 999.5 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/SET_B | 0.4234 | 705.7 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/SET_B | 1.3763 | 2293.8 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/SET_B | 0.2835 | 472.5 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/SET_B | 1.2371 | 2061.8 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/SET_B | 0.7384 | 1230.7 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/SET_B | 1.3112 | 2185.3 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/RESET_B | 1.243 | 2071.7 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/RESET_B | 0.5476 | 912.7 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/RESET_B | 1.4893 | 2482.2 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/RESET_B | 1.0794 | 1799.0 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/RESET_B | 1.2274 | 2045.7 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/RESET_B | 0.4516 | 752.7 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/RESET_B | 0.3767 | 627.8 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/RESET_B | 0.4009 | 668.2 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | recovery/RESET_B | 0.8079, 1.2994 | -128.9 | yes | yes |
| odcw_dfsr_1 | recovery/RESET_B | 0.8376, 1.0605 | -121.9 | yes | yes |
| odcw_dfsr_1 | recovery/RESET_B | 1.3954, 1.3908 | -107.4 | yes | yes |
| odcw_dfsr_1 | recovery/RESET_B | 0.9838, 0.3508 | -89.6 | yes | yes |
| odcw_dfsr_1 | recovery/RESET_B | 0.9153, 1.0853 | -120.2 | yes | yes |
| odcw_dfsr_1 | recovery/RESET_B | 0.695, 1.114 | -127.6 | yes | yes |
| odcw_dfsr_1 | recovery/RESET_B | 0.7332, 0.7163 | -114.0 | yes | yes |
| odcw_dfsr_1 | recovery/RESET_B | 0.269, 0.844 | -127.0 | yes | yes |
| odcw_dfsr_1 | removal/RESET_B | 0.0224, 0.154 | 71.4 | yes | yes |
| odcw_dfsr_1 | removal/RESET_B | 0.6352, 1.2736 | 134.3 | yes | yes |
| odcw_dfsr_1 | removal/RESET_B | 0.1216, 0.7928 | 120.3 | yes | yes |
| odcw_dfsr_1 | removal/RESET_B | 0.0959, 0.2941 | 95.4 | yes | yes |
| odcw_dfsr_1 | removal/RESET_B | 0.2998, 1.1313 | 135.6 | yes | yes |
| odcw_dfsr_1 | removal/RESET_B | 0.6445, 0.127 | 88.5 | yes | yes |
| odcw_dfsr_1 | removal/RESET_B | 0.5379, 0.4768 | 113.4 | yes | yes |
| odcw_dfsr_1 | removal/RESET_B | 0.2174, 0.8978 | 127.9 | yes | yes |
| odcw_dfsr_1 | recovery/SET_B | 0.6996, 0.853 | -97.2 | yes | yes |
| odcw_dfsr_1 | recovery/SET_B | 0.4869, 1.4962 | -166.3 | yes | yes |
| odcw_dfsr_1 | recovery/SET_B | 0.4806, 1.0453 | -122.0 | yes | yes |
| odcw_dfsr_1 | recovery/SET_B | 1.0768, 0.0884 | -36.6 | yes | yes |
| odcw_dfsr_1 | recovery/SET_B | 0.0971, 0.3411 | -47.4 | yes | yes |
| odcw_dfsr_1 | recovery/SET_B | 1.2069, 1.2145 | -107.0 | yes | yes |
| odcw_dfsr_1 | recovery/SET_B | 0.2947, 0.7517 | -95.0 | yes | yes |
| odcw_dfsr_1 | recovery/SET_B | 0.7319, 0.8008 | -91.3 | yes | yes |
| odcw_dfsr_1 | removal/SET_B | 0.2293, 1.4577 | 160.2 | yes | yes |
| odcw_dfsr_1 | removal/SET_B | 0.1178, 0.5772 | 69.5 | yes | yes |
| odcw_dfsr_1 | removal/SET_B | 1.0286, 0.8305 | 76.9 | yes | yes |
| odcw_dfsr_1 | removal/SET_B | 0.5949, 0.4331 | 65.7 | yes | yes |
| odcw_dfsr_1 | removal/SET_B | 0.7104, 1.3555 | 142.6 | yes | yes |
| odcw_dfsr_1 | removal/SET_B | 1.1072, 0.9772 | 85.9 | yes | yes |
| odcw_dfsr_1 | removal/SET_B | 0.9993, 1.0848 | 101.6 | yes | yes |
| odcw_dfsr_1 | removal/SET_B | 0.4623, 1.1883 | 136.5 | yes | yes |
