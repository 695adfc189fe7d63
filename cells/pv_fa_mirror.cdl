* pv_fa_mirror : S = A ^ B ^ CI, CO = maj(A, B, CI)
* Conventional mirror full adder (ref. 001 Fig. 1, drawn here from the
* textbook topology): 24 transistors computing the inverted nodes CON (Cout')
* and SN (Sum'), plus two output inverters -> 28 transistors in total.
* Stage 1 (10T) CON = not(A.B + CI.(A+B)):
*   pull-down  nA-nB series  ||  (nA || nB) series nCI
*   pull-up    pA-pB series  ||  (pA || pB) series pCI   (mirror of pull-down)
* Stage 2 (14T) SN = not(A.B.CI + CON'.(A+B+CI)) with CON gating:
*   pull-down  nCI-nA-nB series (GND side first)  ||  (nA || nB || nCI) series nCON
*   pull-up    pCI-pA-pB series  ||  (pA || pB || pCI) series pCON
*   (the order inside the series stacks follows the layout's Euler path)
* Output inverters: CO = not CON, S = not SN (2T each).
* All devices single-finger (n 0.42, p 0.64); full swing. Layout: cells/pv_fa_mirror.py.
.subckt pv_fa_mirror A B CI S CO VGND VNB VPB VPWR
* stage 1: carry
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 CON B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 CON CI n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP2 CON B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP3 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP4 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP5 CON CI p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* stage 2: sum
XMN6 n3 CI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 n4 A n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8 SN B n4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN9 n5 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 n5 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN11 n5 CI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN12 SN CON n5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 p3 CI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP7 p4 A p3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP8 SN B p4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP9 p5 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP10 p5 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP11 p5 CI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP12 SN CON p5 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* output inverters
XMN13 CO CON VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP13 CO CON VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN14 S SN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP14 S SN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
