* pv_nand2_2 : Y = !(A & B), two fingers
.subckt pv_nand2_2 A B Y VGND VNB VPB VPWR
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 Y B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 Y B n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP4 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
