* pv_tap_1 : well tap, no devices (VPB tied to VPWR, VNB to VGND)
.subckt pv_tap_1 VGND VNB VPB VPWR
.ends
