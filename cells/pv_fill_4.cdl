* pv_fill_4 : filler, no devices
.subckt pv_fill_4 VGND VNB VPB VPWR
.ends
