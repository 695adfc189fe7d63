* pv_xor3_1 : X = A ^ B ^ C
* Static full-swing XOR3, 26 transistors (nfets 0.42, pfets 0.64, all single finger):
* the sum half of the mirror adder with an output inverter.
* Stage 1 (10T) CON = not maj(A, B, C) = not(A.B + C.(A+B)):
*   pull-down  nA-nB series  ||  (nA || nB) series nC
*   pull-up    pA-pB series  ||  (pA || pB) series pC   (mirror of pull-down)
* Stage 2 (14T) SN = not(A.B.C + CON.(A+B+C)) = not(A ^ B ^ C):
*   pull-down  nC-nA-nB series (GND side first)  ||  (nA || nB || nC) series nCON
*   pull-up    pC-pA-pB series  ||  (pA || pB || pC) series pCON
*   (the order inside the series stacks follows the layout's Euler path)
* Output inverter (2T): X = not SN.
.subckt pv_xor3_1 A B C X VGND VNB VPB VPWR
* stage 1: CON
XMN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 CON A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 CON C n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP2 CON A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP3 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP4 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP5 CON C p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* stage 2: SN
XMN6 n3 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 n4 A n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8 SN B n4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN9 n5 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 n5 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN11 n5 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN12 SN CON n5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 p3 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP7 p4 A p3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP8 SN B p4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP9 p5 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP10 p5 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP11 p5 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP12 SN CON p5 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* output inverter
XMN13 X SN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP13 X SN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
