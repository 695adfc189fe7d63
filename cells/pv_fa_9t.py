"""pv_fa_9t: pass-transistor full adder (10T, see pv_fa_9t.cdl). 11 sites (5.06 x 2.38 = 12.04 um2).

Columns, left to right (four diffusion segments; n/p nets per contact column):
  k0 CI/VPWR  G(B)  k1 XN/-  G(CI)  k2 B/XN  |  k3 A/B  G(X)  k4 CO  |  k7 X  G(XN)  k8 VGND/VPWR
  |  k6 XN/X  G(A)  k5 S
Routing: CI in li1 (left edge, upper gap track); B pad -> met1 -> break 1 (li1 to k2 n and k3 p);
XN: met1 (k1 n, k2 p, on to the G(XN) pad; li1 from that pad to k6 n); X: G(X) poly runs
under the CO strip to a pad in break 2 on the X strip, p-level li1 from k7 to k6 p;
A: met1 along the bottom from k3 n to the G(A) pad.
"""
from pavelint.stdcell import NLICON_Y, NPC_Y, PCON_Y, PLICON_HI, PLICON_LO, frame

L = 150      # gate length
W = 170      # licon / contact column
NY = (235, 655)
PY = (1355, 1995)


def _seg(c, cols):
    """cols: ('c', x0, n, p) with p in '', 'lo', 'hi', 'both'; ('g', x0). Diff spans the segment."""
    x0 = cols[0][1] - 40
    x1 = cols[-1][1] + (W if cols[-1][0] == "c" else L) + 40
    c.box("diff", x0, NY[0], x1, NY[1])
    c.box("diff", x0, PY[0], x1, PY[1])
    for col in cols:
        if col[0] == "g":
            c.box("poly", col[1], NY[0] - 130, col[1] + L, PY[1] + 130)
            continue
        _, x, n, p = col
        if n:
            c.box("licon1", x, NLICON_Y[0], x + W, NLICON_Y[1])
        if p in ("lo", "both"):
            c.box("licon1", x, PLICON_LO[0], x + W, PLICON_LO[1])
        if p in ("hi", "both"):
            c.box("licon1", x, PLICON_HI[0], x + W, PLICON_HI[1])


def _pad(c, xl, lane="low", poly_x=None):
    """Poly licon at x xl..xl+170 in a gap lane; poly pad spans poly_x (x0, x1) if given."""
    y0, y1 = PCON_Y[lane]
    px0, px1 = poly_x or (xl - 50, xl + W + 50)
    c.box("poly", min(px0, xl - 50), y0 - 80, max(px1, xl + W + 50), y1 + 80)
    c.box("licon1", xl, y0, xl + W, y1)


def _via(c, x, y, ex=60, ey=30):
    """mcon at (x, y) lower-left with met1 landing (enclosure ex along x, ey along y)."""
    c.box("mcon", x, y, x + W, y + W)
    return c.box("met1", x - ex, y - ey, x + W + ex, y + W + ey)


def build(t):
    c = frame(t, "pv_fa_9t", 11)
    li = lambda *a: c.box("li1", *a)
    k0, gB, k1, gCI, k2 = 275, 495, 695, 915, 1115
    k3, gX, k4 = 1985, 2205, 2405
    k7, gXN, k8 = 2955, 3175, 3375
    k6, gA, k5 = 3925, 4295, 4625
    _seg(c, [("c", k0, True, "hi"), ("g", gB), ("c", k1, True, ""), ("g", gCI), ("c", k2, True, "hi")])
    _seg(c, [("c", k3, True, "both"), ("g", gX), ("c", k4, True, "both")])
    _seg(c, [("c", k7, True, "both"), ("g", gXN), ("c", k8, True, "hi")])
    _seg(c, [("c", k6, True, "lo"), ("g", gA), ("c", k5, True, "both")])
    c.box("npc", 0, NPC_Y[0], c.width, NPC_Y[1])
    H = t.height
    # rails: k0 p VPWR; k8 n VGND and p VPWR
    li(k0 - 80, PLICON_HI[0], k0 + W + 80, H)   # x-enclosed: keeps 1685..1765 free for the CI track
    li(k8 - 80, 0, k8 + W + 80, NLICON_Y[1])
    li(k8 - 80, PLICON_HI[0], k8 + W + 80, H)

    # ---- CI: k0 n, left-edge li1, upper gap track, G(CI) pad (all li1) ----
    _pad(c, gCI - 10, "high", (gCI - 60, gCI + L + 60))
    ci = [li(85, 280, k0 + W, 610), li(85, 280, 255, 1540), li(85, 1370, gCI + L + 10, 1540),
          li(gCI - 10, 870, gCI + L + 10, 1540)]
    # ---- B: G(B) pad -> met1 -> li1 in break 1 -> k2 n and k3 p ----
    _pad(c, gB - 70, "high", (gB - 120, gB + L))   # shifted left: 210 from the G(CI) pad
    li(gB - 70, 870, gB + 100, 1200)
    bx = 1245
    _via(c, gB - 70, 900, 30, 60)
    _via(c, bx, 900, 30, 60)
    c.box("met1", gB - 100, 840, bx + W + 30, 1130)
    li(k2, 280, bx + W, 610)                 # k2 n, out into the break
    li(bx, 280, bx + W, 1080)                # up to the met1 landing
    li(bx, 900, k3 + W, 1080)                # across to k3
    bpin = li(k3, 900, k3 + W, 2015)         # k3 strip (p licons, pin)
    # ---- XN: k1 n and k2 p -> met1 -> G(XN) pad; li1 from the pad to k6 n ----
    li(k1, 280, k1 + W, 610)
    _via(c, k1, 410, 60, 30)
    vx = 1525
    li(k2 - 80, PLICON_HI[0], vx + W, PLICON_HI[1])      # k2 p out into the break (x-enclosed)
    _via(c, vx, PLICON_HI[0], 30, 60)
    c.box("met1", k1 - 60, 380, 1725, 610)                  # bottom track k1 -> break
    c.box("met1", 1585, 380, 1725, PLICON_HI[1] + 60)       # vertical in the break (140 wide)
    xl = gXN + 120
    _pad(c, xl, "low", (gXN, xl + W + 50))
    li(xl, 765, k6 - 130 + W, 1095)                           # XN pad, out to break 3
    li(k6 - 130, 360, k6 - 130 + W, 1095)                     # down to n level
    li(k6 - 80, 360, k6 + W + 80, 530)                        # k6 n (x-enclosed)
    _via(c, xl, 925, 60, 30)
    c.box("met1", 1585, 895, xl + W + 60, 1125)
    # ---- X: G(X) pad in break 2 on the X strip; k7 -> k6 p at p level ----
    xp = k4 + W + 170
    _pad(c, xp, "low", (gX, xp + W + 50))
    li(xp, 765, k7 + W, 1095)
    li(k7, 280, k7 + W, 2015)
    li(k7, 1345, k6 + W, 1515)
    li(k6, 1335, k6 + W, 1665)
    # ---- A: k3 n -> met1 bottom track -> G(A) pad ----
    li(k3, 280, k3 + W, 610)
    _via(c, k3, 440, 30, 60)
    _pad(c, gA - 10, "low", (gA - 60, gA + L + 60))
    apin = li(gA - 10, 700, gA + L + 10, 1275)
    _via(c, gA - 10, 705, 60, 30)
    c.box("met1", k3 - 30, 380, gA + L + 70, 610)
    c.box("met1", gA - 70, 380, gA + L + 70, 905)
    # ---- outputs ----
    co = [li(k4, 280, k4 + W, 2015), li(k4, 1785, 2615, 1955)]
    s = [li(k5, 280, k5 + W, 2015), li(k5, 1785, 4915, 1955)]
    c.pin("A", apin, 4370, 1190, "INPUT")
    c.pin("B", bpin, 2070, 1870, "INPUT")
    c.pin("CI", ci, 230, 510, "INPUT")
    c.pin("S", s, 4830, 1870, "OUTPUT")
    c.pin("CO", co, 2530, 1870, "OUTPUT")
    return c
