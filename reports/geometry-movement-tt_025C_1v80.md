# First entries: odcw__tt_025C_1v80.lib against odcw__tt_025C_1v80.lib

Made by `python3 -m odcw.movement build/before/odcw__tt_025C_1v80.lib lib/odcw__tt_025C_1v80.lib --report reports/geometry-movement-tt_025C_1v80.md` on 2026-12-20.

Before: build/before/odcw__tt_025C_1v80.lib. After: lib/odcw__tt_025C_1v80.lib. Each table at its first index point.

| cell | pin | group | table | index | before | after | change | change (%) |
|---|---|---|---|---|---|---|---|---|
| odcw_dfsr_1 | CLK | CLK min_pulse_width when SET_B&RESET_B | fall_constraint | 0.01 | 126.1 ps | 217.4 ps | +91.2 ps | +72.3 |
| odcw_dfsr_1 | CLK | CLK min_pulse_width when SET_B&RESET_B | rise_constraint | 0.01 | 219.3 ps | 366.2 ps | +146.9 ps | +67.0 |
| odcw_dfsr_1 | CLK | capacitance | capacitance |  | 1.339 fF | 1.330 fF | -0.009 fF | -0.7 |
| odcw_dfsr_1 | D | CLK hold_rising when SET_B&RESET_B | fall_constraint | 0.01, 0.01 | -11.5 ps | -4.4 ps | +7.1 ps | +61.8 |
| odcw_dfsr_1 | D | CLK hold_rising when SET_B&RESET_B | rise_constraint | 0.01, 0.01 | 17.1 ps | 34.4 ps | +17.3 ps | +101.2 |
| odcw_dfsr_1 | D | CLK setup_rising when SET_B&RESET_B | fall_constraint | 0.01, 0.01 | 110.8 ps | 167.9 ps | +57.0 ps | +51.4 |
| odcw_dfsr_1 | D | CLK setup_rising when SET_B&RESET_B | rise_constraint | 0.01, 0.01 | 44.9 ps | 74.8 ps | +29.8 ps | +66.4 |
| odcw_dfsr_1 | D | capacitance | capacitance |  | 1.333 fF | 1.334 fF | +0.001 fF | +0.1 |
| odcw_dfsr_1 | Q | CLK rising_edge | cell_fall | 0.01, 0.0005 | 207.2 ps | 342.6 ps | +135.4 ps | +65.3 |
| odcw_dfsr_1 | Q | CLK rising_edge | cell_rise | 0.01, 0.0005 | 180.1 ps | 314.4 ps | +134.3 ps | +74.6 |
| odcw_dfsr_1 | Q | CLK rising_edge | fall_transition | 0.01, 0.0005 | 58.6 ps | 79.4 ps | +20.8 ps | +35.4 |
| odcw_dfsr_1 | Q | CLK rising_edge | rise_transition | 0.01, 0.0005 | 31.7 ps | 47.4 ps | +15.7 ps | +49.4 |
| odcw_dfsr_1 | Q | RESET_B clear | cell_fall | 0.01, 0.0005 | 426.0 ps | 639.5 ps | +213.4 ps | +50.1 |
| odcw_dfsr_1 | Q | RESET_B clear | fall_transition | 0.01, 0.0005 | 84.9 ps | 121.0 ps | +36.1 ps | +42.5 |
| odcw_dfsr_1 | Q | SET_B preset | cell_rise | 0.01, 0.0005 | 248.6 ps | 384.9 ps | +136.3 ps | +54.8 |
| odcw_dfsr_1 | Q | SET_B preset | rise_transition | 0.01, 0.0005 | 30.5 ps | 47.1 ps | +16.5 ps | +54.1 |
| odcw_dfsr_1 | Q_N | CLK rising_edge | cell_fall | 0.01, 0.0005 | 264.3 ps | 451.8 ps | +187.6 ps | +71.0 |
| odcw_dfsr_1 | Q_N | CLK rising_edge | cell_rise | 0.01, 0.0005 | 329.9 ps | 535.3 ps | +205.4 ps | +62.3 |
| odcw_dfsr_1 | Q_N | CLK rising_edge | fall_transition | 0.01, 0.0005 | 18.1 ps | 27.8 ps | +9.8 ps | +53.9 |
| odcw_dfsr_1 | Q_N | CLK rising_edge | rise_transition | 0.01, 0.0005 | 25.7 ps | 37.1 ps | +11.4 ps | +44.4 |
| odcw_dfsr_1 | Q_N | RESET_B preset | cell_rise | 0.01, 0.0005 | 548.6 ps | 841.9 ps | +293.3 ps | +53.5 |
| odcw_dfsr_1 | Q_N | RESET_B preset | rise_transition | 0.01, 0.0005 | 26.7 ps | 37.7 ps | +10.9 ps | +40.8 |
| odcw_dfsr_1 | Q_N | SET_B clear | cell_fall | 0.01, 0.0005 | 83.5 ps | 125.0 ps | +41.5 ps | +49.8 |
| odcw_dfsr_1 | Q_N | SET_B clear | fall_transition | 0.01, 0.0005 | 16.7 ps | 25.2 ps | +8.4 ps | +50.3 |
| odcw_dfsr_1 | RESET_B | CLK recovery_rising when SET_B&D | rise_constraint | 0.01, 0.01 | -67.9 ps | -136.0 ps | -68.1 ps | -100.3 |
| odcw_dfsr_1 | RESET_B | CLK removal_rising when SET_B&D | rise_constraint | 0.01, 0.01 | 87.4 ps | 162.8 ps | +75.4 ps | +86.3 |
| odcw_dfsr_1 | RESET_B | RESET_B min_pulse_width | fall_constraint | 0.01 | 331.6 ps | 526.6 ps | +194.9 ps | +58.8 |
| odcw_dfsr_1 | RESET_B | capacitance | capacitance |  | 1.922 fF | 1.914 fF | -0.008 fF | -0.4 |
| odcw_dfsr_1 | SET_B | CLK recovery_rising when RESET_B&!D | rise_constraint | 0.01, 0.01 | 2.4 ps | -47.2 ps | -49.6 ps | -2031.7 |
| odcw_dfsr_1 | SET_B | CLK removal_rising when RESET_B&!D | rise_constraint | 0.01, 0.01 | 38.3 ps | 99.9 ps | +61.5 ps | +160.5 |
| odcw_dfsr_1 | SET_B | SET_B min_pulse_width | fall_constraint | 0.01 | 122.3 ps | 188.6 ps | +66.3 ps | +54.2 |
| odcw_dfsr_1 | SET_B | capacitance | capacitance |  | 3.144 fF | 3.156 fF | +0.012 fF | +0.4 |
