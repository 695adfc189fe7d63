* pv_fa_9t : pass-transistor full adder in the style of ref. 001 section III
*   (Sum selects XOR or XNOR of B and CI by A):  S = A ? xnor(B,CI) : xor(B,CI)
*   CO = xor(B,CI) ? A : B
* NOTE: this cell has 10 transistors, not 9. An exhaustive switch-level search
* (every 3-transistor net on B, CI, rails, output and one internal node) found
* no XOR/XNOR of two inputs without a rail-to-rail fight or a floating output,
* and no 2- or 3-transistor sum stage from A and xor(B,CI); the published 9T
* cells rely on a ratioed fight there, which this kit's rule forbids.
* XNOR module (4T): XN = xnor(B,CI): nfet(g=CI) passes B, nfet(g=B) passes CI,
*   pB-pCI series pull-up. Levels: 00 -> 1, 01/10 -> 0, 11 -> 1w (VPWR-Vtn).
* X = not XN (2T inverter, restores full swing).
* Sum mux (2T): pfet(g=A) passes X when A=0; nfet(g=A) passes XN when A=1.
* Carry mux (2T): nfet(g=X) passes A when X=1; pfet(g=X) passes B when X=0.
* Reduced swing: S and CO swing VGND+|Vtp| .. VPWR-Vtn worst case (a 0 through
* a pfet, a 1 through an nfet); both need a restoring stage when cascaded.
* Functional-check failure (measured, extracted R+C and this CDL agree): the degraded
*   levels are slow tails, not wrong DC levels. DC op at ss: 0w settles at 0.33 V, 1w at
*   1.20-1.26 V; after the check's 2 ns hold with 5 fF: 0w (0 through the hvt pfet) is
*   0.88-0.94 V at tt/ss (limit 0.81/0.72), 1w 0.98-1.09 V tt, 0.77-1.00 V ss, and at ss
*   CO for 011 is still 0.23 V (XN rises through nfets, X falls late, then the pfet).
*   A structured search (no 0 through a pfet on S/CO; <=2 internal nodes; with and without
*   keeper feedback, hold states counted) found no 9T or 10T adder meeting that.
.subckt pv_fa_9t A B CI S CO VGND VNB VPB VPWR
* XNOR module
XMN1 XN CI B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 XN B CI VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP2 XN CI p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* inverter X = not XN
XMN3 X XN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 X XN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* sum mux selected by A
XMP4 S A X VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN4 S A XN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* carry mux selected by X
XMN5 CO X A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 CO X B VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
