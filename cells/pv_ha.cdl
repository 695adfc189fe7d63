* pv_ha : S = A ^ B, CO = A & B
* Static full-swing half adder, 14 transistors:
*   N  = nand(A, B)    4T      CO = not N      2T
*   M  = nor(A, B)     4T      S  = nor(CO, M) 4T  = not(A.B + not A.not B)
.subckt pv_ha A B S CO VGND VNB VPB VPWR
* N = nand(A, B); CO = not N
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 N B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 N A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP2 N B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN3 CO N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 CO N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* M = nor(A, B)
XMN4 M A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 M B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP5 M B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* S = nor(CO, M)
XMN6 S CO VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 S M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 p2 CO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP7 S M p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
