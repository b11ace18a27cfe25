# draw: hot_low_supply

Made by `odcw draw --seed 4242 --per-arc 8 -j 8 --corner hot_low_supply --report reports/draw-hot_low_supply.md` on 2026-12-20 (ss, 1.6 V, 125 C).
Each point runs V + (res + 5 ps), which must pass, and V - (res + 5 ps), which must fail,
V being the written table's interpolation there. A survivor breaks either side. This is a
score, not a gate.

0 of 128 points off by more than res + 5 ps, 0 on the unsafe side (V + (res + 5 ps) fails).

| cell | arc | slews (ns) | V (ps) | V+ passes | V- fails |
|---|---|---|---|---|---|
| odcw_dfsr_1 | clock_pulse_high/CLK | 1.1756 | 1959.3 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_high/CLK | 0.3637 | 693.7 | yes | yes |
| odcw_dfsr_1 | clock_pulse_high/CLK | 0.5265 | 877.5 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_high/CLK | 0.474 | 790.0 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_high/CLK | 0.8199 | 1366.5 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_high/CLK | 0.672 | 1120.0 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_high/CLK | 0.8672 | 1445.3 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_high/CLK | 0.9892 | 1648.7 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_low/CLK | 1.3738 | 2289.7 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_low/CLK | 0.1929 | 392.8 | yes | yes |
| odcw_dfsr_1 | clock_pulse_low/CLK | 1.0728 | 1788.0 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_low/CLK | 0.3398 | 566.3 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_low/CLK | 1.2254 | 2042.3 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_low/CLK | 1.4446 | 2407.7 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | clock_pulse_low/CLK | 0.0642 | 356.0 | yes | yes |
| odcw_dfsr_1 | clock_pulse_low/CLK | 0.2217 | 407.8 | yes | yes |
| odcw_dfsr_1 | async_pulse/SET_B | 1.4519 | 2419.8 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/SET_B | 0.5997 | 999.5 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/SET_B | 0.4234 | 705.7 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/SET_B | 1.3763 | 2293.8 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/SET_B | 0.2835 | 477.1 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/SET_B | 1.2371 | 2061.8 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/SET_B | 0.7384 | 1230.7 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/SET_B | 1.3112 | 2185.3 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/RESET_B | 1.243 | 2071.7 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/RESET_B | 0.5476 | 1244.1 | yes | yes |
| odcw_dfsr_1 | async_pulse/RESET_B | 1.4893 | 2482.2 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/RESET_B | 1.0794 | 1799.0 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/RESET_B | 1.2274 | 2045.7 | yes | n/a (below slew/0.6) |
| odcw_dfsr_1 | async_pulse/RESET_B | 0.4516 | 1170.3 | yes | yes |
| odcw_dfsr_1 | async_pulse/RESET_B | 0.3767 | 1113.4 | yes | yes |
| odcw_dfsr_1 | async_pulse/RESET_B | 0.4009 | 1131.8 | yes | yes |
| odcw_dfsr_1 | recovery/RESET_B | 0.8079, 1.2994 | -257.5 | yes | yes |
| odcw_dfsr_1 | recovery/RESET_B | 0.8376, 1.0605 | -329.6 | yes | yes |
| odcw_dfsr_1 | recovery/RESET_B | 1.3954, 1.3908 | -375.7 | yes | yes |
| odcw_dfsr_1 | recovery/RESET_B | 0.9838, 0.3508 | -527.5 | yes | yes |
| odcw_dfsr_1 | recovery/RESET_B | 0.9153, 1.0853 | -343.5 | yes | yes |
| odcw_dfsr_1 | recovery/RESET_B | 0.695, 1.114 | -274.2 | yes | yes |
| odcw_dfsr_1 | recovery/RESET_B | 0.7332, 0.7163 | -388.7 | yes | yes |
| odcw_dfsr_1 | recovery/RESET_B | 0.269, 0.844 | -191.0 | yes | yes |
| odcw_dfsr_1 | removal/RESET_B | 0.0224, 0.154 | 302.0 | yes | yes |
| odcw_dfsr_1 | removal/RESET_B | 0.6352, 1.2736 | 647.8 | yes | yes |
| odcw_dfsr_1 | removal/RESET_B | 0.1216, 0.7928 | 439.8 | yes | yes |
| odcw_dfsr_1 | removal/RESET_B | 0.0959, 0.2941 | 357.2 | yes | yes |
| odcw_dfsr_1 | removal/RESET_B | 0.2998, 1.1313 | 542.1 | yes | yes |
| odcw_dfsr_1 | removal/RESET_B | 0.6445, 0.127 | 516.8 | yes | yes |
| odcw_dfsr_1 | removal/RESET_B | 0.5379, 0.4768 | 544.0 | yes | yes |
| odcw_dfsr_1 | removal/RESET_B | 0.2174, 0.8978 | 490.6 | yes | yes |
| odcw_dfsr_1 | recovery/SET_B | 0.6996, 0.853 | -221.6 | yes | yes |
| odcw_dfsr_1 | recovery/SET_B | 0.4869, 1.4962 | -111.2 | yes | yes |
| odcw_dfsr_1 | recovery/SET_B | 0.4806, 1.0453 | -135.3 | yes | yes |
| odcw_dfsr_1 | recovery/SET_B | 1.0768, 0.0884 | -430.1 | yes | yes |
| odcw_dfsr_1 | recovery/SET_B | 0.0971, 0.3411 | -42.4 | yes | yes |
| odcw_dfsr_1 | recovery/SET_B | 1.2069, 1.2145 | -317.0 | yes | yes |
| odcw_dfsr_1 | recovery/SET_B | 0.2947, 0.7517 | -87.9 | yes | yes |
| odcw_dfsr_1 | recovery/SET_B | 0.7319, 0.8008 | -236.6 | yes | yes |
| odcw_dfsr_1 | removal/SET_B | 0.2293, 1.4577 | 104.5 | yes | yes |
| odcw_dfsr_1 | removal/SET_B | 0.1178, 0.5772 | 108.9 | yes | yes |
| odcw_dfsr_1 | removal/SET_B | 1.0286, 0.8305 | 370.9 | yes | yes |
| odcw_dfsr_1 | removal/SET_B | 0.5949, 0.4331 | 296.2 | yes | yes |
| odcw_dfsr_1 | removal/SET_B | 0.7104, 1.3555 | 263.0 | yes | yes |
| odcw_dfsr_1 | removal/SET_B | 1.1072, 0.9772 | 374.6 | yes | yes |
| odcw_dfsr_1 | removal/SET_B | 0.9993, 1.0848 | 348.8 | yes | yes |
| odcw_dfsr_1 | removal/SET_B | 0.4623, 1.1883 | 202.3 | yes | yes |
| odcw_dfsr_1 | setup_rise/D | 0.9518, 1.1064 | 268.7 | yes | yes |
| odcw_dfsr_1 | setup_rise/D | 1.3325, 0.9299 | 202.8 | yes | yes |
| odcw_dfsr_1 | setup_rise/D | 0.4756, 0.5233 | 199.9 | yes | yes |
| odcw_dfsr_1 | setup_rise/D | 0.1997, 1.3636 | 433.3 | yes | yes |
| odcw_dfsr_1 | setup_rise/D | 0.3345, 0.8891 | 309.3 | yes | yes |
| odcw_dfsr_1 | setup_rise/D | 0.5045, 0.5737 | 206.6 | yes | yes |
| odcw_dfsr_1 | setup_rise/D | 0.4241, 1.4461 | 397.9 | yes | yes |
| odcw_dfsr_1 | setup_rise/D | 0.1103, 1.168 | 426.3 | yes | yes |
| odcw_dfsr_1 | setup_fall/D | 0.7522, 1.2161 | 458.2 | yes | yes |
| odcw_dfsr_1 | setup_fall/D | 0.9395, 0.9933 | 353.6 | yes | yes |
| odcw_dfsr_1 | setup_fall/D | 1.4787, 1.4204 | 379.5 | yes | yes |
| odcw_dfsr_1 | setup_fall/D | 0.1558, 0.6842 | 482.1 | yes | yes |
| odcw_dfsr_1 | setup_fall/D | 0.0263, 1.0128 | 664.7 | yes | yes |
| odcw_dfsr_1 | setup_fall/D | 0.8021, 0.2901 | 122.9 | yes | yes |
| odcw_dfsr_1 | setup_fall/D | 0.283, 1.4681 | 676.7 | yes | yes |
| odcw_dfsr_1 | setup_fall/D | 1.0474, 0.3685 | 107.4 | yes | yes |
| odcw_dfsr_1 | hold_rise/D | 0.2373, 0.7746 | 33.0 | yes | yes |
| odcw_dfsr_1 | hold_rise/D | 0.5721, 1.0584 | 87.3 | yes | yes |
| odcw_dfsr_1 | hold_rise/D | 0.5186, 0.8345 | 94.9 | yes | yes |
| odcw_dfsr_1 | hold_rise/D | 0.9757, 0.2491 | 215.5 | yes | yes |
| odcw_dfsr_1 | hold_rise/D | 1.3201, 0.3102 | 226.2 | yes | yes |
| odcw_dfsr_1 | hold_rise/D | 1.0145, 0.9103 | 148.5 | yes | yes |
| odcw_dfsr_1 | hold_rise/D | 1.2446, 1.4337 | 125.7 | yes | yes |
| odcw_dfsr_1 | hold_rise/D | 1.4893, 0.963 | 164.0 | yes | yes |
| odcw_dfsr_1 | hold_fall/D | 0.547, 0.9336 | -136.4 | yes | yes |
| odcw_dfsr_1 | hold_fall/D | 1.406, 0.2555 | 217.5 | yes | yes |
| odcw_dfsr_1 | hold_fall/D | 0.5746, 1.3374 | -215.9 | yes | yes |
| odcw_dfsr_1 | hold_fall/D | 0.0249, 1.055 | -318.1 | yes | yes |
| odcw_dfsr_1 | hold_fall/D | 0.5612, 1.2717 | -205.1 | yes | yes |
| odcw_dfsr_1 | hold_fall/D | 0.4571, 0.2769 | 33.6 | yes | yes |
| odcw_dfsr_1 | hold_fall/D | 0.0679, 0.7382 | -232.6 | yes | yes |
| odcw_dfsr_1 | hold_fall/D | 0.6319, 0.5298 | -12.9 | yes | yes |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_rd | 1.0078 | 1679.7 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_rd | 1.2905 | 2150.8 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_rd | 1.0463 | 1743.8 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_rd | 0.824 | 1373.3 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_rd | 0.9205 | 1534.2 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_rd | 0.8942 | 1490.3 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_rd | 0.0181 | 297.3 | yes | yes |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_rd | 1.2087 | 2014.5 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_rd | 0.9973 | 1662.2 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_rd | 0.3832 | 638.7 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_rd | 1.1008 | 1834.7 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_rd | 0.6459 | 1076.5 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_rd | 0.5665 | 944.2 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_rd | 0.0858 | 143.0 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_rd | 0.9277 | 1546.2 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_rd | 1.1706 | 1951.0 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_pgm | 0.9584 | 7847.9 | yes | yes |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_pgm | 1.4747 | 7687.9 | yes | yes |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_pgm | 0.7559 | 7922.9 | yes | yes |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_pgm | 1.4303 | 7701.4 | yes | yes |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_pgm | 0.4424 | 8035.6 | yes | yes |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_pgm | 0.9896 | 7836.3 | yes | yes |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_pgm | 1.0632 | 7813.2 | yes | yes |
| odcw_strbcap_1 | enable_pulse_high/STROBE/strobe_pgm | 1.2666 | 7751.3 | yes | yes |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_pgm | 0.8426 | 1404.3 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_pgm | 0.5427 | 904.5 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_pgm | 0.5465 | 910.8 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_pgm | 0.1107 | 184.5 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_pgm | 1.0985 | 1830.8 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_pgm | 1.4707 | 2451.2 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_pgm | 0.5345 | 890.8 | yes | n/a (below slew/0.6) |
| odcw_strbcap_1 | enable_pulse_low/STROBE/strobe_pgm | 1.4268 | 2378.0 | yes | n/a (below slew/0.6) |
