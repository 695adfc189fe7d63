* pv_tielo_1 : LO = 0
.subckt pv_tielo_1 LO VGND VNB VPB VPWR
XMN LO VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
