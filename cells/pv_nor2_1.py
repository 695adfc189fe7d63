"""pv_nor2_1: Y = !(A | B); 3 sites (1.38 x 2.38 = 3.28 um2).

Columns left to right:  S.hi  G(A)  M.n  G(B)  R
  n: VGND -A- Y  -B- VGND     (parallel)
  p: VPWR -A- p1 -B- Y        (series; M has no p contact)
li1: Y = M n strip up over the p diffusion, then a bar along the upper p licon row to R.
A and B pads in the low gap lane, over S and over R.
"""
from pavelint.stdcell import NLICON_Y, PLICON_HI, PLICON_LO, dedupe, frame, gnd_strap, mos_strip, poly_contact, pwr_strap


def build(t):
    c = frame(t, "pv_nor2_1", 3)
    s, ga, m, gb, r = mos_strip(c, t, "S.hi G M.n G R", wp=790)
    gnd_strap(c, s)
    pwr_strap(c, t, s)
    gnd_strap(c, r)
    y = [c.box("li1", m.x0, NLICON_Y[0] - 80, m.x1, PLICON_HI[1] + 80),      # M n strip, up
         c.box("li1", m.x0, PLICON_HI[0] - 80, r.x1, PLICON_HI[1] + 80),     # bar to R
         c.box("li1", r.x0, PLICON_LO[0] - 80, r.x1, PLICON_HI[1] + 80)]     # R p licons
    a = poly_contact(c, s.x0, "low", (ga.x0, ga.x1), li_x=(145, s.x1))
    b = poly_contact(c, r.x0, "low", (gb.x0, gb.x1), li_x=(r.x0, 1235))
    c.pin("A", a, 230, 850, "INPUT")
    c.pin("B", b, 1150, 850, "INPUT")
    c.pin("Y", y, 690, 1190, "OUTPUT")
    return dedupe(c)
