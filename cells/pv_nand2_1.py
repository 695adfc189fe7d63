"""pv_nand2_1: Y = !(A & B); 3 sites (1.38 x 2.38 = 3.28 um2).

Columns left to right:  S.hi  G(A)  M.p  G(B)  R.hi
  n: VGND -A- n1 -B- Y        (series; M has no n contact)
  p: VPWR -A- Y  -B- VPWR     (parallel)
li1: Y = M p strip down over the n diffusion, then a bar along the n licon row to R n.
A pad in the low gap lane over S, B pad in the high lane over R.
"""
from pavelint.stdcell import NLICON_Y, PLICON_HI, dedupe, frame, gnd_strap, mos_strip, poly_contact, pwr_strap


def build(t):
    c = frame(t, "pv_nand2_1", 3)
    s, ga, m, gb, r = mos_strip(c, t, "S.hi G M.p G R.hi", wp=790)
    gnd_strap(c, s)
    pwr_strap(c, t, s)
    pwr_strap(c, t, r)
    y = [c.box("li1", m.x0, NLICON_Y[0] - 80, m.x1, PLICON_HI[1] + 80),      # M p strip, down
         c.box("li1", m.x0, NLICON_Y[0] - 80, r.x1, NLICON_Y[1] + 80)]       # bar to R n licon
    a = poly_contact(c, s.x0, "low", (ga.x0, ga.x1), li_x=(145, s.x1))
    b = poly_contact(c, r.x0, "high", (gb.x0, gb.x1), li_x=(r.x0, 1235))
    b2 = c.box("li1", r.x0, b.y0, 1235, 1275)
    c.pin("A", a, 230, 850, "INPUT")
    c.pin("B", b2, 1150, 1190, "INPUT")              # b2 covers the pad li1
    c.pin("Y", y, 690, 1190, "OUTPUT")
    return dedupe(c)
