"""pv_nor2_2: Y = !(A | B), two fingers per device; 5 sites (2.30 x 2.38 = 5.47 um2).

Columns left to right:  S0.hi  G(A)  M1.n  G(B)  C.hi@1.15  G(B)  M3.n  G(A)  S4.hi
  n: VGND -A- Y -B- VGND -B- Y -A- VGND    (four parallel devices)
  p: VPWR -A- p1 -B- Y -B- p2 -A- VPWR     (two series stacks sharing the Y contact C)
li1: Y = the M1 and M3 n strips, up over the p diffusion and joined by a bar along the
upper p licon row through C's p licon (C has only that one; the bar x-encloses it).
C's n licon is VGND. B: one poly bar over both B gates, its low-lane pad over C.
A: a low-lane pad over each end column, taken up to the lower p licon row and joined
by a met1 strap at y 1.385-1.615 (LEF OBS).
"""
from pavelint.stdcell import (NLICON_Y, PLICON_HI, dedupe, frame, gnd_strap, mos_strip, pwr_strap,
                              two_finger_inputs)


def build(t):
    c = frame(t, "pv_nor2_2", 5)
    cols = mos_strip(c, t, "S.hi G M.n G C.hi@1150 G M.n G S.hi", wp=790)
    s0, _, m1, _, cc, _, m3, _, s4 = cols
    li = lambda *a: c.box("li1", *a)
    for s in (s0, s4):
        gnd_strap(c, s)
        pwr_strap(c, t, s)
    gnd_strap(c, cc)
    # Y
    y = [li(m1.x0, NLICON_Y[0] - 80, m1.x1, PLICON_HI[1]),
         li(m3.x0, NLICON_Y[0] - 80, m3.x1, PLICON_HI[1]),
         li(m1.x0, PLICON_HI[0], m3.x1, PLICON_HI[1])]
    a, b = two_finger_inputs(c, cols)
    c.pin("A", a, 230, 850, "INPUT")
    c.pin("B", b, 1150, 850, "INPUT")
    c.pin("Y", y, 690, 510, "OUTPUT")
    return dedupe(c)
