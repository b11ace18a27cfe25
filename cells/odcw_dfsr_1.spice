* odcw_dfsr_1: positive-edge D flip-flop with active-low asynchronous set and reset.
* Own netlist, drawn for odcondwidth. Devices: sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt.
* Pin order (kit style): inputs CLK D RESET_B SET_B, supplies VGND VNB VPB VPWR, outputs Q Q_N.
* Both SET_B and RESET_B low: Q = 0 and Q_N = 0 (Liberty clear_preset_var1 L, clear_preset_var2 L).
* Junction geometry (ad, as, pd, ps) and wiring capacitors (Cwire_*) applied by `python3 -m odcw.geometry apply cells/schematic/odcw_dfsr_1.spice --out cells/odcw_dfsr_1.spice`.
.subckt odcw_dfsr_1 CLK D RESET_B SET_B VGND VNB VPB VPWR Q Q_N
* clock buffers: ckb = !CLK, ck = CLK
XCI1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.076986 pd=1.36 ps=0.7866
XCI2 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1664 as=0.117312 pd=1.8 ps=1.0066
XCI3 ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.076986 pd=1.36 ps=0.7866
XCI4 ck ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1664 as=0.117312 pd=1.8 ps=1.0066
* input inverter: db = !D
XDI1 db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.076986 as=0.076986 pd=0.7866 ps=0.7866
XDI2 db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.117312 as=0.117312 pd=1.0066 ps=1.0066
* master transmission gate, open while CLK is low: db -> ma
XMT1 ma ckb db VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.076986 as=0.076986 pd=0.7866 ps=0.7866
XMT2 ma ck db VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.076986 as=0.076986 pd=0.7866 ps=0.7866
* mb = NAND(ma, SET_B)
XMN1 mb ma mn1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1664 as=0.0976 pd=1.8 ps=0.945
XMN2 mn1 SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0976 as=0.117312 pd=0.945 ps=1.0066
XMP1 mb ma VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.117312 as=0.117312 pd=1.0066 ps=1.0066
XMP2 mb SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.117312 as=0.117312 pd=1.0066 ps=1.0066
* master feedback, on while CLK is high: ma = NAND(mb, RESET_B)
XMF1 ma ck mf1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.076986 as=0.06405 pd=0.7866 ps=0.725
XMF2 mf1 mb mf2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06405 as=0.06405 pd=0.725 ps=0.725
XMF3 mf2 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06405 as=0.076986 pd=0.725 ps=0.7866
XMF4 ma ckb mf3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.076986 as=0.076986 pd=0.7866 ps=0.7866
XMF5 mf3 mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.076986 as=0.076986 pd=0.7866 ps=0.7866
XMF6 mf3 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.076986 as=0.076986 pd=0.7866 ps=0.7866
* slave transmission gate, open while CLK is high: ma -> sa
XST1 sa ck ma VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.076986 as=0.076986 pd=0.7866 ps=0.7866
XST2 sa ckb ma VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.076986 as=0.076986 pd=0.7866 ps=0.7866
* sb = NAND(sa, SET_B)
XSN1 sb sa sn1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1664 as=0.0976 pd=1.8 ps=0.945
XSN2 sn1 SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0976 as=0.117312 pd=0.945 ps=1.0066
XSP1 sb sa VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.117312 as=0.117312 pd=1.0066 ps=1.0066
XSP2 sb SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.117312 as=0.117312 pd=1.0066 ps=1.0066
* slave feedback, on while CLK is low: sa = NAND(sb, RESET_B)
XSF1 sa ckb sf1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.076986 as=0.06405 pd=0.7866 ps=0.725
XSF2 sf1 sb sf2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06405 as=0.06405 pd=0.725 ps=0.725
XSF3 sf2 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06405 as=0.076986 pd=0.725 ps=0.7866
XSF4 sa ck sf3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.076986 as=0.076986 pd=0.7866 ps=0.7866
XSF5 sf3 sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.076986 as=0.076986 pd=0.7866 ps=0.7866
XSF6 sf3 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.076986 as=0.076986 pd=0.7866 ps=0.7866
* outputs: Q = !sa, Q_N = !sb
XQ1 Q sa VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 as=0.119145 pd=1.82 ps=1.0166
XQ2 Q sa VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.26 as=0.1833 pd=2.52 ps=1.3666
XQN1 Q_N sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 as=0.119145 pd=1.82 ps=1.0166
XQN2 Q_N sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.26 as=0.1833 pd=2.52 ps=1.3666
* wiring estimate of the 15 internal nets, lumped to VGND
Cwire_ckb ckb VGND 3.02f
Cwire_ck ck VGND 2.07f
Cwire_db db VGND 0.34f
Cwire_ma ma VGND 1.46f
Cwire_mb mb VGND 1.205f
Cwire_mn1 mn1 VGND 0.011f
Cwire_mf1 mf1 VGND 0.011f
Cwire_mf2 mf2 VGND 0.011f
Cwire_mf3 mf3 VGND 0.255f
Cwire_sa sa VGND 2.24f
Cwire_sb sb VGND 2.155f
Cwire_sn1 sn1 VGND 0.011f
Cwire_sf1 sf1 VGND 0.011f
Cwire_sf2 sf2 VGND 0.011f
Cwire_sf3 sf3 VGND 0.255f
.ends odcw_dfsr_1
