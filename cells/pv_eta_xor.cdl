* pv_eta_xor : Y = (A ^ B) | CTL   (ref. 002 modified XOR of the ETA's
* carry-free addition block; CTL = 1 sets the sum bit to 1)
* XOR core as pv_xor2: M = nor(A, B) (4T), output stage AOI21 (6T).
* Reference 002's three extra devices, all full swing here:
*   M1: pfet, gate CTL, in series between VPWR and the AOI21 pull-up
*   M2: nfet, gate CTLB, in series between Y and the AOI21 pull-down
*   M3: pfet, gate CTLB, from VPWR to Y
* CTL = 0: M1, M2 on, M3 off -> normal XOR. CTL = 1: M1, M2 off, M3 on -> Y = 1.
* Order of the pull-down series chain, set by the layout (same devices, same logic):
* M2 sits at the Y end, Y - M2 - n0 - [(gate B) - n1 - (gate A) || (gate M)] - VGND, so
* that Y is a single n/p column in the layout. (With M2 at the VGND end, as drawn in
* ref. 002, Y lands on opposite sides of the gate-M column on the n and p side and the
* internal nets cross too often to route in li1 + met1.) The pull-down still conducts
* iff CTLB & (A & B | M).
* The cell has only the CTL pin, so CTLB = not CTL comes from a local inverter
* (2T); without it M2/M3 would pass degraded levels (0w, 1w).
* Total 4 + 6 + 3 + 2 = 15 transistors.
.subckt pv_eta_xor A B CTL Y VGND VNB VPB VPWR
* CTLB = not CTL
XMN1 CTLB CTL VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 CTLB CTL VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* M = nor(A, B)
XMN2 M A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 M B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP3 M B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* Y = aoi21(A, B, M), pull-up behind M1, pull-down below M2
XMN4 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 n0 B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 n0 M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 p2 A p0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP5 p2 B p0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP6 Y M p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* M1 (series pull-up), M2 (series pull-down), M3 (set-to-one)
XMP7 p0 CTL VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN7 Y CTLB n0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 Y CTLB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
