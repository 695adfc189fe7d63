"""pv_aoi22_1: Y = !((A1 & A2) | (B1 & B2)); 5 sites (2.30 x 2.38 = 5.47 um2).

Columns left to right:  P  G(A1)  V.p.hi  G(A2)  Q@1.17  G(B2)  R.p.hi  G(B1)  S
  n: VGND -A1- n1 -A2- Y -B2- n2 -B1- VGND     (V and R have no n contact)
  p: p1 -A1- VPWR -A2- p1 -B2- Y -B1- p1
p1 joins P, Q and S along the lower p licon row (x-enclosed; it passes under V's VPWR
strap and R's Y licon, which use only the rail-side licon). Pads: A1 low lane over P,
A2 and B2 high lane centred on their gates (0.21 from the neighbour gates;
Q sits 0.06 right of its tightest place so that the two pads are 0.21 apart) with tabs
down to the y = 0.85 track over V and R, B1 low lane over S. The gap then holds no
crossing li1: Y goes from Q's n licon (li1 bar 0.605-1.275, which also carries the
pin at x 0.69) up through a met1 column at x 0.995-1.285 and along the top to R's
upper p licon (LEF OBS), clear of the A2/B2 access points.
"""
from pavelint.stdcell import centred_poly_pad, NLICON_Y, NPC_Y, PLICON_HI, PLICON_LO, dedupe, frame, gnd_strap, mos_strip, poly_contact, pwr_strap

LC = 170


def build(t):
    c = frame(t, "pv_aoi22_1", 5)
    p, ga1, v, ga2, q, gb2, r, gb1, s = mos_strip(c, t, "P G V.p.hi G Q@1170 G R.p.hi G S", wp=790)
    li = lambda *a: c.box("li1", *a)
    gnd_strap(c, p)
    gnd_strap(c, s)
    pwr_strap(c, t, v)
    # p1: P, Q, S p licons, bar along the lower row
    li(p.x0 - 80, PLICON_LO[0], s.x1 + 80, PLICON_LO[1])
    for k in (p, q, s):
        li(k.x0, PLICON_LO[0], k.x1, PLICON_HI[1] + 80)
    # Y: Q n bar (pin at 0.69, 0.51) -> mcon -> met1 up and along the top -> R upper p licon
    y = li(605, NLICON_Y[0], q.x1 + 80, 595)
    li(r.x0 - 80, PLICON_HI[0], r.x1 + 80, PLICON_HI[1])
    c.box("mcon", 1055, 410, 1225, 580)
    c.box("mcon", r.x0, PLICON_HI[0], r.x1, PLICON_HI[1])
    c.box("met1", 995, 380, 1285, PLICON_HI[1] + 30)
    c.box("met1", 995, PLICON_HI[0] - 30, r.x1 + 60, PLICON_HI[1] + 30)
    # pads
    a1 = poly_contact(c, p.x0, "low", (ga1.x0, ga1.x1), li_x=(145, p.x1))
    y0, y1 = centred_poly_pad(c, ga2)
    a2 = [li(v.x0, y0 - 80, ga2.x1 + 10, y1 + 80), li(v.x0, 765, v.x1, y0 - 80)]
    centred_poly_pad(c, gb2)
    b2 = [li(gb2.x0 - 10, y0 - 80, r.x1 + 80, y1 + 80), li(1525, 765, 1695, y0 - 80)]
    b1 = poly_contact(c, s.x0, "low", (gb1.x0, gb1.x1), li_x=(s.x0, s.x1 + 120))
    c.box("npc", 0, NPC_Y[0], c.width, NPC_Y[1])
    c.pin("A1", a1, 230, 850, "INPUT")
    c.pin("A2", a2, 690, 850, "INPUT")
    c.pin("B2", b2, 1610, 850, "INPUT")
    c.pin("B1", b1, 2070, 850, "INPUT")
    c.pin("Y", y, 690, 510, "OUTPUT")
    return dedupe(c)
