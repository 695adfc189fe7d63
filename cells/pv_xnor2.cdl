* pv_xnor2 : Y = !(A ^ B)
* Static full-swing XNOR, 10 transistors:
*   N = nand(A, B)                     (4T: nA-nB pull-down, pA || pB pull-up)
*   Y = not((A + B).N)  (OAI21, 6T: pull-down (nA || nB)-nN, pull-up pA-pB || pN)
* Y = not((A + B).not(A.B)) = not(A ^ B).
.subckt pv_xnor2 A B Y VGND VNB VPB VPWR
* N = nand(A, B)
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 N B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 N A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP2 N B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
* Y = oai21(A, B, N)
XMN3 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 Y N n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP4 Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP5 Y N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
