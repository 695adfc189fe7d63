"""pv_and2_1: X = A & B (NAND2 into an inverter, one diffusion strip); 5 sites (2.30 x 2.38 = 5.47 um2).

Columns left to right:  L.hi  G(A)  M.p  G(B)  S.hi  G(Y)  X
  n: Y -A- n1 -B- VGND -Y- X        p: VPWR -A- Y -B- VPWR -Y- X
S is shared by the NAND and the output inverter; it sits far enough right of B
for B's pad (low lane, over S's left part) to keep 0.21 from the inverter gate.
li1: Y = L n -> bar along the n licon row -> M strip -> bar along the lower p row
(under S's VPWR strap) -> down onto the inverter's pad (high lane, right of its gate).
"""
from pavelint.stdcell import NLICON_Y, PLICON_HI, PLICON_LO, dedupe, frame, gnd_strap, mos_strip, poly_contact, pwr_strap


def build(t):
    c = frame(t, "pv_and2_1", 5)
    l, ga, m, gb, s, gy, x = mos_strip(c, t, "L.hi G M.p G S.hi@1320 G X@2040", wp=790)
    pwr_strap(c, t, l)
    gnd_strap(c, s)
    pwr_strap(c, t, s)
    # internal node Y (nand output)
    c.box("li1", l.x0 - 80, NLICON_Y[0], m.x1, NLICON_Y[1])                 # L n -> M (x-enclosed: clears A pad)
    c.box("li1", m.x0, NLICON_Y[0] - 80, m.x1, PLICON_HI[1] + 80)          # M strip
    ypad = poly_contact(c, 1615, "high", (gy.x0, gy.x1))
    c.box("li1", m.x0, PLICON_LO[0] - 80, ypad.x1, PLICON_LO[0] + 90)     # lower p row bar
    c.box("li1", ypad.x0, ypad.y0, ypad.x1, PLICON_LO[0] + 90)            # down to the pad
    a = poly_contact(c, l.x0, "low", (ga.x0, ga.x1), li_x=(145, l.x1))
    b = poly_contact(c, 1025, "low", (gb.x0, gb.x1), li_x=(1025, 1235))
    xs = c.box("li1", x.x0, NLICON_Y[0] - 80, x.x1 + 30, PLICON_HI[1] + 80)
    c.pin("A", a, 230, 850, "INPUT")
    c.pin("B", b, 1150, 850, "INPUT")
    c.pin("X", xs, 2070, 1190, "OUTPUT")
    return dedupe(c)
