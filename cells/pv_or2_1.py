"""pv_or2_1: X = A | B (NOR2 into an inverter, one diffusion strip); 5 sites (2.30 x 2.38 = 5.47 um2).

Columns left to right:  L  G(A)  M.n  G(B)  S.hi  G(Y)  X
  n: VGND -A- Y -B- VGND -Y- X        p: Y -A- p1 -B- VPWR -Y- X
S is shared by the NOR and the output inverter; it sits far enough right of B
for B's pad (low lane, over S's left part) to keep 0.21 from the inverter gate.
li1: Y = L p -> bar along the upper p row -> M strip -> bar across the top of the
gap (above B's pad, under S's VPWR strap) -> the inverter's pad (high lane).
"""
from pavelint.stdcell import NLICON_Y, PLICON_HI, PLICON_LO, dedupe, frame, gnd_strap, mos_strip, poly_contact, pwr_strap


def build(t):
    c = frame(t, "pv_or2_1", 5)
    l, ga, m, gb, s, gy, x = mos_strip(c, t, "L G M.n G S.hi@1320 G X@2040", wp=790)
    gnd_strap(c, l)
    gnd_strap(c, s)
    pwr_strap(c, t, s)
    # internal node Y (nor output)
    c.box("li1", l.x0, PLICON_LO[0] - 80, l.x1, PLICON_HI[1] + 80)          # L p licons
    c.box("li1", l.x0, PLICON_HI[0] - 80, m.x1, PLICON_HI[1] + 80)          # upper p row -> M
    c.box("li1", m.x0, NLICON_Y[0] - 80, m.x1, PLICON_HI[1] + 80)           # M strip
    ypad = poly_contact(c, 1615, "high", (gy.x0, gy.x1))
    c.box("li1", m.x0, 1265, ypad.x1, 1435)                                 # bar over the gap
    c.box("li1", ypad.x0, ypad.y0, ypad.x1, 1435)
    a = poly_contact(c, l.x0, "low", (ga.x0, ga.x1), li_x=(145, l.x1))
    b = poly_contact(c, 1025, "low", (gb.x0, gb.x1), li_x=(1025, 1235))
    xs = c.box("li1", x.x0, NLICON_Y[0] - 80, x.x1 + 30, PLICON_HI[1] + 80)
    c.pin("A", a, 230, 850, "INPUT")
    c.pin("B", b, 1150, 850, "INPUT")
    c.pin("X", xs, 2070, 1190, "OUTPUT")
    return dedupe(c)
