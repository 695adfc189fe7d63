"""pv_oai22_1: Y = !((A1 | A2) & (B1 | B2)); 6 sites (2.76 x 2.38 = 6.57 um2).

Columns left to right:  P.hi  G(A1)  V.n  G(A2)  Q.hi@1.17  G(B2)  R.n@2.07  G(B1)  S.hi
  n: n1 -A1- VGND -A2- n1 -B2- Y -B1- n1      (V and R have no p contact)
  p: VPWR -A1- p1 -A2- Y -B2- p2 -B1- VPWR
n1 joins P, Q and S n licons through a met1 strap along the bottom (over V's VGND strap
and R's Y strip; LEF OBS). Y is li1 only: R's n licon, a strip up R through the gap and
a bar along the upper p licon row to Q's (rail-side) p licon.
Why 6 sites and not 5: with five contact columns and four gates of four different
inputs, the inner gates need pads centred on the gate, which leaves the columns beside
them no li1 in the gap; R's n licon (Y) then sits between two n1 licons on the single
n licon row with no way up, so n1 and Y would both need met1 and cross. R is moved
right (its strip 0.17 clear of B2's pad) so that Y crosses the gap in li1.
Pads: A1 high lane over P, A2 and B2 high lane centred on their gates (Q sits 0.06
right of its tightest place so that these two pads are 0.21 apart), B1 high lane
over S; all input pins on the y = 1.19 track (clear of the n1 met1).
"""
from pavelint.stdcell import centred_poly_pad, NLICON_Y, NPC_Y, PCON_Y, PLICON_HI, dedupe, frame, gnd_strap, mos_strip, poly_contact, pwr_strap

LC = 170


def build(t):
    c = frame(t, "pv_oai22_1", 6)
    p, ga1, v, ga2, q, gb2, r, gb1, s = mos_strip(c, t, "P.hi G V.n G Q.hi@1170 G R.n@2070 G S.hi", wp=790)
    li = lambda *a: c.box("li1", *a)
    pwr_strap(c, t, p)
    pwr_strap(c, t, s)
    gnd_strap(c, v)
    # n1: P, Q, S n licons, met1 along the bottom
    for k in (p, q, s):
        li(k.x0, NLICON_Y[0] - 80, k.x1, NLICON_Y[1] + 80)
        c.box("mcon", k.x0, 410, k.x1, 410 + LC)
    c.box("met1", p.x0 - 60, 380, s.x1 + 60, 610)
    # Y: R strip from its n licon up to the upper p row, bar to Q's p licon
    y = [li(r.x0, NLICON_Y[0] - 80, r.x1, PLICON_HI[1]),
         li(q.x0 - 80, PLICON_HI[0], r.x1, PLICON_HI[1])]
    # pads
    y0, y1 = PCON_Y["high"]
    poly_contact(c, p.x0, "high", (ga1.x0, ga1.x1), li_x=(145, p.x1))
    a1 = li(145, y0 - 80, p.x1, 1275)
    centred_poly_pad(c, ga2)
    a2 = [li(v.x0, y0 - 80, ga2.x1 + 10, y1 + 80), li(v.x0, y1 + 80, v.x1, 1275)]
    centred_poly_pad(c, gb2)
    b2 = li(gb2.x0 - 10, y0 - 80, 1695, 1275)
    poly_contact(c, s.x0, "high", (gb1.x0, gb1.x1), li_x=(s.x0, 2615))
    b1 = li(s.x0, y0 - 80, 2615, 1275)
    c.box("npc", 0, NPC_Y[0], c.width, NPC_Y[1])
    c.pin("A1", a1, 230, 1190, "INPUT")
    c.pin("A2", a2, 690, 1190, "INPUT")
    c.pin("B2", b2, 1610, 1190, "INPUT")
    c.pin("B1", b1, 2530, 1190, "INPUT")
    c.pin("Y", y, 2070, 1190, "OUTPUT")
    return dedupe(c)
