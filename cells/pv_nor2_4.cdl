* pv_nor2_4 : Y = !(A | B), four fingers
.subckt pv_nor2_4 A B Y VGND VNB VPB VPWR
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP2 Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP3 Y B p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP4 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP5 p3 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP6 Y B p3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP7 Y B p4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP8 p4 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
