* pv_eta_csgc : CTLO = CTLI | (A & B)   (ref. 002 control-signal generating cell)
* One cell per bit of the ETA's inaccurate part. CTLI is the control signal of
* the next more significant bit (0 at the MSB of the inaccurate part); CTLO
* goes to this bit's pv_eta_xor CTL pin and to CTLI of the next lower bit, so
* CTL is 1 from the first (MSB-side) position with A = B = 1 down to the LSB.
* Group-skip wiring (ref. 002's five groups of four) is done at block level by
* OR-ing a group's CTLI into the next group; it is not part of this cell.
* AOI21 (6T): CTLON = not(A.B + CTLI); output inverter CTLO (2T). Total 8.
* The AOI pull-up is drawn as pCTLI from VPWR to q, then pA || pB from q to
* CTLON (series order swapped against the textbook form: same function, same
* sizes) so that all 8 devices share one diffusion strip in the layout.
.subckt pv_eta_csgc A B CTLI CTLO VGND VNB VPB VPWR
* CTLON = aoi21(A, B, CTLI)
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 CTLON B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 CTLON CTLI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 CTLON A q VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP2 CTLON B q VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP3 q CTLI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* output inverter
XMN4 CTLO CTLON VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 CTLO CTLON VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
