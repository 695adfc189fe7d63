"""pv_nor3_1: Y = !(A | B | C); 4 sites (1.84 x 2.38 = 4.38 um2).

Columns left to right:  S  G(A)  M.n  G(B)  N.n  G(C)  R.hi
  n: VGND -A- Y -B- VGND -C- Y       (parallel; S and N are VGND, M and R are Y)
  p: Y -A- p1 -B- p2 -C- VPWR        (series; M and N have no p contact)
li1: S p (Y) and a bar along the p licon rows to the M column (no p contact there).
Y joins M n and R n through a met1 bar along the bottom (over N's VGND strap) and
climbs to the p bar in met1 over the M column (LEF OBS). Pads: A low lane over S,
B high lane centred on its gate widened right to the x=1.15 track, C high lane over R.
"""
from pavelint.stdcell import NLICON_Y, NPC_Y, PCON_Y, PLICON_HI, PLICON_LO, dedupe, frame, gnd_strap, mos_strip, poly_contact, pwr_strap

LC = 170


def build(t):
    c = frame(t, "pv_nor3_1", 4)
    s, ga, m, gb, n, gc, r = mos_strip(c, t, "S G M.n G N.n G R.hi", wp=790)
    li = lambda *a: c.box("li1", *a)
    gnd_strap(c, s)
    gnd_strap(c, n)
    pwr_strap(c, t, r)
    # Y, p side: S p licons and a bar to the M column
    y = [li(145, PLICON_LO[0] - 80, s.x1, PLICON_HI[1] + 80),
         li(145, PLICON_LO[0], m.x1 + 80, PLICON_LO[1])]
    # Y, n side: M n and R n, joined in met1 along the bottom; up over M in met1
    li(m.x0, NLICON_Y[0] - 80, m.x1, NLICON_Y[1] + 80)
    li(r.x0, NLICON_Y[0] - 80, r.x1, NLICON_Y[1] + 80)
    c.box("mcon", m.x0, 410, m.x1, 410 + LC)
    c.box("mcon", r.x0, 410, r.x1, 410 + LC)
    c.box("met1", m.x0 - 60, 380, r.x1 + 60, 610)
    c.box("mcon", m.x0, PLICON_LO[0], m.x1, PLICON_LO[1])
    c.box("met1", m.x0 - 30, 380, m.x1 + 30, PLICON_LO[1] + 60)
    # pads
    a = poly_contact(c, s.x0, "low", (ga.x0, ga.x1), li_x=(145, s.x1))
    y0, y1 = PCON_Y["high"]
    c.box("poly", gb.x0 - 60, y0 - 80, gb.x1 + 60, y1 + 80)
    c.box("licon1", gb.x0 - 10, y0, gb.x1 + 10, y1)
    b = [li(gb.x0 - 10, y0 - 80, 1235, y1 + 80), li(1065, y1 + 80, 1235, 1275)]
    cp = poly_contact(c, r.x0, "high", (gc.x0, gc.x1), li_x=(r.x0, 1695))
    c2 = li(r.x0, cp.y0, 1695, 1275)
    c.box("npc", 0, NPC_Y[0], c.width, NPC_Y[1])
    c.pin("A", a, 230, 850, "INPUT")
    c.pin("B", b, 1150, 1190, "INPUT")
    c.pin("C", c2, 1610, 1190, "INPUT")
    c.pin("Y", y, 230, 1870, "OUTPUT")
    return dedupe(c)
