"""pv_eta_xor: Y = (A ^ B) | CTL (see pv_eta_xor.cdl). 13 sites (5.98 x 2.38 = 14.23 um2).

Columns, left to right (n/p nets per contact column; | = diffusion break):
  i1 VGND/VPWR  G(CTL)  i0 CTLB  |  e0 -/p0  Gp(CTL)  d0 n0/VPWR  G(CTLB)  d1 Y  ~n break~
  d1' n0/-  G(M)  d2 VGND/p2  G(A)  d3 -/p0  G(B)  d4 n0/p2  |  q0 VGND/M  G(B)  q1 M/-  G(A)  q2 VGND/VPWR
Gate links in poly through the n/p gap: CTL (inverter gate -> p-only gate, pad in break 1),
B (AOI gate -> NOR gate, pad in break 2). met1: n0 along the bottom, p0 along the top,
A and M through the gap. li1: CTLB (upper gap track), p2 (p-level under d3), Y strip.
"""
from pavelint.stdcell import NLICON_Y, NPC_Y, PCON_Y, PLICON_HI, PLICON_LO, frame

L = 150
W = 170
NY = (235, 655)
PY = (1355, 1995)


def _diff(c, x0, x1, side):
    y0, y1 = NY if side == "n" else PY
    c.box("diff", x0 - 40, y0, x1 + 40, y1)


def _gate(c, x, n=True, p=True):
    c.box("poly", x, (NY[0] if n else PY[0]) - 130, x + L, (PY[1] if p else NY[1]) + 130)


def _lic(c, x, where):
    y0, y1 = {"n": NLICON_Y, "lo": PLICON_LO, "hi": PLICON_HI}[where]
    c.box("licon1", x, y0, x + W, y1)


def _pcon(c, x, lane):
    y0, y1 = PCON_Y[lane]
    c.box("licon1", x, y0, x + W, y1)


def _via(c, x, y, ex=60, ey=30):
    c.box("mcon", x, y, x + W, y + W)
    return c.box("met1", x - ex, y - ey, x + W + ex, y + W + ey)


def build(t):
    c = frame(t, "pv_eta_xor", 13)
    H = t.height
    li = lambda *a: c.box("li1", *a)
    m1 = lambda *a: c.box("met1", *a)
    # columns
    i1, gC2, i0 = 175, 395, 595
    e0, gC7, d0, gCB, d1 = 1115, 1335, 1535, 1755, 1955
    d1b, gM, d2, gA1, d3, gB1, d4 = 2475, 2735, 3065, 3285, 3485, 3705, 3905
    q0, gB2, q1, gA2, q2 = 4705, 4925, 5125, 5345, 5545
    # ---- diffusion and gates ----
    for s in "np":
        _diff(c, i1, i0 + W, s)
        _diff(c, q0, q2 + W, s)
    _diff(c, e0, d4 + W, "p")
    _diff(c, d0, d1 + W, "n")
    _diff(c, d1b, d4 + W, "n")
    for g in (gC2, gCB, gM, gA1, gB1, gB2, gA2):
        _gate(c, g)
    _gate(c, gC7, n=False)
    # ---- contacts ----
    for x in (i1, d2, q0, q2):                 # VGND
        _lic(c, x, "n")
        li(x - 80, 0, x + W + 80, NLICON_Y[1])
    for x in (i1, d0, q2):                     # VPWR
        _lic(c, x, "hi")
        li(x - 80, PLICON_HI[0], x + W + 80, H)
    _lic(c, i0, "n"); _lic(c, i0, "lo"); _lic(c, i0, "hi")     # CTLB strip
    _lic(c, d1, "n"); _lic(c, d1, "hi")                          # Y
    for x in (d0, d1b, d4, q1):
        _lic(c, x, "n")
    for x in (e0, d3):
        _lic(c, x, "hi")
    for x in (d2, d4, q0):
        _lic(c, x, "lo")
    c.box("npc", 0, NPC_Y[0], c.width, NPC_Y[1])
    lo, hi = PCON_Y["low"], PCON_Y["high"]

    # ---- CTL: poly from G(CTL) under the CTLB strip to a pad in break 1, on to the p-only gate ----
    c.box("poly", gC2, lo[0] - 80, gC7 + L, lo[1] + 80)
    c.box("poly", gC7, lo[0] - 80, gC7 + L, PY[0] - 130)
    _pcon(c, i0 + W + 170, "low")
    ctl = li(i0 + W + 170, lo[0] - 80, 1235, lo[1] + 80)
    # ---- CTLB: i0 strip, upper gap track, G(CTLB) pad on its gate ----
    xcb = gCB - 10
    c.box("poly", xcb - 50, hi[0] - 80, xcb + W + 50, hi[1] + 80)
    _pcon(c, xcb, "high")
    li(i0, 280, i0 + W, 2015)
    li(i0, 1265, xcb + W, 1435)
    li(xcb, hi[0] - 80, xcb + W, 1435)
    # ---- Y: d1 n (pin), gap part jogged right into the n break (clear of the CTLB pad), d1 p ----
    y_n = li(d1, 280, 2155, 610)
    y_jog = li(d1 + 130, 280, d1 + 300, 2015)
    li(d1, PLICON_HI[0] - 80, d1 + 300, 2015)
    # ---- n0 (d0, d1', d4): met1 along the bottom, lifted into the gap around the Y pin ----
    for x in (d0, d1b, d4):
        li(x, 280, x + W, 610)
        _via(c, x, 410)
    m1(d0 - 30, 380, d0 + W + 30, 1045)
    m1(d0 - 30, 905, d1b + W + 30, 1045)
    m1(d1b - 30, 380, d1b + W + 30, 1045)
    m1(d1b - 60, 380, d4 + W + 60, 520)
    # ---- p0 (e0, d3): met1 along the top ----
    for x in (e0, d3):
        li(x, PLICON_HI[0] - 80, x + W, PLICON_HI[1] + 80)
        _via(c, x, PLICON_HI[0])
    m1(e0 - 60, 1735, d3 + W + 60, 1965)
    # ---- p2 (d2, d4): li1 at p level under d3 ----
    for x in (d2, d4):
        li(x, PLICON_LO[0] - 80, x + W, PLICON_LO[1] + 80)
    li(d2, 1335, d4 + W, 1505)
    # ---- M: G(M) pad -> met1 -> NOR (q1 riser, q0 p) ----
    xm = gM - 10
    c.box("poly", xm - 50, hi[0] - 80, xm + W + 50, hi[1] + 80)
    _pcon(c, xm, "high")
    li(xm, hi[0] - 80, xm + W, 1415)
    _via(c, xm, 1245, 30, 60)
    li(q1, 280, q1 + W, 1585)
    li(q0 - 80, PLICON_LO[0], q1 + W, PLICON_LO[1])
    _via(c, q1, 1245, 30, 60)
    m1(xm - 30, 1245, q1 + W + 30, 1385)
    # ---- A: G(A) pad (pin) -> li1 -> met1 -> NOR G(A) pad ----
    xa = gA1 - 10
    c.box("poly", xa - 50, lo[0] - 80, xa + W + 50, lo[1] + 80)
    _pcon(c, xa, "low")
    apin = li(xa, lo[0] - 80, 3535, lo[1] + 80)
    li(xa + W, 780, 3965, 950)
    _via(c, 3795, 780)
    xa2 = q1 + W + 170
    c.box("poly", gA2, lo[0] - 80, xa2 + W + 50, lo[1] + 80)
    _pcon(c, xa2, "low")
    li(xa2, lo[0] - 80, xa2 + W, lo[1] + 80)
    _via(c, xa2, 780)
    m1(3735, 750, xa2 + W + 60, 980)
    # ---- B: poly from G(B) (AOI) under d4 to a pad in break 2, on to G(B) (NOR) ----
    c.box("poly", gB1, lo[0] - 80, gB2 + L, lo[1] + 80)
    xb = d4 + W + 170
    _pcon(c, xb, "low")
    bpad = li(xb, lo[0] - 80, 4455, lo[1] + 80)
    btab = li(4285, lo[0] - 80, 4455, 1955)
    c.pin("A", apin, 3450, 850, "INPUT")
    c.pin("B", [btab, bpad], 4370, 1870, "INPUT")
    c.pin("CTL", ctl, 1150, 850, "INPUT")
    c.pin("Y", [y_n, y_jog], 2070, 510, "OUTPUT")
    return c
