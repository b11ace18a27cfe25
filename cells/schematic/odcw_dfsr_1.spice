* odcw_dfsr_1: positive-edge D flip-flop with active-low asynchronous set and reset.
* Own netlist, drawn for odcondwidth. Devices: sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt.
* Pin order (kit style): inputs CLK D RESET_B SET_B, supplies VGND VNB VPB VPWR, outputs Q Q_N.
* Both SET_B and RESET_B low: Q = 0 and Q_N = 0 (Liberty clear_preset_var1 L, clear_preset_var2 L).
.subckt odcw_dfsr_1 CLK D RESET_B SET_B VGND VNB VPB VPWR Q Q_N
* clock buffers: ckb = !CLK, ck = CLK
XCI1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCI2 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XCI3 ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCI4 ck ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* input inverter: db = !D
XDI1 db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDI2 db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* master transmission gate, open while CLK is low: db -> ma
XMT1 ma ckb db VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT2 ma ck db VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* mb = NAND(ma, SET_B)
XMN1 mb ma mn1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN2 mn1 SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP1 mb ma VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP2 mb SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* master feedback, on while CLK is high: ma = NAND(mb, RESET_B)
XMF1 ma ck mf1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF2 mf1 mb mf2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF3 mf2 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF4 ma ckb mf3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMF5 mf3 mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMF6 mf3 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave transmission gate, open while CLK is high: ma -> sa
XST1 sa ck ma VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XST2 sa ckb ma VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* sb = NAND(sa, SET_B)
XSN1 sb sa sn1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XSN2 sn1 SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XSP1 sb sa VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XSP2 sb SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* slave feedback, on while CLK is low: sa = NAND(sb, RESET_B)
XSF1 sa ckb sf1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSF2 sf1 sb sf2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSF3 sf2 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSF4 sa ck sf3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSF5 sf3 sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSF6 sf3 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* outputs: Q = !sa, Q_N = !sb
XQ1 Q sa VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XQ2 Q sa VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XQN1 Q_N sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XQN2 Q_N sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends odcw_dfsr_1
