* odcw_plat_1: pulse latch, a transparent latch opened by an internal pulse after each CLK rise.
* Own netlist, drawn for odcondwidth. Devices: sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt.
* Pin order (kit style): input CLK D, supplies VGND VNB VPB VPWR, output Q.
* Seen from its pins it is a positive-edge flip-flop: Q takes D at each CLK rise.
* Junction geometry (ad, as, pd, ps) and wiring capacitors (Cwire_*) applied by `python3 -m odcw.geometry apply cells/schematic/odcw_plat_1.spice --out cells/odcw_plat_1.spice`.
.subckt odcw_plat_1 CLK D VGND VNB VPB VPWR Q
* clock buffer: ckb = !CLK, ck = CLK; the NAND and the chain both take ck, so the pulse does not
* depend on the CLK slew
XCI1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.076986 pd=1.36 ps=0.7866
XCI2 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1664 as=0.117312 pd=1.8 ps=1.0066
XCI3 ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 as=0.119145 pd=1.82 ps=1.0166
XCI4 ck ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.26 as=0.1833 pd=2.52 ps=1.3666
* delay chain of five inverters: dl5 = !ck, late by the pulse width
* Its length sets the internal pulse, at least twice the write of x at every corner.
XL1N dl1 ck VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1092 as=0.076986 pd=1.36 ps=0.7866
XL1P dl1 ck VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.21 ad=0.1664 as=0.117312 pd=1.8 ps=1.0066
XL2N dl2 dl1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1092 as=0.076986 pd=1.36 ps=0.7866
XL2P dl2 dl1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.21 ad=0.1664 as=0.117312 pd=1.8 ps=1.0066
XL3N dl3 dl2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1092 as=0.076986 pd=1.36 ps=0.7866
XL3P dl3 dl2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.21 ad=0.1664 as=0.117312 pd=1.8 ps=1.0066
XL4N dl4 dl3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1092 as=0.076986 pd=1.36 ps=0.7866
XL4P dl4 dl3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.21 ad=0.1664 as=0.117312 pd=1.8 ps=1.0066
XL5N dl5 dl4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.1092 as=0.076986 pd=1.36 ps=0.7866
XL5P dl5 dl4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.21 ad=0.1664 as=0.117312 pd=1.8 ps=1.0066
* pulse: pb = NAND(ck, dl5), p = !pb; p is high from a CLK rise until the chain turns
XPN1 pb ck pn1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1664 as=0.0976 pd=1.8 ps=0.945
XPN2 pn1 dl5 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0976 as=0.117312 pd=0.945 ps=1.0066
XPP1 pb ck VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.117312 as=0.117312 pd=1.0066 ps=1.0066
XPP2 pb dl5 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.117312 as=0.117312 pd=1.0066 ps=1.0066
XPI1 p pb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 as=0.119145 pd=1.82 ps=1.0166
XPI2 p pb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.26 as=0.1833 pd=2.52 ps=1.3666
* input inverter: db = !D, so the write of x does not depend on the cell that drives D
XDI1 db D VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.23829 as=0.23829 pd=1.6666 ps=1.6666
XDI2 db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.3666 as=0.3666 pd=2.3666 ps=2.3666
* transmission gate, open while p is high: db -> x
XT1 x p db VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.1833 as=0.1833 pd=1.3666 ps=1.3666
XT2 x pb db VPB sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.27495 as=0.27495 pd=1.8666 ps=1.8666
* forward inverter: y = !x
XFI1 y x VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.076986 pd=1.36 ps=0.7866
XFI2 y x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1664 as=0.117312 pd=1.8 ps=1.0066
* keeper, cut while p is high: x = !y
XKN1 x pb kn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.076986 as=0.06405 pd=0.7866 ps=0.725
XKN2 kn1 y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06405 as=0.076986 pd=0.725 ps=0.7866
XKP1 x p kp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.076986 as=0.06405 pd=0.7866 ps=0.725
XKP2 kp1 y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.06405 as=0.076986 pd=0.725 ps=0.7866
* output: Q = !x
XQ1 Q x VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 as=0.119145 pd=1.82 ps=1.0166
XQ2 Q x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.26 as=0.1833 pd=2.52 ps=1.3666
* wiring estimate of the 15 internal nets, lumped to VGND
Cwire_ckb ckb VGND 1.12f
Cwire_ck ck VGND 2.07f
Cwire_dl1 dl1 VGND 1.12f
Cwire_dl2 dl2 VGND 1.12f
Cwire_dl3 dl3 VGND 1.12f
Cwire_dl4 dl4 VGND 1.12f
Cwire_dl5 dl5 VGND 1.12f
Cwire_pb pb VGND 2.155f
Cwire_pn1 pn1 VGND 0.011f
Cwire_p p VGND 1.12f
Cwire_db db VGND 0.34f
Cwire_x x VGND 2.24f
Cwire_y y VGND 1.12f
Cwire_kn1 kn1 VGND 0.011f
Cwire_kp1 kp1 VGND 0.011f
.ends odcw_plat_1
