* pv_fa_ama5 : approximate mirror adder 5 (ref. 001 approximation 5, choice 2)
*   S = B, CO = A  (CI is not connected to any device; it is kept as a pin so
*   the cell is pin-compatible with the other full adders)
* Two 2-inverter buffers: B -> nb -> S and A -> na -> CO. Total 8 transistors.
.subckt pv_fa_ama5 A B CI S CO VGND VNB VPB VPWR
* buffer B -> S
XMN1 nb B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 nb B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN2 S nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 S nb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* buffer A -> CO
XMN3 na A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 na A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN4 CO na VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 CO na VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
