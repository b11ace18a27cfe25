# draw: tt_025C_1v80

Made by `odcw draw --seed 4242 --per-arc 8 -j 8 --corner tt_025C_1v80 --report reports/draw-tt_025C_1v80.md` on 2026-12-20 (tt, 1.8 V, 25 C).
Each point runs V + (res + 5 ps), which must pass, and V - (res + 5 ps), which must fail,
V being the written table's interpolation there. A survivor breaks either side. This is a
score, not a gate.

0 of 128 points off by more than res + 5 ps, 0 on the unsafe side (V + (res + 5 ps) fails).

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
| odcw_dfsr_1 | clock_pulse_low/CLK | 0.1929 | 323.9 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_low/CLK | 1.0728 | 1788.0 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_low/CLK | 0.3398 | 566.3 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_low/CLK | 1.2254 | 2042.3 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_low/CLK | 1.4446 | 2407.7 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_low/CLK | 0.0642 | 231.2 | yes | yes |
| odcw_dfsr_1 | clock_pulse_low/CLK | 0.2217 | 371.3 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/SET_B | 1.4519 | 2419.8 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/SET_B | 0.5997 | 999.5 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/SET_B | 0.4234 | 705.7 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/SET_B | 1.3763 | 2293.8 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/SET_B | 0.2835 | 472.6 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/SET_B | 1.2371 | 2061.8 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/SET_B | 0.7384 | 1230.7 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/SET_B | 1.3112 | 2185.3 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/RESET_B | 1.243 | 2071.7 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/RESET_B | 0.5476 | 912.7 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/RESET_B | 1.4893 | 2482.2 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/RESET_B | 1.0794 | 1799.0 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/RESET_B | 1.2274 | 2045.7 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/RESET_B | 0.4516 | 834.6 | yes | yes |
| odcw_dfsr_1 | async_pulse/RESET_B | 0.3767 | 780.9 | yes | yes |
| odcw_dfsr_1 | async_pulse/RESET_B | 0.4009 | 798.3 | yes | yes |
| odcw_dfsr_1 | recovery/RESET_B | 0.8079, 1.2994 | -111.0 | yes | yes |
| odcw_dfsr_1 | recovery/RESET_B | 0.8376, 1.0605 | -163.3 | yes | yes |
| odcw_dfsr_1 | recovery/RESET_B | 1.3954, 1.3908 | -145.5 | yes | yes |
| odcw_dfsr_1 | recovery/RESET_B | 0.9838, 0.3508 | -306.1 | yes | yes |
| odcw_dfsr_1 | recovery/RESET_B | 0.9153, 1.0853 | -167.1 | yes | yes |
| odcw_dfsr_1 | recovery/RESET_B | 0.695, 1.114 | -133.8 | yes | yes |
| odcw_dfsr_1 | recovery/RESET_B | 0.7332, 0.7163 | -217.8 | yes | yes |
| odcw_dfsr_1 | recovery/RESET_B | 0.269, 0.844 | -106.2 | yes | yes |
| odcw_dfsr_1 | removal/RESET_B | 0.0224, 0.154 | 186.6 | yes | yes |
| odcw_dfsr_1 | removal/RESET_B | 0.6352, 1.2736 | 414.4 | yes | yes |
| odcw_dfsr_1 | removal/RESET_B | 0.1216, 0.7928 | 291.9 | yes | yes |
| odcw_dfsr_1 | removal/RESET_B | 0.0959, 0.2941 | 230.8 | yes | yes |
| odcw_dfsr_1 | removal/RESET_B | 0.2998, 1.1313 | 360.1 | yes | yes |
| odcw_dfsr_1 | removal/RESET_B | 0.6445, 0.127 | 314.7 | yes | yes |
| odcw_dfsr_1 | removal/RESET_B | 0.5379, 0.4768 | 343.9 | yes | yes |
| odcw_dfsr_1 | removal/RESET_B | 0.2174, 0.8978 | 326.1 | yes | yes |
| odcw_dfsr_1 | recovery/SET_B | 0.6996, 0.853 | -164.7 | yes | yes |
| odcw_dfsr_1 | recovery/SET_B | 0.4869, 1.4962 | -139.4 | yes | yes |
| odcw_dfsr_1 | recovery/SET_B | 0.4806, 1.0453 | -130.4 | yes | yes |
| odcw_dfsr_1 | recovery/SET_B | 1.0768, 0.0884 | -246.5 | yes | yes |
| odcw_dfsr_1 | recovery/SET_B | 0.0971, 0.3411 | -37.9 | yes | yes |
| odcw_dfsr_1 | recovery/SET_B | 1.2069, 1.2145 | -214.8 | yes | yes |
| odcw_dfsr_1 | recovery/SET_B | 0.2947, 0.7517 | -91.7 | yes | yes |
| odcw_dfsr_1 | recovery/SET_B | 0.7319, 0.8008 | -170.0 | yes | yes |
| odcw_dfsr_1 | removal/SET_B | 0.2293, 1.4577 | 139.0 | yes | yes |
| odcw_dfsr_1 | removal/SET_B | 0.1178, 0.5772 | 88.9 | yes | yes |
| odcw_dfsr_1 | removal/SET_B | 1.0286, 0.8305 | 242.6 | yes | yes |
| odcw_dfsr_1 | removal/SET_B | 0.5949, 0.4331 | 197.9 | yes | yes |
| odcw_dfsr_1 | removal/SET_B | 0.7104, 1.3555 | 217.7 | yes | yes |
| odcw_dfsr_1 | removal/SET_B | 1.1072, 0.9772 | 247.4 | yes | yes |
| odcw_dfsr_1 | removal/SET_B | 0.9993, 1.0848 | 243.0 | yes | yes |
| odcw_dfsr_1 | removal/SET_B | 0.4623, 1.1883 | 182.0 | yes | yes |
| odcw_dfsr_1 | setup_rise/D | 0.9518, 1.1064 | 168.6 | yes | yes |
| odcw_dfsr_1 | setup_rise/D | 1.3325, 0.9299 | 159.0 | yes | yes |
| odcw_dfsr_1 | setup_rise/D | 0.4756, 0.5233 | 127.9 | yes | yes |
| odcw_dfsr_1 | setup_rise/D | 0.1997, 1.3636 | 221.5 | yes | yes |
| odcw_dfsr_1 | setup_rise/D | 0.3345, 0.8891 | 173.2 | yes | yes |
| odcw_dfsr_1 | setup_rise/D | 0.5045, 0.5737 | 131.0 | yes | yes |
| odcw_dfsr_1 | setup_rise/D | 0.4241, 1.4461 | 203.3 | yes | yes |
| odcw_dfsr_1 | setup_rise/D | 0.1103, 1.168 | 228.2 | yes | yes |
| odcw_dfsr_1 | setup_fall/D | 0.7522, 1.2161 | 436.8 | yes | yes |
| odcw_dfsr_1 | setup_fall/D | 0.9395, 0.9933 | 362.9 | yes | yes |
| odcw_dfsr_1 | setup_fall/D | 1.4787, 1.4204 | 447.0 | yes | yes |
| odcw_dfsr_1 | setup_fall/D | 0.1558, 0.6842 | 375.2 | yes | yes |
| odcw_dfsr_1 | setup_fall/D | 0.0263, 1.0128 | 537.0 | yes | yes |
| odcw_dfsr_1 | setup_fall/D | 0.8021, 0.2901 | 142.5 | yes | yes |
| odcw_dfsr_1 | setup_fall/D | 0.283, 1.4681 | 564.9 | yes | yes |
| odcw_dfsr_1 | setup_fall/D | 1.0474, 0.3685 | 153.9 | yes | yes |
| odcw_dfsr_1 | hold_rise/D | 0.2373, 0.7746 | 74.5 | yes | yes |
| odcw_dfsr_1 | hold_rise/D | 0.5721, 1.0584 | 109.5 | yes | yes |
| odcw_dfsr_1 | hold_rise/D | 0.5186, 0.8345 | 102.6 | yes | yes |
| odcw_dfsr_1 | hold_rise/D | 0.9757, 0.2491 | 115.6 | yes | yes |
| odcw_dfsr_1 | hold_rise/D | 1.3201, 0.3102 | 105.1 | yes | yes |
| odcw_dfsr_1 | hold_rise/D | 1.0145, 0.9103 | 113.5 | yes | yes |
| odcw_dfsr_1 | hold_rise/D | 1.2446, 1.4337 | 121.5 | yes | yes |
| odcw_dfsr_1 | hold_rise/D | 1.4893, 0.963 | 97.1 | yes | yes |
| odcw_dfsr_1 | hold_fall/D | 0.547, 0.9336 | -167.6 | yes | yes |
| odcw_dfsr_1 | hold_fall/D | 1.406, 0.2555 | 62.8 | yes | yes |
| odcw_dfsr_1 | hold_fall/D | 0.5746, 1.3374 | -243.0 | yes | yes |
| odcw_dfsr_1 | hold_fall/D | 0.0249, 1.055 | -284.3 | yes | yes |
| odcw_dfsr_1 | hold_fall/D | 0.5612, 1.2717 | -231.7 | yes | yes |
| odcw_dfsr_1 | hold_fall/D | 0.4571, 0.2769 | -9.7 | yes | yes |
| odcw_dfsr_1 | hold_fall/D | 0.0679, 0.7382 | -214.2 | yes | yes |
| odcw_dfsr_1 | hold_fall/D | 0.6319, 0.5298 | -66.1 | yes | yes |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_rd | 1.0078 | 1679.7 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_rd | 1.2905 | 2150.8 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_rd | 1.0463 | 1743.8 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_rd | 0.824 | 1373.3 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_rd | 0.9205 | 1534.2 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_rd | 0.8942 | 1490.3 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_rd | 0.0181 | 179.1 | yes | yes |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_rd | 1.2087 | 2014.5 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_rd | 0.9973 | 1662.2 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_rd | 0.3832 | 638.7 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_rd | 1.1008 | 1834.7 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_rd | 0.6459 | 1076.5 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_rd | 0.5665 | 944.2 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_rd | 0.0858 | 143.0 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_rd | 0.9277 | 1546.2 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_rd | 1.1706 | 1951.0 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_pgm | 0.9584 | 3772.6 | yes | yes |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_pgm | 1.4747 | 3649.4 | yes | yes |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_pgm | 0.7559 | 3829.1 | yes | yes |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_pgm | 1.4303 | 3659.8 | yes | yes |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_pgm | 0.4424 | 3930.6 | yes | yes |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_pgm | 0.9896 | 3763.9 | yes | yes |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_pgm | 1.0632 | 3746.1 | yes | yes |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_pgm | 1.2666 | 3698.3 | yes | yes |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_pgm | 0.8426 | 1404.3 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_pgm | 0.5427 | 904.5 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_pgm | 0.5465 | 910.8 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_pgm | 0.1107 | 184.5 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_pgm | 1.0985 | 1830.8 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_pgm | 1.4707 | 2451.2 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_pgm | 0.5345 | 890.8 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_pgm | 1.4268 | 2378.0 | yes | n/a (below slew/0.6) |
