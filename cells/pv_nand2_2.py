"""pv_nand2_2: Y = !(A & B), two fingers per device; 5 sites (2.30 x 2.38 = 5.47 um2).

Columns left to right:  S0.hi  G(A)  M1.p  G(B)  C.hi@1.15  G(B)  M3.p  G(A)  S4.hi
  n: VGND -A- n1 -B- Y -B- n2 -A- VGND     (two series stacks sharing the Y contact C)
  p: VPWR -A- Y -B- VPWR -B- Y -A- VPWR    (four parallel devices)
li1: Y = the M1 and M3 p strips, down over the n diffusion and joined by a bar along the
n licon row through C's n licon (bar x-encloses that licon, so it stays 0.36-0.53 and
leaves the low lane free). B: the two B gates share one poly bar in the low lane, its
pad over C. A: a low-lane pad over each end column, each taken up to the lower p licon
row (S0/S4 have only the rail-side p licon) and joined by a met1 strap at y 1.385-1.615
(LEF OBS) that stays clear of the B and Y access points.
"""
from pavelint.stdcell import (NLICON_Y, PLICON_HI, dedupe, frame, gnd_strap, mos_strip, pwr_strap,
                              two_finger_inputs)

LC = 170


def build(t):
    c = frame(t, "pv_nand2_2", 5)
    cols = mos_strip(c, t, "S.hi G M.p G C.hi@1150 G M.p G S.hi", wp=790)
    s0, _, m1, _, cc, _, m3, _, s4 = cols
    li = lambda *a: c.box("li1", *a)
    for s in (s0, s4):
        gnd_strap(c, s)
        pwr_strap(c, t, s)
    pwr_strap(c, t, cc)
    # Y
    y = [li(m1.x0, NLICON_Y[0] - 80, m1.x1, PLICON_HI[1] + 80),
         li(m3.x0, NLICON_Y[0] - 80, m3.x1, PLICON_HI[1] + 80),
         li(m1.x0, NLICON_Y[0], m3.x1, NLICON_Y[1])]
    a, b = two_finger_inputs(c, cols)
    c.pin("A", a, 230, 850, "INPUT")
    c.pin("B", b, 1150, 850, "INPUT")
    c.pin("Y", y, 690, 510, "OUTPUT")
    return dedupe(c)
