"""pv_ha: S = A ^ B, CO = A & B (14T: N = nand, CO = !N, M = nor, S = nor(CO, M));
10 sites (4.60 x 2.38 = 10.95 um2).

Two diffusion strips (gate columns left to right):
  c0 B c1 A c2 A c3 B c4 | d0 N d1 CO d2 M d3
  n: N -B- n1 -A- G -A- M -B- G | CO -N- G -CO- S -M- G   (MN2 MN1 MN4 MN5 | MN3 MN6 MN7)
  p: V -B- N -A- V -A- p1 -B- M | CO -N- V -CO- p2 -M- S  (MP2 MP1 MP4 MP5 | MP3 MP6 MP7)
The two A gates share one poly bridge with its contact over the rail column c2.
li1: N from c0 n / c1 p along the lower p row, down a strip in the break and through
the gap to the N pad; CO along the lower p row of d0 to the CO pad (contact reached
up its gate column). met1 (LEF OBS): B pads joined along the top; M from c3 n through
the break to c4 p and along the top to the M pad; CO jumper d0 n -> d0 p; S from d2 n
along the bottom to d3 p.
"""
from pavelint.stdcell import NLICON_Y, PLICON_HI, PLICON_LO, dedupe, frame, gnd_strap, pwr_strap

LC = 170          # licon / mcon size
LOW = 845         # low-lane poly licon y0


def pcon(c, xl, poly_x, y0=LOW):
    """Poly licon at x = xl, y = y0 (a gap lane) on a poly pad spanning poly_x (no li1)."""
    c.box("poly", poly_x[0], y0 - 80, poly_x[1], y0 + LC + 80)
    c.box("licon1", xl, y0, xl + LC, y0 + LC)
    c.box("npc", 0, 745, c.width, 1220)


def mcon(c, x, y):
    c.box("mcon", x, y, x + LC, y + LC)


class Col:
    def __init__(self, x0, x1):
        self.x0, self.x1 = x0, x1


def strip(c, t, items):
    """One diffusion strip from explicit columns: ("c", x0, n, p) with p in
    (None, "lo", "hi", "both") or ("g", x0); returns a Col per column."""
    out = [Col(it[1], it[1] + (LC if it[0] == "c" else t.l)) for it in items]
    x0, x1 = out[0].x0 - 40, out[-1].x1 + 40
    c.box("diff", x0, t.ndiff_y[0], x1, t.ndiff_y[1])
    c.box("diff", x0, t.pdiff_y[0], x1, t.pdiff_y[0] + 640)
    for it, k in zip(items, out):
        if it[0] == "g":
            c.box("poly", k.x0, t.ndiff_y[0] - 130, k.x1, t.pdiff_y[0] + 640 + 130)
            continue
        if it[2]:
            c.box("licon1", k.x0, NLICON_Y[0], k.x1, NLICON_Y[1])
        if it[3] in ("lo", "both"):
            c.box("licon1", k.x0, PLICON_LO[0], k.x1, PLICON_LO[1])
        if it[3] in ("hi", "both"):
            c.box("licon1", k.x0, PLICON_HI[0], k.x1, PLICON_HI[1])
    return out


def build(t):
    c = frame(t, "pv_ha", 10)
    W = c.width
    c0, B1, c1, A1, c2, A2, c3, B2, c4 = strip(c, t, [
        ("c", 185, True, "hi"), ("g", 405), ("c", 605, False, "lo"), ("g", 825),
        ("c", 1025, True, "hi"), ("g", 1245), ("c", 1445, True, None), ("g", 1665),
        ("c", 1865, True, "hi")])
    d0, N, d1, CO, d2, M, d3 = strip(c, t, [
        ("c", 2525, True, "lo"), ("g", 2745), ("c", 2955, True, "hi"), ("g", 3455),
        ("c", 3715, True, None), ("g", 3935), ("c", 4165, True, "both")])
    # rails
    pwr_strap(c, t, c0)
    gnd_strap(c, c2)
    pwr_strap(c, t, c2)
    gnd_strap(c, c4)
    c.box("li1", d1.x0, 0, d1.x1, NLICON_Y[1] + 80)                      # d1 n -> VGND
    pwr_strap(c, t, d1)
    c.box("li1", d3.x0, 0, d3.x1, NLICON_Y[1] + 80)                      # d3 n -> VGND
    # --- A: bridge A1..A2, contact over c2
    pcon(c, c2.x0, (A1.x0, A2.x1))
    a = c.box("li1", c2.x0 - 80, 765, c2.x1 + 80, LOW + LC)
    # --- B: B1 pad over c0 (li up the c0 column to a met1 landing), B2 pad centred
    pcon(c, c0.x0, (c0.x0 - 50, B1.x1))
    b = c.box("li1", c0.x0 - 80, 765, c0.x1 + 80, LOW + LC)
    c.box("li1", c0.x0, 765, c0.x1, 1595)
    pcon(c, B2.x0 - 10, (B2.x0 - 60, B2.x1 + 60))
    c.box("li1", B2.x0 - 90, LOW, B2.x1 + 90, LOW + LC)
    mcon(c, c0.x0, 1395)
    mcon(c, B2.x0 - 10, LOW)
    c.box("met1", c0.x0 - 30, 1335, c0.x1 + 30, PLICON_HI[1] + 30)
    c.box("met1", c0.x0 - 60, PLICON_HI[0] - 30, B2.x1 + 40, PLICON_HI[1] + 30)
    c.box("met1", B2.x0 - 40, LOW - 60, B2.x1 + 40, PLICON_HI[1] + 30)
    # --- N: c0 n -> c1 column -> c1 p lo -> lower p row -> strip in the break -> gap -> N pad
    c.box("li1", c0.x0 - 80, NLICON_Y[0], c1.x1, NLICON_Y[1])
    c.box("li1", c1.x0, NLICON_Y[0], c1.x1, PLICON_LO[1])
    c.box("li1", c1.x0 - 80, PLICON_LO[0], c1.x1 + 80, PLICON_LO[1])
    ns = B2.x1 + 90 + 170
    c.box("li1", c1.x0 - 80, PLICON_LO[0], ns + LC, PLICON_LO[1])
    c.box("li1", ns, LOW, ns + LC, PLICON_LO[1])
    pcon(c, N.x0 - 10, (N.x0 - 60, N.x1 + 60))
    c.box("li1", ns, LOW, N.x1 + 10, LOW + LC)
    c.box("li1", N.x0 - 90, LOW, N.x1 + 90, LOW + LC)
    # --- M: c3 n -> met1 bottom -> break vertical -> c4 p hi -> top -> M pad
    c.box("li1", c3.x0, NLICON_Y[0] - 80, c3.x1, NLICON_Y[1] + 80)
    mcon(c, c3.x0, 410)
    c.box("li1", c4.x0 - 80, PLICON_HI[0], c4.x1 + 260, PLICON_HI[1])
    mcon(c, c4.x1 + 90, PLICON_HI[0])
    pcon(c, M.x0 - 10, (M.x0 - 60, M.x1 + 60))
    c.box("li1", M.x0 - 150, LOW - 80, M.x1 + 10, LOW + LC + 80)
    mx = M.x0 - 135
    mcon(c, mx, LOW)
    c.box("met1", c3.x0 - 60, 380, c4.x1 + 290, 610)
    c.box("met1", c4.x1 + 30, 380, c4.x1 + 290, PLICON_HI[1] + 30)
    c.box("met1", c4.x1 + 30, PLICON_HI[0] - 30, mx + LC + 30, PLICON_HI[1] + 30)
    c.box("met1", mx - 30, LOW - 60, mx + LC + 30, PLICON_HI[1] + 30)
    # --- CO: d0 n <-> d0 p by a met1 jumper; d0 p -> lower p row -> CO column -> CO pad
    c.box("li1", d0.x0 - 80, NLICON_Y[0], d0.x1 + 80, 580)
    c.box("li1", d0.x0, PLICON_LO[0] - 80, d0.x1, PLICON_LO[1] + 80)
    mcon(c, d0.x0, 410)
    mcon(c, d0.x0, 1355)
    c.box("met1", d0.x0 - 60, 380, d0.x1 + 60, 610)
    c.box("met1", d0.x0 - 30, 380, d0.x1 + 30, 1585)
    c.box("li1", d0.x0, PLICON_LO[0], CO.x1 + 10, PLICON_LO[1])
    pcon(c, CO.x0 - 10, (CO.x0 - 60, CO.x1 + 60))
    c.box("li1", CO.x0 - 10, LOW - 80, CO.x1 + 10, PLICON_LO[1])
    co = c.box("li1", 3365, 1105, CO.x1 + 10, PLICON_LO[1])                    # pin reach to the 3450 track
    # --- S: d2 n -> met1 bottom -> vertical -> d3 p (li extended right)
    c.box("li1", d2.x0 - 80, NLICON_Y[0], d2.x1 + 80, 580)
    mcon(c, d2.x0, 410)
    s = c.box("li1", d3.x0, PLICON_LO[0] - 80, 4495, PLICON_HI[1] + 80)
    mcon(c, 4325, 1355)
    c.box("met1", d2.x0 - 60, 380, 4525, 610)
    c.box("met1", 4295, 380, 4525, 1585)
    c.pin("A", a, 1150, 850, "INPUT")
    c.pin("B", b, 230, 850, "INPUT")
    c.pin("CO", co, 3450, 1190, "OUTPUT")
    c.pin("S", s, 4370, 1870, "OUTPUT")
    return dedupe(c)
