* pv_aoi22_1 : Y = !((A1 & A2) | (B1 & B2))
.subckt pv_aoi22_1 A1 A2 B1 B2 Y VGND VNB VPB VPWR
XMN1 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 Y A2 n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 n2 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 Y B2 n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP2 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP3 Y B1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP4 Y B2 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
