* pv_fill_1 : filler, no devices
.subckt pv_fill_1 VGND VNB VPB VPWR
.ends
