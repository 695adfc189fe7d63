* pv_buf_2 : Y = A ; X = !A (x2 input stage), Y = !X (x2 output stage)
.subckt pv_buf_2 A Y VGND VNB VPB VPWR
XMN0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP1 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMN2 Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 Y X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP3 Y X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
