"""pv_or3_1: X = A | B | C (NOR3 into an inverter, one diffusion strip); 6 sites (2.76 x 2.38 = 6.57 um2).

Columns left to right:  L.hi  G(A)  M.n  G(B)  N.n  G(C)  S.hi  G(Y)  X
  n: Y -A- VGND -B- Y -C- VGND -Y- X       (parallel; S is shared with the inverter)
  p: Y -A- p1 -B- p2 -C- VPWR -Y- X        (series; M and N have no p contact)
Y (the NOR output) joins L p and N along the upper p licon row (over M, which has no
p contact), and L n and N n through a met1 bar along the bottom (over M's VGND strap,
LEF OBS); the N strip carries it through the gap and a bar across the top of the gap
takes it over C's pad and S to the inverter's pad (high lane, on its gate).
Pads as in pv_and3_1: A low lane over L, B low lane over M widened to the x=0.69
track, A and B with tabs up to their pins on the y=1.19 track (clear of the met1 bar;
L uses only its rail-side p licon so that A's tab keeps 0.17 from L's p li1); C low
lane right of its gate; the output strip X sits 0.17 right of the Y pad.
"""
from pavelint.stdcell import NLICON_Y, PLICON_HI, dedupe, frame, gnd_strap, mos_strip, poly_contact, pwr_strap

LC = 170


def build(t):
    c = frame(t, "pv_or3_1", 6)
    l, ga, m, gb, n, gc, s, gy, x = mos_strip(c, t, "L.hi G M.n@820 G N.n G S.hi@1790 G X@2400", wp=790)
    li = lambda *a: c.box("li1", *a)
    gnd_strap(c, m)
    gnd_strap(c, s)
    pwr_strap(c, t, s)
    # Y: L p licons, upper p row L -> N, N strip down to its n licon
    li(l.x0, PLICON_HI[0] - 80, l.x1, PLICON_HI[1] + 80)
    li(l.x0 - 80, PLICON_HI[0], n.x1, PLICON_HI[1])
    li(n.x0, NLICON_Y[0] - 80, n.x1, PLICON_HI[1])
    # Y: L n and N n joined in met1 along the bottom
    li(l.x0 - 80, NLICON_Y[0], l.x1 + 80, 595)                  # x-enclosed: 0.17 below A's pad
    c.box("mcon", l.x0, 410, l.x1, 410 + LC)
    c.box("mcon", n.x0, 410, n.x1, 410 + LC)
    c.box("met1", l.x0 - 60, 380, n.x1 + 60, 610)
    # Y: bar across the top of the gap to the inverter's pad
    ypad = poly_contact(c, gy.x0 + 50, "high", (gy.x0, gy.x1))
    li(n.x0, 1265, ypad.x1, 1435)
    li(ypad.x0, ypad.y0, ypad.x1, 1435)
    # input pads
    # A and B pins on the y=1.19 track, clear of the bottom met1 bar
    a = [poly_contact(c, l.x0, "low", (ga.x0, ga.x1), li_x=(145, l.x1)), li(145, 1000, l.x1, 1275)]
    b = [poly_contact(c, gb.x0 - 140, "low", (gb.x0, gb.x1), li_x=(605, gb.x0 + 30)), li(605, 1000, 775, 1275)]
    cp = poly_contact(c, n.x1 + 170, "low", (gc.x0, gc.x1), li_x=(n.x1 + 170, 1695))
    # output strip, widened right to the x=2.53 track
    xs = li(x.x0, NLICON_Y[0] - 80, 2615, PLICON_HI[1] + 80)
    c.pin("A", a, 230, 1190, "INPUT")
    c.pin("B", b, 690, 1190, "INPUT")
    c.pin("C", cp, 1610, 850, "INPUT")
    c.pin("X", xs, 2530, 1190, "OUTPUT")
    return dedupe(c)
