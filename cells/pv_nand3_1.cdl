* pv_nand3_1 : Y = !(A & B & C)
.subckt pv_nand3_1 A B C Y VGND VNB VPB VPWR
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 n2 B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 Y C n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP3 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
