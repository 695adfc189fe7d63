"""pv_aoi21_1: Y = !((A1 & A2) | B1); 4 sites (1.84 x 2.38 = 4.38 um2).

Columns left to right:  P  G(A1)  V.p.hi  G(A2)  Q  G(B1)  R
  n: VGND -A1- n1 -A2- Y -B1- VGND      (V has no n contact)
  p: p1 -A1- VPWR -A2- p1 -B1- Y
Pads: A1 low lane over P, A2 high lane centred on its gate (0.21 from both
neighbour gates), B1 low lane over R. The gap then holds no crossing li1:
p1 joins P and Q along the lower p licon row (x-enclosed, under V's VPWR strap);
Y joins Q n and R p through a met1 strap (LEF OBS).
"""
from pavelint.stdcell import NLICON_Y, NPC_Y, PCON_Y, PLICON_HI, PLICON_LO, dedupe, frame, gnd_strap, mos_strip, poly_contact

LC = 170


def build(t):
    c = frame(t, "pv_aoi21_1", 4)
    p, ga1, v, ga2, q, gb1, r = mos_strip(c, t, "P G V.p.hi G Q G R", wp=790)
    li = lambda *a: c.box("li1", *a)
    gnd_strap(c, p)
    gnd_strap(c, r)
    li(v.x0 - 80, PLICON_HI[0], v.x1 + 80, t.height)                  # VPWR strap, x-enclosed
    # p1: P and Q p licons, bar along the lower row
    li(p.x0 - 80, PLICON_LO[0], q.x1 + 80, PLICON_LO[1])
    li(p.x0, PLICON_LO[0], p.x1, PLICON_HI[1] + 80)
    li(q.x0, PLICON_LO[0], q.x1, PLICON_HI[1] + 80)
    # Y: Q n -> met1 -> R p
    li(q.x0, NLICON_Y[0] - 80, q.x1, 650)                               # Q n (met1 landing)
    y = [li(r.x0, PLICON_LO[0] - 80, r.x1, PLICON_HI[1] + 80),
         li(r.x1, PLICON_HI[0] - 80, 1695, PLICON_HI[1] + 80)]
    c.box("mcon", q.x0, 440, q.x1, 440 + LC)
    c.box("mcon", r.x0, 1345, r.x1, 1345 + LC)
    c.box("met1", q.x0 - 30, 380, q.x1 + 30, 1575)
    c.box("met1", q.x0 - 30, 1285, r.x1 + 30, 1575)
    # pads
    a1 = poly_contact(c, p.x0, "low", (ga1.x0, ga1.x1), li_x=(145, p.x1))
    y0, y1 = PCON_Y["high"]
    c.box("poly", ga2.x0 - 60, y0 - 80, ga2.x1 + 60, y1 + 80)
    c.box("licon1", ga2.x0 - 10, y0, ga2.x1 + 10, y1)
    a2 = [li(v.x0, y0 - 80, ga2.x1 + 10, y1 + 80), li(v.x0, 765, v.x1, y0 - 80)]
    b1 = poly_contact(c, r.x0, "low", (gb1.x0, gb1.x1), li_x=(r.x0, 1695))
    c.box("npc", 0, NPC_Y[0], c.width, NPC_Y[1])
    c.pin("A1", a1, 230, 850, "INPUT")
    c.pin("A2", a2, 690, 850, "INPUT")
    c.pin("B1", b1, 1610, 850, "INPUT")
    c.pin("Y", y, 1610, 1870, "OUTPUT")
    return dedupe(c)
