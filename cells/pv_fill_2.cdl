* pv_fill_2 : filler, no devices
.subckt pv_fill_2 VGND VNB VPB VPWR
.ends
