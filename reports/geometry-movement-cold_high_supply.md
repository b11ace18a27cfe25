# First entries: odcw__cold_high_supply.lib against odcw__cold_high_supply.lib

Made by `python3 -m odcw.movement build/before/odcw__cold_high_supply.lib lib/odcw__cold_high_supply.lib --report reports/geometry-movement-cold_high_supply.md` on 2026-12-20.

Before: build/before/odcw__cold_high_supply.lib. After: lib/odcw__cold_high_supply.lib. Each table at its first index point.

| cell | pin | group | table | index | before | after | change | change (%) |
|---|---|---|---|---|---|---|---|---|
| odcw_dfsr_1 | CLK | CLK min_pulse_width when SET_B&RESET_B | fall_constraint | 0.01 | 86.8 ps | 147.3 ps | +60.5 ps | +69.7 |
| odcw_dfsr_1 | CLK | CLK min_pulse_width when SET_B&RESET_B | rise_constraint | 0.01 | 120.4 ps | 203.9 ps | +83.5 ps | +69.4 |
| odcw_dfsr_1 | CLK | capacitance | capacitance |  | 1.371 fF | 1.370 fF | -0.000 fF | -0.0 |
| odcw_dfsr_1 | D | CLK hold_rising when SET_B&RESET_B | fall_constraint | 0.01, 0.01 | -9.3 ps | -2.0 ps | +7.3 ps | +78.9 |
| odcw_dfsr_1 | D | CLK setup_rising when SET_B&RESET_B | fall_constraint | 0.01, 0.01 | 72.8 ps | 100.9 ps | +28.2 ps | +38.7 |
| odcw_dfsr_1 | D | CLK setup_rising when SET_B&RESET_B | rise_constraint | 0.01, 0.01 | 29.5 ps | 47.9 ps | +18.3 ps | +62.0 |
| odcw_dfsr_1 | D | capacitance | capacitance |  | 1.367 fF | 1.363 fF | -0.004 fF | -0.3 |
| odcw_dfsr_1 | Q | CLK rising_edge | cell_fall | 0.01, 0.0005 | 114.8 ps | 195.5 ps | +80.7 ps | +70.3 |
| odcw_dfsr_1 | Q | CLK rising_edge | cell_rise | 0.01, 0.0005 | 119.3 ps | 206.1 ps | +86.7 ps | +72.7 |
| odcw_dfsr_1 | Q | CLK rising_edge | fall_transition | 0.01, 0.0005 | 33.3 ps | 43.6 ps | +10.3 ps | +30.9 |
| odcw_dfsr_1 | Q | CLK rising_edge | rise_transition | 0.01, 0.0005 | 23.7 ps | 33.1 ps | +9.4 ps | +39.7 |
| odcw_dfsr_1 | Q | RESET_B clear | cell_fall | 0.01, 0.0005 | 258.4 ps | 380.2 ps | +121.8 ps | +47.1 |
| odcw_dfsr_1 | Q | RESET_B clear | fall_transition | 0.01, 0.0005 | 52.9 ps | 69.8 ps | +16.9 ps | +31.9 |
| odcw_dfsr_1 | Q | SET_B preset | cell_rise | 0.01, 0.0005 | 162.4 ps | 245.5 ps | +83.2 ps | +51.2 |
| odcw_dfsr_1 | Q | SET_B preset | rise_transition | 0.01, 0.0005 | 22.8 ps | 33.1 ps | +10.3 ps | +45.1 |
| odcw_dfsr_1 | Q_N | CLK rising_edge | cell_fall | 0.01, 0.0005 | 172.9 ps | 292.9 ps | +120.0 ps | +69.4 |
| odcw_dfsr_1 | Q_N | CLK rising_edge | cell_rise | 0.01, 0.0005 | 196.3 ps | 318.2 ps | +121.9 ps | +62.1 |
| odcw_dfsr_1 | Q_N | CLK rising_edge | fall_transition | 0.01, 0.0005 | 15.0 ps | 19.8 ps | +4.9 ps | +32.6 |
| odcw_dfsr_1 | Q_N | CLK rising_edge | rise_transition | 0.01, 0.0005 | 22.2 ps | 29.2 ps | +7.0 ps | +31.3 |
| odcw_dfsr_1 | Q_N | RESET_B preset | cell_rise | 0.01, 0.0005 | 348.1 ps | 521.2 ps | +173.1 ps | +49.7 |
| odcw_dfsr_1 | Q_N | RESET_B preset | rise_transition | 0.01, 0.0005 | 23.9 ps | 32.2 ps | +8.3 ps | +34.7 |
| odcw_dfsr_1 | Q_N | SET_B clear | cell_fall | 0.01, 0.0005 | 58.7 ps | 86.1 ps | +27.5 ps | +46.8 |
| odcw_dfsr_1 | Q_N | SET_B clear | fall_transition | 0.01, 0.0005 | 14.4 ps | 19.3 ps | +4.9 ps | +34.0 |
| odcw_dfsr_1 | RESET_B | CLK recovery_rising when SET_B&D | rise_constraint | 0.01, 0.01 | -46.6 ps | -87.9 ps | -41.3 ps | -88.5 |
| odcw_dfsr_1 | RESET_B | CLK removal_rising when SET_B&D | rise_constraint | 0.01, 0.01 | 55.2 ps | 99.1 ps | +43.9 ps | +79.6 |
| odcw_dfsr_1 | RESET_B | RESET_B min_pulse_width | fall_constraint | 0.01 | 228.9 ps | 354.7 ps | +125.8 ps | +55.0 |
| odcw_dfsr_1 | RESET_B | capacitance | capacitance |  | 1.982 fF | 1.999 fF | +0.018 fF | +0.9 |
| odcw_dfsr_1 | SET_B | CLK recovery_rising when RESET_B&!D | rise_constraint | 0.01, 0.01 | -2.0 ps | -41.4 ps | -39.4 ps | -2018.1 |
| odcw_dfsr_1 | SET_B | CLK removal_rising when RESET_B&!D | rise_constraint | 0.01, 0.01 | 28.1 ps | 70.6 ps | +42.5 ps | +151.3 |
| odcw_dfsr_1 | SET_B | SET_B min_pulse_width | fall_constraint | 0.01 | 88.7 ps | 134.8 ps | +46.1 ps | +52.0 |
| odcw_dfsr_1 | SET_B | capacitance | capacitance |  | 3.232 fF | 3.250 fF | +0.018 fF | +0.5 |
