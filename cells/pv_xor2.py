"""pv_xor2: X = A ^ B (10T: M = nor(A,B); X = aoi21(A, B, M)); 7 sites (3.22 x 2.38 = 7.66 um2).

Two diffusion strips (gate columns left to right):
  L3 A S A B L0 | K2 B K1 M K0
  n: M -A- G -A- n1 -B- X | M -B- G -M- X      (MN1 MN3 MN4 | MN2 MN5)
  p: p2 -A- V -A- p1 -B- M | V -B- p2 -M- X    (MP3 MP1 MP2 | MP4 MP5)
The two A gates share one poly bridge with its contact over the rail column S; the
two B gates share one poly bridge across the break (contact left of L0).
li1: M runs L3 -> upper gap track -> L0 p -> lower p row -> K2 strip -> gap -> M pad;
X joins K0 (strip jogged to the right edge) and L0 n through a met1 strap along the
bottom; p2 joins L3 p and K1 p through a met1 strap along the top (both LEF OBS).
"""
from pavelint.stdcell import NLICON_Y, PLICON_HI, PLICON_LO, dedupe, frame, gnd_strap, mos_strip, pwr_strap

LC = 170          # licon / mcon size
LOW = 845         # low-lane poly licon y0


def pcon(c, xl, poly_x):
    """Poly licon at x = xl in the low gap lane on a poly pad spanning poly_x (no li1)."""
    c.box("poly", poly_x[0], LOW - 80, poly_x[1], LOW + LC + 80)
    c.box("licon1", xl, LOW, xl + LC, LOW + LC)
    c.box("npc", 0, 745, c.width, 1220)


def mcon(c, x, y):
    c.box("mcon", x, y, x + LC, y + LC)


def build(t):
    c = frame(t, "pv_xor2", 7)
    cols = mos_strip(c, t, "L3.hi G S.hi G G L0 | K2.hi G K1.hi G K0")
    L3, A1, S, A2, B1, L0, _, K2, B2, K1, M, K0 = cols
    # rails
    gnd_strap(c, S)
    pwr_strap(c, t, S)
    gnd_strap(c, K1)
    pwr_strap(c, t, K2)
    # --- A: bridge A1..A2, contact over the rail column S
    pcon(c, S.x0, (A1.x0, A2.x1))
    a = c.box("li1", S.x0 - 80, 765, S.x1 + 80, LOW + LC)
    # --- B: bridge B1..B2 across the break, contact just right of B1
    bx = B1.x0 + 50
    pcon(c, bx, (B1.x0, B2.x1))
    b = c.box("li1", 1065, 765, bx + LC + 80, LOW + LC)
    # --- M: L3 n -> strip -> upper gap track -> L0 p -> p lo row -> K2 strip -> gap -> M pad
    c.box("li1", L3.x0, NLICON_Y[0] - 80, L3.x1, 1355)                 # L3 n licon + strip
    c.box("li1", L3.x0, 1185, L0.x1 + 80, 1355)                          # upper gap track
    c.box("li1", L0.x0 - 80, 1185, L0.x1 + 80, PLICON_HI[1])            # L0 p (both licons)
    c.box("li1", L0.x0 - 80, PLICON_LO[0], K2.x1 + 80, PLICON_LO[1])    # p lo row to K2
    c.box("li1", K2.x0, NLICON_Y[0] - 80, K2.x1, PLICON_LO[1])          # K2 strip
    mx = M.x0 - 10
    pcon(c, mx, (M.x0 - 60, M.x1 + 60))
    c.box("li1", K2.x0, LOW, mx + LC + 80, LOW + LC)                     # gap run to M pad
    # --- X: K0 n/p joined by a strip jogged right; L0 n via met1 along the bottom
    xs = c.width - 85 - LC - 10                                          # strip x0
    c.box("li1", K0.x0, NLICON_Y[0] - 80, xs + LC + 10, 610)
    c.box("li1", xs, NLICON_Y[0] - 80, xs + LC + 10, PLICON_HI[1] + 80)
    xp = c.box("li1", K0.x0, PLICON_LO[0] - 80, xs + LC + 10, PLICON_HI[1] + 80)
    c.box("li1", L0.x0 - 80, NLICON_Y[0], L0.x1 + 180, 580)               # L0 n + mcon landing
    m0 = L0.x1 + 10
    mcon(c, m0, 410)
    mcon(c, K0.x0, 410)
    c.box("met1", m0 - 60, 380, K0.x1 + 60, 610)
    # --- p2: L3 p hi and K1 p hi via met1 along the top
    c.box("li1", L3.x0, PLICON_HI[0] - 80, L3.x1, PLICON_HI[1] + 80)
    c.box("li1", K1.x0, PLICON_HI[0] - 80, K1.x1, PLICON_HI[1] + 80)
    mcon(c, L3.x0, PLICON_HI[0])
    mcon(c, K1.x0, PLICON_HI[0])
    c.box("met1", L3.x0 - 60, PLICON_HI[0] - 30, K1.x1 + 60, PLICON_HI[1] + 30)
    c.pin("A", a, 690, 850, "INPUT")
    c.pin("B", b, 1150, 850, "INPUT")
    c.pin("X", xp, 2990, 1530, "OUTPUT")
    return dedupe(c)
