# Junction rule and wiring estimate against the extraction

Made by `python3 -m odcw.geometry check` on 2026-12-20 with ngspice-45.

The kit's sky130_fd_sc_hd__dfrtp_1 is run in three netlists. The first is the kit's plain SPICE with bare w
and l. The second is the same netlist after `python3 -m odcw.geometry apply`, and the third is
Magic's C-only extraction (tests/fixtures/sky130_fd_sc_hd__dfrtp_1.extracted.spice).

CLK rises with a straight ramp of slew/0.6 while RESET_B is high and D holds the new level. The
points are three of the 7 x 7 grid (0.01 ns and 0.0005 pF, 0.1225 ns and 0.00922 pF, 1.5 ns and 0.17 pF). The delay is taken
from 50% of CLK to 50% of Q at tt, 1.8 V and 25 C. The whole tt section of the kit's model
library is loaded, because the kit cell contains sky130_fd_pr__special_nfet_01v8, which the
characteriser's FET subset leaves out. An error is (netlist - extracted) / extracted.

The rule was derived from this same extraction, so the table shows how well a rule of medians
reproduces its own source, not how well it predicts another cell. It is a figure, not a gate.

| CLK slew (ns) | load (pF) | Q | plain (ps) | plain + rule (ps) | extracted (ps) | plain error (%) | plain + rule error (%) |
|---|---|---|---|---|---|---|---|
| 0.01 | 0.0005 | rise | 162.6 | 297.3 | 300.5 | -45.9 | -1.1 |
| 0.01 | 0.0005 | fall | 181.8 | 321.9 | 347.0 | -47.6 | -7.2 |
| 0.1225 | 0.00922 | rise | 273.0 | 417.6 | 417.8 | -34.6 | -0.0 |
| 0.1225 | 0.00922 | fall | 267.2 | 424.6 | 442.9 | -39.7 | -4.1 |
| 1.5 | 0.17 | rise | 1540.1 | 1776.9 | 1786.9 | -13.8 | -0.6 |
| 1.5 | 0.17 | fall | 858.3 | 1128.8 | 1149.6 | -25.3 | -1.8 |

Median |error|: plain 37.2%, plain + rule 1.4%.
