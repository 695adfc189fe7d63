* pv_fa_ama3 : approximate mirror adder 3 (ref. 001 approximation 3 =
* approximations 1 and 2 combined)
*   CO = B + A.CI (approximation-1 carry)     S = not(CO) = CON
* Stage 1 (6T): the reduced carry stage of pv_fa_ama1:
*   pull-down nB || nA-nCI ; pull-up pB-(pA || pCI)
* Buffer as in pv_fa_ama2: CO = not CON (2T), S = not CO (2T).
* Total 10 transistors, full swing.
.subckt pv_fa_ama3 A B CI S CO VGND VNB VPB VPWR
* stage 1: carry (approximation 1)
XMN1 CON B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 CON CI n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP2 CON A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP3 CON CI p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* buffer stage: CO = not CON, S = not CO
XMN4 CO CON VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 CO CON VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN5 S CO VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 S CO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
