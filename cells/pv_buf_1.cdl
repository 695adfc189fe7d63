* pv_buf_1 : Y = A ; X = !A (x1 input stage), Y = !X (x1 output stage)
.subckt pv_buf_1 A Y VGND VNB VPB VPWR
XMN0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMN1 Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 Y X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
