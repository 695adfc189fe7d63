* pv_tiehi_1 : HI = 1
.subckt pv_tiehi_1 HI VGND VNB VPB VPWR
XMP HI VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
