* odcw_plat_1: pulse latch, a transparent latch opened by an internal pulse after each CLK rise.
* Own netlist, drawn for odcondwidth. Devices: sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt.
* Pin order (kit style): input CLK D, supplies VGND VNB VPB VPWR, output Q.
* Seen from its pins it is a positive-edge flip-flop: Q takes D at each CLK rise.
.subckt odcw_plat_1 CLK D VGND VNB VPB VPWR Q
* clock buffer: ckb = !CLK, ck = CLK; the NAND and the chain both take ck, so the pulse does not
* depend on the CLK slew
XCI1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCI2 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XCI3 ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XCI4 ck ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* delay chain of five inverters: dl5 = !ck, late by the pulse width
* Its length sets the internal pulse, at least twice the write of x at every corner.
XL1N dl1 ck VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.21
XL1P dl1 ck VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.21
XL2N dl2 dl1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.21
XL2P dl2 dl1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.21
XL3N dl3 dl2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.21
XL3P dl3 dl2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.21
XL4N dl4 dl3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.21
XL4P dl4 dl3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.21
XL5N dl5 dl4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.21
XL5P dl5 dl4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.21
* pulse: pb = NAND(ck, dl5), p = !pb; p is high from a CLK rise until the chain turns
XPN1 pb ck pn1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XPN2 pn1 dl5 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XPP1 pb ck VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XPP2 pb dl5 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XPI1 p pb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPI2 p pb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* input inverter: db = !D, so the write of x does not depend on the cell that drives D
XDI1 db D VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XDI2 db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15
* transmission gate, open while p is high: db -> x
XT1 x p db VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XT2 x pb db VPB sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15
* forward inverter: y = !x
XFI1 y x VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFI2 y x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* keeper, cut while p is high: x = !y
XKN1 x pb kn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKN2 kn1 y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKP1 x p kp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XKP2 kp1 y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output: Q = !x
XQ1 Q x VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XQ2 Q x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends odcw_plat_1
