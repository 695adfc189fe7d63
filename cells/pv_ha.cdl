* pv_ha : S = A ^ B, CO = A & B
* Static full-swing half adder, 16 transistors, both outputs from inverters:
*   N  = nand(A, B)                    4T      CO = not N          2T
*   X  = oai21(A, B; N) = xnor(A, B)   6T      S  = not X          4T (two fingers)
* pfets W 0.79, nfets W 0.42, L 0.15.
.subckt pv_ha A B S CO VGND VNB VPB VPWR
* N = nand(A, B)
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 N B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 N A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP2 N B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
* CO = not N
XMN3 CO N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 CO N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
* X = not((A + B) . N)
XMN4 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 X N n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP5 X B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP6 X N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
* S = not X (two fingers)
XMN7 S X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8 S X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 S X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP8 S X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
