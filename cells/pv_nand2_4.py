"""pv_nand2_4: Y = !(A & B), four fingers per device; 9 sites (4.14 x 2.38 = 9.85 um2,
sky130_fd_sc_hd__nand2_4 4.14 x 2.72 = 11.26 um2).

Columns:  S0 G(A) M1 G(B) C2@1.15 G(B) M3 G(A) S4 G(A) M5 G(B) C6 G(B) M7 G(A) S8
  n: VGND -A- n1 -B- Y -B- n2 -A- VGND -A- n3 -B- Y -B- n4 -A- VGND  (four series stacks,
     two by two sharing the Y contacts C2, C6)
  p: VPWR -A- Y -B- VPWR -B- Y -A- VPWR ...                          (eight parallel devices)
nfet W 0.42 (the ndiff band), pfet W 0.79 (the whole pdiff band), L 0.15.
Drawn by families.nand_nor2 (the two-finger pv_nand2_2 is the same generator's 2):
A on low-lane pads over S0/S4/S8 joined by a met1 wire at the lower p licon row; B on pads
over C2/C6 joined by a li1 track across the gap; Y = M1/M7 li1 strips through the gap with
n-row bars to C2/C6, and a met1 strap at the upper p licon row over all four M columns.
"""
from pavelint.families import nand_nor2


def build(t):
    return nand_nor2(t, "pv_nand2_4", "nand", 4)
