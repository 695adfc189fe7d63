"""pv_and3_1: X = A & B & C (NAND3 into an inverter, one diffusion strip); 6 sites (2.76 x 2.38 = 6.57 um2).

Columns left to right:  L  G(A)  M.p.hi  G(B)  N.p  G(C)  S.hi  G(Y)  X
  n: Y -A- n1 -B- n2 -C- VGND -Y- X        (series; M and N have no n contact)
  p: Y -A- VPWR -B- Y -C- VPWR -Y- X       (parallel; S is shared with the inverter)
Y (the NAND output) joins L n and N along the n licon row (under M and the B gate),
L p and N p along the lower p licon row (under M's VPWR strap); the N strip carries it
up and a bar across the top of the gap takes it over C's pad and S to the inverter's
pad (high lane, on its gate). Pads in the gap, each 0.21 from every other poly:
A low lane over L; B low lane over M (M sits right of its tightest place so that
the pad keeps 0.21 from the A gate), widened to the x=0.69 track; C low lane right
of its gate over the S side, 0.17 from the N strip; the output strip X sits 0.17 right
of the Y pad and widens to the x=2.53 track.
"""
from pavelint.stdcell import NLICON_Y, PLICON_HI, PLICON_LO, dedupe, frame, gnd_strap, mos_strip, poly_contact, pwr_strap


def build(t):
    c = frame(t, "pv_and3_1", 6)
    l, ga, m, gb, n, gc, s, gy, x = mos_strip(c, t, "L G M.p.hi@820 G N.p G S.hi@1790 G X@2400", wp=790)
    li = lambda *a: c.box("li1", *a)
    gnd_strap(c, s)
    pwr_strap(c, t, m)
    pwr_strap(c, t, s)
    # Y: n row L -> N, N strip, lower p row N -> L, L p licons
    li(l.x0 - 80, NLICON_Y[0], n.x1, NLICON_Y[1])
    li(n.x0, NLICON_Y[0] - 80, n.x1, PLICON_HI[1] + 80)
    li(l.x0 - 80, PLICON_LO[0], n.x1, PLICON_LO[1])
    li(l.x0, PLICON_LO[0] - 80, l.x1, PLICON_HI[1] + 80)
    # Y: bar across the top of the gap to the inverter's pad
    ypad = poly_contact(c, gy.x0 + 50, "high", (gy.x0, gy.x1))
    li(n.x0, 1265, ypad.x1, 1435)
    li(ypad.x0, ypad.y0, ypad.x1, 1435)
    # input pads
    a = poly_contact(c, l.x0, "low", (ga.x0, ga.x1), li_x=(145, l.x1))
    b = poly_contact(c, gb.x0 - 140, "low", (gb.x0, gb.x1), li_x=(605, gb.x0 + 30))
    cp = poly_contact(c, n.x1 + 170, "low", (gc.x0, gc.x1), li_x=(n.x1 + 170, 1695))
    # output strip, widened right to the x=2.53 track
    xs = li(x.x0, NLICON_Y[0] - 80, 2615, PLICON_HI[1] + 80)
    c.pin("A", a, 230, 850, "INPUT")
    c.pin("B", b, 690, 850, "INPUT")
    c.pin("C", cp, 1610, 850, "INPUT")
    c.pin("X", xs, 2530, 1190, "OUTPUT")
    return dedupe(c)
