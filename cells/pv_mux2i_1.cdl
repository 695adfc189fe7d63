* pv_mux2i_1 : Y = !(S ? A1 : A0)
* Static CMOS, 10 transistors:
*   SB = not S                                   (inverter)
*   Y  = not(A1.S + A0.SB)                       (AOI22)
.subckt pv_mux2i_1 A0 A1 S Y VGND VNB VPB VPWR
* SB = not S
XMN1 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
* Y = aoi22(A1, S, A0, SB)
XMN2 n1 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 n2 A0 Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 VGND SB n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 p1 S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP3 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP4 Y A0 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP5 Y SB p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
