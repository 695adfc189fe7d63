* pv_decap_4 : decoupling capacitance between VPWR and VGND
.subckt pv_decap_4 VGND VNB VPB VPWR
XMN VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.6
XMP VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.6
.ends
