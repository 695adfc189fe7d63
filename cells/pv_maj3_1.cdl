* pv_maj3_1 : X = maj(A, B, C)
* Mirror majority stage XN = not(A.B + C.(A+B)) (10T) and an output inverter (2T).
*   pull-down  nA-nB series  ||  (nA || nB) series nC
*   pull-up    pA-pB series  ||  (pA || pB) series pC   (mirror of pull-down)
.subckt pv_maj3_1 A B C X VGND VNB VPB VPWR
XMN1 s A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 XN B s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 XN C n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 sp A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP2 XN B sp VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP3 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP4 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP5 XN C p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN6 X XN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 X XN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
