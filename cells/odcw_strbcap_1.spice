* odcw_strbcap_1: strobe-capture latch with a fast read gate and a long-channel program gate.
* Own netlist, drawn for odcondwidth. Devices: sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt.
* Pin order (kit style): inputs STROBE D RDEN PGMEN, supplies VGND VNB VPB VPWR, outputs Q Q_N.
* RDEN and PGMEN both high is illegal.
* Junction geometry (ad, as, pd, ps) and wiring capacitors (Cwire_*) applied by `python3 -m odcw.geometry apply cells/schematic/odcw_strbcap_1.spice --out cells/odcw_strbcap_1.spice`.
.subckt odcw_strbcap_1 STROBE D RDEN PGMEN VGND VNB VPB VPWR Q Q_N
* input inverter: db = !D
XDI1 db D VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.23829 as=0.23829 pd=1.6666 ps=1.6666
XDI2 db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.3666 as=0.3666 pd=2.3666 ps=2.3666
* read enable: en_rd_b = !(STROBE&RDEN), en_rd = !en_rd_b
XRN1 en_rd_b STROBE rn1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1664 as=0.0976 pd=1.8 ps=0.945
XRN2 rn1 RDEN VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0976 as=0.117312 pd=0.945 ps=1.0066
XRP1 en_rd_b STROBE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.117312 as=0.117312 pd=1.0066 ps=1.0066
XRP2 en_rd_b RDEN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.117312 as=0.117312 pd=1.0066 ps=1.0066
XRI1 en_rd en_rd_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 as=0.119145 pd=1.82 ps=1.0166
XRI2 en_rd en_rd_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.26 as=0.1833 pd=2.52 ps=1.3666
* program enable: en_pgm_b = !(STROBE&PGMEN), en_pgm = !en_pgm_b
XPN1 en_pgm_b STROBE pn1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1664 as=0.0976 pd=1.8 ps=0.945
XPN2 pn1 PGMEN VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0976 as=0.117312 pd=0.945 ps=1.0066
XPP1 en_pgm_b STROBE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.117312 as=0.117312 pd=1.0066 ps=1.0066
XPP2 en_pgm_b PGMEN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.117312 as=0.117312 pd=1.0066 ps=1.0066
XPI1 en_pgm en_pgm_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 as=0.119145 pd=1.82 ps=1.0166
XPI2 en_pgm en_pgm_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.26 as=0.1833 pd=2.52 ps=1.3666
* read transmission gate, open while en_rd is high: db -> x
XRT1 x en_rd db VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.230958 as=0.230958 pd=1.6266 ps=1.6266
XRT2 x en_rd_b db VPB sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.461916 as=0.461916 pd=2.8866 ps=2.8866
* program transmission gate, open while en_pgm is high: db -> x
* Its channel length sets the program-mode STROBE width.
XPT1 x en_pgm db VNB sky130_fd_pr__nfet_01v8 w=0.42 l=4.5 ad=0.076986 as=0.076986 pd=0.7866 ps=0.7866
XPT2 x en_pgm_b db VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4.5 ad=0.076986 as=0.076986 pd=0.7866 ps=0.7866
* storage capacitance on x, an nfet and a pfet so that one is inverted at either level
* It keeps the channel charge that the program gate draws from x when it opens well below the
* inverter threshold, so an open over unchanged data cannot flip the stored level.
XCN VGND x VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=1 ad=0.1833 as=0.1833 pd=1.3666 ps=1.3666
XCP VPWR x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=1 ad=0.1833 as=0.1833 pd=1.3666 ps=1.3666
* forward inverter: y = !x
* It takes the gate area that an output inverter on x would have, so x is loaded as before.
XFI1 y x VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.26 as=0.1833 pd=2.52 ps=1.3666
XFI2 y x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.39 as=0.27495 pd=3.52 ps=1.8666
* keeper, on while en_rd and en_pgm are both low: x = !y
* It is cut during every write, because a keeper that fights the long program gate makes the
* write time climb steeply with its length and fail outright at slow corners.
* The y device sits next to x and the enable devices next to the rails, so every inner node of
* the stack rests at a rail while the latch is closed and has no stale charge to give x at the
* next write.
XKN1 x y kn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.076986 as=0.06405 pd=0.7866 ps=0.725
XKN2 kn1 en_pgm_b kn2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06405 as=0.06405 pd=0.725 ps=0.725
XKN3 kn2 en_rd_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06405 as=0.076986 pd=0.725 ps=0.7866
XKP1 x y kp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.076986 as=0.06405 pd=0.7866 ps=0.725
XKP2 kp1 en_pgm kp2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.06405 as=0.06405 pd=0.725 ps=0.725
XKP3 kp2 en_rd VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.06405 as=0.076986 pd=0.725 ps=0.7866
* output buffers: z = !y, w = !z, Q = !z, Q_N = !w
* Q and Q_N are three and four stages from x. A program write moves x over nanoseconds, and an
* output one stage from x would take that ramp as its own transition, which OpenSTA then gives Q in
* read mode as well.
XZ1 z y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 as=0.119145 pd=1.82 ps=1.0166
XZ2 z y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.26 as=0.1833 pd=2.52 ps=1.3666
XW1 w z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.076986 pd=1.36 ps=0.7866
XW2 w z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1664 as=0.117312 pd=1.8 ps=1.0066
XQ1 Q z VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 as=0.119145 pd=1.82 ps=1.0166
XQ2 Q z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.26 as=0.1833 pd=2.52 ps=1.3666
XQN1 Q_N w VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 as=0.119145 pd=1.82 ps=1.0166
XQN2 Q_N w VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.26 as=0.1833 pd=2.52 ps=1.3666
* wiring estimate of the 15 internal nets, lumped to VGND
Cwire_db db VGND 0.51f
Cwire_en_rd_b en_rd_b VGND 2.155f
Cwire_rn1 rn1 VGND 0.011f
Cwire_en_rd en_rd VGND 1.12f
Cwire_en_pgm_b en_pgm_b VGND 2.155f
Cwire_pn1 pn1 VGND 0.011f
Cwire_en_pgm en_pgm VGND 1.12f
Cwire_x x VGND 2.41f
Cwire_y y VGND 2.07f
Cwire_kn1 kn1 VGND 0.011f
Cwire_kn2 kn2 VGND 0.011f
Cwire_kp1 kp1 VGND 0.011f
Cwire_kp2 kp2 VGND 0.011f
Cwire_z z VGND 2.07f
Cwire_w w VGND 1.12f
.ends odcw_strbcap_1
