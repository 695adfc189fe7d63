* pv_fa_ama1 : approximate mirror adder 1 (ref. 001 approximation 1)
*   CO = B + A.CI            S = A.B.CI + CI.not(CO)
* Derived from pv_fa_mirror by removing transistors (shorting a series device
* or opening a parallel one) so that no input vector shorts or floats a node:
* Stage 1 (6T) CON = not(B + A.CI):
*   pull-down: mirror nA-nB stack with nA shorted -> nB alone;
*              (nA || nB)-nCI with the parallel nB removed -> nA-nCI
*   pull-up:   pA-pB stack kept; (pA || pB)-pCI with parallel pA removed ->
*              pB-pCI; the two pB at VPWR are merged into one -> pB-(pA || pCI)
* Stage 2 (8T) SN = not(A.B.CI + CI.CON):
*   pull-down: nA-nB-nCI stack kept; (nA||nB||nCI)-nCON loses nA, nB -> nCI-nCON;
*              the two nCI at VGND are merged -> nCI-(nA-nB || nCON)
*   pull-up:   pA-pB-pCI stack with pA, pB shorted -> pCI alone;
*              (pA||pB||pCI)-pCON loses pCI -> (pA || pB)-pCON
* Output inverters CO, S (2T each). Total 6 + 8 + 4 = 18 transistors, full swing.
.subckt pv_fa_ama1 A B CI S CO VGND VNB VPB VPWR
* stage 1: carry
XMN1 CON B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 CON CI n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP2 CON A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP3 CON CI p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* stage 2: sum
XMN4 n2 CI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 n3 A n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 SN B n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 SN CON n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 SN CI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP5 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP6 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP7 SN CON p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* output inverters
XMN8 CO CON VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 CO CON VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN9 S SN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP9 S SN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
