"""pv_xnor2: Y = !(A ^ B) (10T: N = nand(A,B); Y = oai21(A, B, N)); 7 sites (3.22 x 2.38 = 7.66 um2).

Two diffusion strips (gate columns left to right):
  L3 A S A B L0 | K2 B K1 N K0
  n: n2 -A- G -A- n1 -B- N | G -B- n2 -N- Y      (MN3 MN1 MN2 | MN4 MN5)
  p: N -A- V -A- p1 -B- Y  | N -B- V -N- Y       (MP1 MP3 MP4 | MP2 MP5)
The two A gates share one poly bridge with its contact over the rail column S; the
two B gates share one poly bridge across the break (contact left of L0).
li1: Y runs L0 p -> lower p row -> K0 (strip jogged to the right edge); N runs
L0 n -> strip in the break -> gap -> N pad. met1 (LEF OBS): N joins L3 p and K2 p
to that gap run along the top; n2 joins L3 n and K1 n along the bottom.
"""
from pavelint.stdcell import NLICON_Y, PLICON_HI, PLICON_LO, dedupe, frame, gnd_strap, mos_strip, pwr_strap

LC = 170          # licon / mcon size
LOW = 845         # low-lane poly licon y0


def pcon(c, xl, poly_x, y0=LOW):
    """Poly licon at x = xl, y = y0 (a gap lane) on a poly pad spanning poly_x (no li1)."""
    c.box("poly", poly_x[0], y0 - 80, poly_x[1], y0 + LC + 80)
    c.box("licon1", xl, y0, xl + LC, y0 + LC)
    c.box("npc", 0, 745, c.width, 1220)


def mcon(c, x, y):
    c.box("mcon", x, y, x + LC, y + LC)


def build(t):
    c = frame(t, "pv_xnor2", 7)
    cols = mos_strip(c, t, "L3.hi G S.hi G G L0@1490 | K2.hi G K1.hi G K0@2930", wp=790)
    L3, A1, S, A2, B1, L0, _, K2, B2, K1, N, K0 = cols
    W = c.width
    # rails
    gnd_strap(c, S)
    pwr_strap(c, t, S)
    c.box("li1", K2.x0, 0, K2.x1, NLICON_Y[1] + 80)                       # K2 n -> VGND
    pwr_strap(c, t, K1)
    # --- A: bridge A1..A2, contact over the rail column S; pin li up to y 1275
    pcon(c, S.x0, (A1.x0, A2.x1))
    c.box("li1", S.x0 - 80, 765, S.x1 + 80, LOW + LC)
    a = c.box("li1", S.x0, 765, S.x1, 1275)
    # --- B: bridge B1..B2 across the break, contact just right of B1; pin li up to 1275
    bx = B1.x0 + 50
    pcon(c, bx, (B1.x0, B2.x1))
    c.box("li1", bx, 765, bx + LC, LOW + LC + 80)
    b = c.box("li1", 1065, 765, bx, 1275)
    # --- Y: L0 p -> p lo row -> K0 p; K0 n/p joined by a strip jogged to the right edge
    c.box("li1", L0.x0, PLICON_LO[0] - 80, L0.x1, PLICON_HI[1] + 80)   # L0 p (both licons)
    c.box("li1", L0.x0, 1345, K0.x1, 1515)                               # p row (dips below K2 p hi li)
    xs = W - 85 - LC                                                      # strip x0
    c.box("li1", K0.x0 - 80, NLICON_Y[0], W - 85, NLICON_Y[1])
    c.box("li1", xs, NLICON_Y[0], W - 85, PLICON_HI[1] + 80)
    c.box("li1", K0.x0, PLICON_LO[0] - 80, K0.x1, PLICON_HI[1] + 80)
    y = c.box("li1", K0.x0, PLICON_LO[0], W - 85, PLICON_HI[1])
    # --- N: L0 n -> strip in the break -> gap run -> N pad (y-enclosed licon)
    ns = bx + LC + 170                                                    # strip x0 (170 from B pad li)
    c.box("li1", L0.x0 - 80, NLICON_Y[0], ns + LC, NLICON_Y[1])
    c.box("li1", ns, NLICON_Y[0], ns + LC, LOW + LC)
    nx = N.x0 - 10
    pcon(c, nx, (N.x0 - 60, N.x1 + 60))
    c.box("li1", ns, LOW, nx + LC, LOW + LC)
    c.box("li1", nx, LOW - 80, nx + LC, LOW + LC + 80)
    # N met1: gap run (mcon over K2) up to K2 p hi and along the top to L3 p hi
    c.box("li1", K2.x0, PLICON_HI[0] - 80, K2.x1, PLICON_HI[1] + 80)
    c.box("li1", L3.x0, PLICON_HI[0] - 80, L3.x1, PLICON_HI[1] + 80)
    mcon(c, K2.x0, LOW)
    mcon(c, K2.x0, PLICON_HI[0])
    mcon(c, L3.x0, PLICON_HI[0])
    c.box("met1", K2.x0 - 30, LOW - 60, K2.x1 + 30, PLICON_HI[1] + 30)
    c.box("met1", L3.x0 - 60, PLICON_HI[0] - 30, K2.x1 + 60, PLICON_HI[1] + 30)
    # --- n2: L3 n and K1 n via met1 along the bottom
    c.box("li1", L3.x0, NLICON_Y[0] - 80, L3.x1, 610)
    c.box("li1", K1.x0 - 80, NLICON_Y[0], K1.x1 + 80, 580)
    mcon(c, L3.x0, 410)
    mcon(c, K1.x0, 410)
    c.box("met1", L3.x0 - 60, 380, K1.x1 + 60, 610)
    c.pin("A", a, 690, 1190, "INPUT")
    c.pin("B", b, 1150, 1190, "INPUT")
    c.pin("Y", y, 2990, 1530, "OUTPUT")
    return dedupe(c)
