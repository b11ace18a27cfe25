# First entries: odcw__hot_low_supply.lib against odcw__hot_low_supply.lib

Made by `python3 -m odcw.movement build/before/odcw__hot_low_supply.lib lib/odcw__hot_low_supply.lib --report reports/geometry-movement-hot_low_supply.md` on 2026-12-20.

Before: build/before/odcw__hot_low_supply.lib. After: lib/odcw__hot_low_supply.lib. Each table at its first index point.

| cell | pin | group | table | index | before | after | change | change (%) |
|---|---|---|---|---|---|---|---|---|
| odcw_dfsr_1 | CLK | CLK min_pulse_width when SET_B&RESET_B | fall_constraint | 0.01 | 201.0 ps | 351.8 ps | +150.8 ps | +75.0 |
| odcw_dfsr_1 | CLK | CLK min_pulse_width when SET_B&RESET_B | rise_constraint | 0.01 | 405.6 ps | 681.2 ps | +275.6 ps | +68.0 |
| odcw_dfsr_1 | CLK | capacitance | capacitance |  | 1.302 fF | 1.299 fF | -0.002 fF | -0.2 |
| odcw_dfsr_1 | D | CLK hold_rising when SET_B&RESET_B | fall_constraint | 0.01, 0.01 | -11.5 ps | -2.0 ps | +9.5 ps | +82.4 |
| odcw_dfsr_1 | D | CLK hold_rising when SET_B&RESET_B | rise_constraint | 0.01, 0.01 | 22.2 ps | 53.1 ps | +30.9 ps | +138.9 |
| odcw_dfsr_1 | D | CLK setup_rising when SET_B&RESET_B | fall_constraint | 0.01, 0.01 | 169.4 ps | 269.4 ps | +99.9 ps | +59.0 |
| odcw_dfsr_1 | D | CLK setup_rising when SET_B&RESET_B | rise_constraint | 0.01, 0.01 | 82.3 ps | 139.0 ps | +56.7 ps | +68.9 |
| odcw_dfsr_1 | D | capacitance | capacitance |  | 1.300 fF | 1.294 fF | -0.005 fF | -0.4 |
| odcw_dfsr_1 | Q | CLK rising_edge | cell_fall | 0.01, 0.0005 | 398.4 ps | 657.0 ps | +258.6 ps | +64.9 |
| odcw_dfsr_1 | Q | CLK rising_edge | cell_rise | 0.01, 0.0005 | 306.8 ps | 538.7 ps | +231.9 ps | +75.6 |
| odcw_dfsr_1 | Q | CLK rising_edge | fall_transition | 0.01, 0.0005 | 87.3 ps | 129.0 ps | +41.7 ps | +47.7 |
| odcw_dfsr_1 | Q | CLK rising_edge | rise_transition | 0.01, 0.0005 | 51.4 ps | 79.2 ps | +27.8 ps | +54.1 |
| odcw_dfsr_1 | Q | RESET_B clear | cell_fall | 0.01, 0.0005 | 763.7 ps | 1183.7 ps | +420.0 ps | +55.0 |
| odcw_dfsr_1 | Q | RESET_B clear | fall_transition | 0.01, 0.0005 | 84.0 ps | 132.7 ps | +48.7 ps | +58.0 |
| odcw_dfsr_1 | Q | SET_B preset | cell_rise | 0.01, 0.0005 | 440.4 ps | 695.4 ps | +255.0 ps | +57.9 |
| odcw_dfsr_1 | Q | SET_B preset | rise_transition | 0.01, 0.0005 | 49.5 ps | 77.9 ps | +28.4 ps | +57.4 |
| odcw_dfsr_1 | Q_N | CLK rising_edge | cell_fall | 0.01, 0.0005 | 446.5 ps | 769.6 ps | +323.2 ps | +72.4 |
| odcw_dfsr_1 | Q_N | CLK rising_edge | cell_rise | 0.01, 0.0005 | 580.3 ps | 953.2 ps | +372.9 ps | +64.3 |
| odcw_dfsr_1 | Q_N | CLK rising_edge | fall_transition | 0.01, 0.0005 | 27.5 ps | 42.5 ps | +15.0 ps | +54.5 |
| odcw_dfsr_1 | Q_N | CLK rising_edge | rise_transition | 0.01, 0.0005 | 37.5 ps | 56.9 ps | +19.4 ps | +51.6 |
| odcw_dfsr_1 | Q_N | RESET_B preset | cell_rise | 0.01, 0.0005 | 926.1 ps | 1455.3 ps | +529.1 ps | +57.1 |
| odcw_dfsr_1 | Q_N | RESET_B preset | rise_transition | 0.01, 0.0005 | 36.6 ps | 54.8 ps | +18.2 ps | +49.6 |
| odcw_dfsr_1 | Q_N | SET_B clear | cell_fall | 0.01, 0.0005 | 121.7 ps | 186.8 ps | +65.2 ps | +53.6 |
| odcw_dfsr_1 | Q_N | SET_B clear | fall_transition | 0.01, 0.0005 | 22.8 ps | 35.1 ps | +12.3 ps | +54.1 |
| odcw_dfsr_1 | RESET_B | CLK recovery_rising when SET_B&D | rise_constraint | 0.01, 0.01 | -108.2 ps | -223.7 ps | -115.6 ps | -106.9 |
| odcw_dfsr_1 | RESET_B | CLK removal_rising when SET_B&D | rise_constraint | 0.01, 0.01 | 151.1 ps | 291.0 ps | +139.9 ps | +92.6 |
| odcw_dfsr_1 | RESET_B | RESET_B min_pulse_width | fall_constraint | 0.01 | 525.6 ps | 852.1 ps | +326.5 ps | +62.1 |
| odcw_dfsr_1 | RESET_B | capacitance | capacitance |  | 1.845 fF | 1.844 fF | -0.001 fF | -0.1 |
| odcw_dfsr_1 | SET_B | CLK recovery_rising when RESET_B&!D | rise_constraint | 0.01, 0.01 | 0.2 ps | -76.9 ps | -77.1 ps | -31579.3 |
| odcw_dfsr_1 | SET_B | CLK removal_rising when RESET_B&!D | rise_constraint | 0.01, 0.01 | 58.1 ps | 159.2 ps | +101.1 ps | +173.9 |
| odcw_dfsr_1 | SET_B | SET_B min_pulse_width | fall_constraint | 0.01 | 191.4 ps | 299.0 ps | +107.6 ps | +56.2 |
| odcw_dfsr_1 | SET_B | capacitance | capacitance |  | 3.092 fF | 3.054 fF | -0.038 fF | -1.2 |
