"""pv_nand3_1: Y = !(A & B & C); 4 sites (1.84 x 2.38 = 4.38 um2).

Columns left to right:  S  G(A)  M.p.hi  G(B)  N.p  G(C)  R.hi
  n: VGND -A- n1 -B- n2 -C- Y        (series; M and N have no n contact)
  p: Y -A- VPWR -B- Y -C- VPWR       (parallel; S and N are Y, M and R are VPWR)
li1: S p and N p joined along the lower p licon row (x-enclosed, under M's VPWR
strap); N and R joined along the n licon row (R n is Y, N has no n contact).
Y crosses the gap in met1 over the N column (LEF OBS), mcon on the n bar and on
the lower p bar. Pads: A low lane over S, B high lane centred on its gate (0.21
from both neighbour gates) with a tab down to the x=0.69 y=0.85 crossing, C high lane over R.
"""
from pavelint.stdcell import NLICON_Y, NPC_Y, PCON_Y, PLICON_HI, PLICON_LO, dedupe, frame, gnd_strap, mos_strip, poly_contact, pwr_strap

LC = 170


def build(t):
    c = frame(t, "pv_nand3_1", 4)
    s, ga, m, gb, n, gc, r = mos_strip(c, t, "S G M.p.hi G N.p G R.hi")
    li = lambda *a: c.box("li1", *a)
    gnd_strap(c, s)
    pwr_strap(c, t, m)
    pwr_strap(c, t, r)
    # Y, p side: S and N p licons, bar along the lower row
    y = [li(145, PLICON_LO[0] - 80, s.x1, PLICON_HI[1] + 80),
         li(145, PLICON_LO[0], n.x1 + 80, PLICON_LO[1]),
         li(n.x0, PLICON_LO[0], n.x1, PLICON_HI[1] + 80)]
    # Y, n side: bar from the N column to R n licon
    li(n.x0, NLICON_Y[0] - 80, r.x1 + 80, NLICON_Y[1] + 80)
    c.box("mcon", n.x0, 440, n.x1, 440 + LC)
    c.box("mcon", n.x0, PLICON_LO[0], n.x1, PLICON_LO[1])
    c.box("met1", n.x0 - 30, 380, n.x1 + 30, PLICON_LO[1] + 60)
    # pads
    a = poly_contact(c, s.x0, "low", (ga.x0, ga.x1), li_x=(145, s.x1))
    y0, y1 = PCON_Y["high"]
    c.box("poly", gb.x0 - 60, y0 - 80, gb.x1 + 60, y1 + 80)
    c.box("licon1", gb.x0 - 10, y0, gb.x1 + 10, y1)
    b = [li(m.x0, y0 - 80, gb.x1 + 10, y1 + 80), li(m.x0, 765, m.x1, y0 - 80)]
    cp = poly_contact(c, r.x0, "high", (gc.x0, gc.x1), li_x=(r.x0, 1695))
    c2 = li(r.x0, cp.y0, 1695, 1275)
    c.box("npc", 0, NPC_Y[0], c.width, NPC_Y[1])
    c.pin("A", a, 230, 850, "INPUT")
    c.pin("B", b, 690, 850, "INPUT")
    c.pin("C", c2, 1610, 1190, "INPUT")
    c.pin("Y", y, 230, 1530, "OUTPUT")
    return dedupe(c)
