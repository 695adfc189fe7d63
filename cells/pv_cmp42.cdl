* pv_cmp42 : exact 4:2 compressor
*   X1 + X2 + X3 + X4 + CIN = SUM + 2*(CARRY + COUT), COUT independent of CIN
* Flat netlist of two 28T mirror full adders (topology as pv_fa_mirror):
*   FA a: (X1, X2, X3)  -> S1 (internal), COUT       nodes suffixed _a
*   FA b: (S1, X4, CIN) -> SUM, CARRY                nodes suffixed _b
* Each FA: carry stage (10T) -> CON, sum stage (14T) -> SN, two inverters; the sum
* stage's 3-stack runs CI, A, B from the rail (the order of pv_fa_mirror's layout).
* Total 56 transistors, full swing.
.subckt pv_cmp42 X1 X2 X3 X4 CIN SUM CARRY COUT VGND VNB VPB VPWR
* FA a: X1 X2 X3 -> S1, COUT
XMN1 n1_a X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 CON_a X2 n1_a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 n2_a X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 n2_a X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 CON_a X3 n2_a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 p1_a X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP2 CON_a X2 p1_a VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP3 p2_a X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP4 p2_a X2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP5 CON_a X3 p2_a VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN6 n3_a X3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 n4_a X1 n3_a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8 SN_a X2 n4_a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN9 n5_a X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 n5_a X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN11 n5_a X3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN12 SN_a CON_a n5_a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 p3_a X3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP7 p4_a X1 p3_a VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP8 SN_a X2 p4_a VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP9 p5_a X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP10 p5_a X2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP11 p5_a X3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP12 SN_a CON_a p5_a VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN13 COUT CON_a VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP13 COUT CON_a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN14 S1 SN_a VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP14 S1 SN_a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* FA b: S1 X4 CIN -> SUM, CARRY
XMN15 n1_b S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN16 CON_b X4 n1_b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN17 n2_b S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN18 n2_b X4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN19 CON_b CIN n2_b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP15 p1_b S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP16 CON_b X4 p1_b VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP17 p2_b S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP18 p2_b X4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP19 CON_b CIN p2_b VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN20 n3_b CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN21 n4_b S1 n3_b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN22 SN_b X4 n4_b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN23 n5_b S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN24 n5_b X4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN25 n5_b CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN26 SN_b CON_b n5_b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP20 p3_b CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP21 p4_b S1 p3_b VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP22 SN_b X4 p4_b VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP23 p5_b S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP24 p5_b X4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP25 p5_b CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP26 SN_b CON_b p5_b VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN27 CARRY CON_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP27 CARRY CON_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN28 SUM SN_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP28 SUM SN_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
