* odcw_dfsr_1 netlist without its .subckt header line (garbled input)
XM0 Q_N Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
