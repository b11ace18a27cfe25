* odcw_dfsr_1 header indented and in upper case, as some netlisters write it (test input)
   .SUBCKT odcw_dfsr_1 CLK D RESET_B SET_B VGND VNB VPB VPWR Q Q_N
.ENDS
