* pv_fa_ama2 : approximate mirror adder 2 (ref. 001 approximation 2)
*   CO = maj(A, B, CI) (exact)      S = not(CO) = CON
* The whole sum stage of the mirror adder is removed; Sum is taken from the
* carry stage's CON node through a buffer stage (two inverters). The first
* inverter of that buffer is the CO output inverter itself (CO = not CON),
* the second gives S = not CO = CON, so CON sees one inverter load only.
* Stage 1 (10T): unchanged mirror carry stage (see pv_fa_mirror).
* Buffer: CO = not CON (2T), S = not CO (2T). Total 14 transistors, full swing.
.subckt pv_fa_ama2 A B CI S CO VGND VNB VPB VPWR
* stage 1: carry (exact mirror)
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 CON B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 CON CI n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP2 CON B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP3 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP4 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP5 CON CI p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* buffer stage: CO = not CON, S = not CO
XMN6 CO CON VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 CO CON VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN7 S CO VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 S CO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
