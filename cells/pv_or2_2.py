"""pv_or2_2: X = A | B (NOR2 into a 2-finger inverter, one diffusion strip); 5 sites (2.30 x 2.38 = 5.47 um2).

Columns left to right:  L  G(A)  M.n  G(B)  S.hi  G(Y)  X@1.61  G(Y)  S2.hi
  n: VGND -A- Y -B- VGND -Y- X -Y- VGND        p: Y -A- p1 -B- VPWR -Y- X -Y- VPWR
Drawn by pavelint.families.and_or2_x2 (shared with pv_and2_2).
"""
from pavelint.families import and_or2_x2


def build(t):
    return and_or2_x2(t, "pv_or2_2", "or")
