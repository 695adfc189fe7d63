* pv_nor3_1 : Y = !(A | B | C)
.subckt pv_nor3_1 A B C Y VGND VNB VPB VPWR
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP2 p1 B p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP3 p2 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
