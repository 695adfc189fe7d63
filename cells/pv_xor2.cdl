* pv_xor2 : X = A ^ B
* Static full-swing XOR, 14 transistors (pfets 0.79, nfets 0.42):
*   M = nor(A, B)                      (4T: nA || nB pull-down, pA-pB pull-up)
*   X = not(A.B + M)   (AOI21, 8T: pull-down nA-nB || 2 x nM, pull-up (pA || pB)-2 x pM)
* X = not(A.B + not A.not B) = A ^ B.
.subckt pv_xor2 A B X VGND VNB VPB VPWR
* M = nor(A, B)
XMN1 M A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 M B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP2 M B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
* X = aoi21(A, B, M), the M devices in two fingers
XMN3 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 X B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 X M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 X M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP4 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP5 X M p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP6 X M p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
