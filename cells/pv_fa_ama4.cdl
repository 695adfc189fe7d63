* pv_fa_ama4 : approximate mirror adder 4 (ref. 001 approximation 4)
*   CO = A                   S = A.B.CI + CI.not(A)
* The carry stage is replaced by an inverter with input A (CON = not A),
* CO = not CON. The sum stage is the one of approximation 1 with CON = not A;
* its pull-up branch pA-pCON can never conduct (pA needs A=0, pCON needs
* CON=0 i.e. A=1), so pA is removed as well:
*   pull-down: nCI-(nA-nB || nCON)      pull-up: pCI || pB-pCON
* Inverters: CON (2T), CO (2T), S (2T); sum stage 7T. Total 13, full swing.
.subckt pv_fa_ama4 A B CI S CO VGND VNB VPB VPWR
* carry: inverter on A, then output inverter
XMN1 CON A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 CON A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN2 CO CON VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 CO CON VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* sum stage
XMN3 n2 CI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 n3 A n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 SN B n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 SN CON n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 SN CI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP4 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP5 SN CON p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* output inverter
XMN7 S SN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 S SN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
