* odcw_dfsr_1 header continued on + lines, with D and CLK swapped against cellset.yaml (garbled input)
.subckt odcw_dfsr_1 D CLK
+ RESET_B SET_B VGND VNB VPB VPWR Q Q_N
.ends
