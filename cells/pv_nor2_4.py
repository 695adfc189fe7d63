"""pv_nor2_4: Y = !(A | B), four fingers per device; 9 sites (4.14 x 2.38 = 9.85 um2,
sky130_fd_sc_hd__nor2_4 4.14 x 2.72 = 11.26 um2).

Columns:  S0 G(A) M1 G(B) C2@1.15 G(B) M3 G(A) S4 G(A) M5 G(B) C6 G(B) M7 G(A) S8
  n: VGND -A- Y -B- VGND -B- Y -A- VGND ...                            (eight parallel devices)
  p: VPWR -A- p1 -B- Y -B- p2 -A- VPWR -A- p3 -B- Y -B- p4 -A- VPWR  (four series stacks,
     two by two sharing the Y contacts C2, C6)
nfet W 0.42 (the ndiff band), pfet W 0.79 (the whole pdiff band), L 0.15.
Drawn by families.nand_nor2 (the two-finger pv_nor2_2 is the same generator's 2):
A and B as in pv_nand2_4; Y = M1/M7 li1 strips through the gap with bars along the upper
p licon row to C2/C6, M3/M5 on their n licons only, all four M joined by a met1 wire along
the bottom; the Y pin sits on M1 at the top track (0.69, 1.87).
"""
from pavelint.families import nand_nor2


def build(t):
    return nand_nor2(t, "pv_nor2_4", "nor", 4)
