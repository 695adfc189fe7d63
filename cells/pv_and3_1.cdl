* pv_and3_1 : X = A & B & C
* Y = nand(A, B, C), X = !Y
.subckt pv_and3_1 A B C X VGND VNB VPB VPWR
XMN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 n2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP3 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMN4 X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 X Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
