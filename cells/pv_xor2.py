"""pv_xor2: X = A ^ B (12T: M = nor(A,B); X = aoi21(A, B, M) with the M gates in two
fingers); 8 sites (3.68 x 2.38 = 8.76 um2, = hd xor2_1), every pfet 0.79 um (the
template's whole pdiff band, pdiff_y_max 1.355..2.145), every nfet 0.42 um.

Why this one: the 10T version (7 sites, pfets 0.64) was slow on X rising, two 0.64 hvt
pfets in series.  Here the X pull-up is (pA || pB) in series with 2 x pM at 0.79 and
the pull-down has 2 x nM; an output inverter (X = inv(xnor)) was tried in simulation
and loses at 5 fF (three stages), and every stronger variant of this one (2 x pA/pB,
2 x nor pull-up) needs a seventh gate column plus a break, which no longer fits 8 sites.

Two diffusion strips (gate columns left to right; '.' = series node, no contact):
  C0 A C1 A . B C3 | C4 B C5 M C6 M C7
  n: M -A- G -A- n1 -B- X | M -B- G -M- X -M- G      (MN1 MN3 MN4 | MN2 MN5 MN6)
  p: p2 -A- V -A- p1 -B- M | V -B- p2 -M- X -M- p2   (MP3 MP1 MP2 | MP4 MP5 MP6)
A: one poly bar over both A gates, pad over C1 (pin at 0.69, 0.85).  B: one poly bar
across the break, pad in the break (pin at 1.61, 0.85).  M: C0 n strip up to a li1
lane at y 1.185..1.355 that runs over C1..C3 (C3 p licons) to C4, down to C4 n, and
along the pad row to the M pad over the first M gate; the two M gates share a poly bar
under the X strip of C6.  X: C6 strip (n to p, pin at 2.99, 1.19) and C3 n through met1
along the bottom; p2: C0, C5 and C7 p through met1 along the top (both LEF OBS).
p licons: where the M lane passes underneath (C1, C4) two raised licons with x-enclosed
li1, C0 one licon at mid-height (against one licon at the top edge of C0, C1 and C4,
the diffusion resistance drops and the 20 fF delay with it, 460 -> 449 ps).
"""
from pavelint.stdcell import NLICON_Y, NPC_Y, PCON_Y, PLICON_HI, PLICON_LO, dedupe, frame, gnd_strap, mos_strip, pwr_strap

LC = 170          # licon / mcon size
WP = 790          # pfet width: pdiff 1355..2145 (template pdiff_y_max)
LANE = (1185, 1355)   # li1 lane for M above the pad row (li.3 from pads and p licon li1)
C0P = 1680             # C0's one p licon, mid-height (li1 y-enclosed, li.3 from C1's)
RAISED = (1575, 1915)  # two p licons clear of the lane (li.3), 0.06 inside the pdiff top (licon.5c)


def build(t):
    c = frame(t, "pv_xor2", 8)
    cols = mos_strip(c, t, "C0.n G C1.n G G C3 | C4.n G C5 G C6@2950 G C7", x_start=175, wp=WP)
    c0, ga1, c1, ga2, gb3, c3, _, c4, gb4, c5, gm5, c6, gm6, c7 = cols
    li = lambda *a: c.box("li1", *a)
    mcon = lambda x, y: c.box("mcon", x, y, x + LC, y + LC)
    lo0, lo1 = PCON_Y["low"]
    # p licons clear of the M lane: C1 and C4 (VPWR) raised to y 1.575 and 1.915, C0 (p2)
    # one at mid-height
    for q in (c1, c4):
        for y in RAISED:
            c.box("licon1", q.x0, y, q.x1, y + LC)
    c.box("licon1", c0.x0, C0P, c0.x1, C0P + LC)
    # rails (C1's VPWR strap x-enclosed only at its lower licon: li.3 from C0's p2 li1)
    gnd_strap(c, c1)
    li(c1.x0 - 80, RAISED[0], c1.x1 + 80, RAISED[0] + LC)
    li(c1.x0, RAISED[0], c1.x1, t.height)
    li(c4.x0 - 80, RAISED[0], c4.x1 + 80, t.height)
    gnd_strap(c, c5)
    gnd_strap(c, c7)
    # A: one poly bar over both A gates, pad over C1
    c.box("poly", ga1.x0, lo0 - 80, ga2.x1, lo1 + 80)
    c.box("licon1", c1.x0, lo0, c1.x1, lo1)
    a = li(c1.x0 - 80, lo0 - 80, c1.x1 + 80, lo1)
    # B: poly bar across the break from the nor's B gate to the aoi's B gate, pad in the break
    c.box("poly", gb3.x0, lo0 - 80, gb4.x1, lo1 + 80)
    bx = c3.x0 + 80
    c.box("licon1", bx, lo0, bx + LC, lo1)
    b = li(c3.x0, lo0 - 80, bx + LC + 80, lo1)
    # M: pad over the first M gate (licon 210 right of C5 so the pad poly keeps poly.2 to
    # the B gate), one poly bar under the C6 strip to the second M gate
    mx = c5.x0 + 210
    c.box("poly", mx - 50, lo0 - 80, mx + LC + 50, lo1 + 80)
    c.box("poly", gm5.x0, lo0, gm6.x1, lo1)
    c.box("licon1", mx, lo0, mx + LC, lo1)
    li(mx, lo0 - 80, mx + LC, lo1 + 80)
    c.box("npc", 0, NPC_Y[0], c.width, NPC_Y[1])
    # M li1: C0 n strip up to the lane; lane to C4; C3 p licons; C4 strip down to its n
    # licon; pad row from C4 to the M pad
    li(c0.x0, NLICON_Y[0] - 80, c0.x1, LANE[1])
    li(c0.x0, LANE[0], c4.x1, LANE[1])
    li(c3.x0, LANE[0], c3.x1, PLICON_HI[1] + 80)
    li(c4.x0, NLICON_Y[0] - 80, c4.x1, LANE[1])
    li(c4.x0, lo0, mx + LC, lo1)
    # X: C6 strip (n and p licons), widened right at y 1.19 for the pin's mcon;
    # C3 n licon bar extended left for the met1 mcon
    li(c6.x0, NLICON_Y[0] - 80, c6.x1, PLICON_HI[1] + 80)
    x = li(c6.x0, 1105, 3075, 1275)
    xl = c1.x1 + 80 + 170                       # li.3 from C1's VGND strap
    li(xl, NLICON_Y[0], c3.x1 + 80, 580)
    mcon(xl, 410)
    mcon(c6.x0, 410)
    c.box("met1", xl - 60, 380, xl + LC + 60, 610)
    c.box("met1", c6.x0 - 60, 380, c6.x1 + 60, 610)
    c.box("met1", xl, 380, c6.x1, 520)      # thin in between: m1.2 to the B pin's pad
    # p2: C0 (its one licon), C5 and C7 (both licons) through met1 along the top
    li(c0.x0, C0P - 80, c0.x1, PLICON_HI[1])
    for q in (c5, c7):
        li(q.x0, PLICON_LO[0] - 80, q.x1, PLICON_HI[1] + 80)
    for q in (c0, c5, c7):
        mcon(q.x0, PLICON_HI[0])
    c.box("met1", c0.x0 - 60, PLICON_HI[0] - 30, c7.x1 + 60, PLICON_HI[1] + 30)
    c.pin("A", a, 690, 850, "INPUT")
    c.pin("B", b, 1610, 850, "INPUT")
    c.pin("X", x, 2990, 1190, "OUTPUT")
    return dedupe(c)
