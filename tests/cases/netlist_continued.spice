* odcw_dfsr_1 header with its ports continued on + lines (test input)
.subckt odcw_dfsr_1 CLK D RESET_B SET_B
* supplies
+ VGND VNB VPB VPWR
+ Q Q_N
XM0 Q_N Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
