"""pv_oai21_1: Y = !((A1 | A2) & B1); 4 sites (1.84 x 2.38 = 4.38 um2).

Columns left to right:  P.hi  G(A1)  V.n  G(A2)  Q.hi  G(B1)  R.hi
  n: n1 -A1- VGND -A2- n1 -B1- Y
  p: VPWR -A1- p1 -A2- Y -B1- VPWR     (V has no p contact)
Pads: A1 high lane over P, A2 high lane centred on its gate (0.21 from both
neighbour gates), B1 high lane over R. The gap then holds no crossing li1:
n1 joins P and Q n through a met1 strap along the bottom (over V's VGND strap);
Y joins R n and Q p through a met1 strap (both LEF OBS).
"""
from pavelint.stdcell import NLICON_Y, NPC_Y, PCON_Y, PLICON_HI, dedupe, frame, gnd_strap, mos_strip, poly_contact, pwr_strap

LC = 170


def build(t):
    c = frame(t, "pv_oai21_1", 4)
    p, ga1, v, ga2, q, gb1, r = mos_strip(c, t, "P.hi G V.n G Q.hi G R.hi", wp=790)
    li = lambda *a: c.box("li1", *a)
    pwr_strap(c, t, p)
    gnd_strap(c, v)
    pwr_strap(c, t, r)
    # n1: P n and Q n through met1 along the bottom
    li(p.x0, NLICON_Y[0] - 80, p.x1, NLICON_Y[1] + 80)
    li(q.x0, NLICON_Y[0] - 80, q.x1, NLICON_Y[1] + 80)
    c.box("mcon", p.x0, 410, p.x1, 410 + LC)
    c.box("mcon", q.x0, 410, q.x1, 410 + LC)
    c.box("met1", p.x0 - 60, 380, q.x1 + 60, 610)
    # Y: R n -> met1 (up the right, across the gap's lower half, up over Q) -> Q p
    li(r.x0, NLICON_Y[0] - 80, r.x1, NLICON_Y[1] + 80)                 # R n (met1 landing)
    y = [li(q.x0, PLICON_HI[0] - 80, q.x1, PLICON_HI[1] + 80),
         li(v.x0, PLICON_HI[0] - 80, q.x1, PLICON_HI[1] + 80)]
    c.box("mcon", r.x0, 440, r.x1, 440 + LC)
    c.box("mcon", q.x0, PLICON_HI[0], q.x1, PLICON_HI[1])
    c.box("met1", r.x0 - 30, 380, r.x1 + 30, 935)
    c.box("met1", q.x0 - 30, 795, r.x1 + 30, 935)
    c.box("met1", q.x0 - 30, 795, q.x1 + 30, PLICON_HI[1] + 60)
    # pads
    a1 = poly_contact(c, p.x0, "high", (ga1.x0, ga1.x1), li_x=(145, p.x1))
    a1x = li(145, 870, p.x1, 1275)
    y0, y1 = PCON_Y["high"]
    c.box("poly", ga2.x0 - 60, y0 - 80, ga2.x1 + 60, y1 + 80)
    c.box("licon1", ga2.x0 - 10, y0, ga2.x1 + 10, y1)
    a2 = [li(v.x0, y0 - 80, ga2.x1 + 10, y1 + 80), li(v.x0, y1 + 80, v.x1, 1275)]
    b1 = poly_contact(c, r.x0, "high", (gb1.x0, gb1.x1), li_x=(r.x0, 1695))
    b1x = li(r.x0, y0 - 80, 1695, 1275)
    c.box("npc", 0, NPC_Y[0], c.width, NPC_Y[1])
    c.pin("A1", a1x, 230, 1190, "INPUT")
    c.pin("A2", a2, 690, 1190, "INPUT")
    c.pin("B1", b1x, 1610, 1190, "INPUT")
    c.pin("Y", y, 690, 1870, "OUTPUT")
    return dedupe(c)
