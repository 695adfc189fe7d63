"""pv_eta_csgc: CTLO = CTLI | (A & B) (AOI21 + inverter, 8T); 6 sites (2.76 x 2.38 = 6.57 um2).

One diffusion strip (gate columns left to right):
  c0 A c1 B c2 CTLI c3 INV c4
  n: G -A- n1 -B- CTLON -CTLI- G -CTLON- CTLO
  p: q -A- CTLON -B- q -CTLI- V -CTLON- CTLO   (pull-up of the AOI: pCTLI to VPWR, then pA || pB)
li1 only: q on the upper p row (c0 -> c2); CTLON on the lower p row from c1 to the
inverter gate, whose contact reaches up its gate column, and down a strip beside
c2 to the c2 n contact; CTLO strip jogged right of the inverter contact.
"""
from pavelint.stdcell import NLICON_Y, PLICON_HI, PLICON_LO, dedupe, frame, gnd_strap, pwr_strap

LC = 170          # licon size
LOW = 845         # low-lane poly licon y0


def pcon(c, xl, poly_x, y0=LOW):
    """Poly licon at x = xl, y = y0 (a gap lane) on a poly pad spanning poly_x (no li1)."""
    c.box("poly", poly_x[0], y0 - 80, poly_x[1], y0 + LC + 80)
    c.box("licon1", xl, y0, xl + LC, y0 + LC)
    c.box("npc", 0, 745, c.width, 1220)


def strip(c, t, items):
    """One diffusion strip from explicit columns: ("c", x0, n, p) with p in
    (None, "lo", "hi", "both") or ("g", x0); returns (x0, x1) per column."""
    out = []
    for it in items:
        out.append((it[1], it[1] + (LC if it[0] == "c" else t.l)))
    x0, x1 = out[0][0] - 40, out[-1][1] + 40
    c.box("diff", x0, t.ndiff_y[0], x1, t.ndiff_y[1])
    c.box("diff", x0, t.pdiff_y[0], x1, t.pdiff_y[0] + 640)
    for it, (a, b) in zip(items, out):
        if it[0] == "g":
            c.box("poly", a, t.ndiff_y[0] - 130, b, t.pdiff_y[0] + 640 + 130)
            continue
        if it[2]:
            c.box("licon1", a, NLICON_Y[0], b, NLICON_Y[1])
        if it[3] in ("lo", "both"):
            c.box("licon1", a, PLICON_LO[0], b, PLICON_LO[1])
        if it[3] in ("hi", "both"):
            c.box("licon1", a, PLICON_HI[0], b, PLICON_HI[1])
    return out


class Col:
    def __init__(self, x):
        self.x0, self.x1 = x


def build(t):
    c = frame(t, "pv_eta_csgc", 6)
    # c1: p contact only (CTLON, lower licon); c0/c2: q on the upper p licon
    cols = strip(c, t, [("c", 185, True, "hi"), ("g", 405), ("c", 605, False, "lo"), ("g", 825),
                        ("c", 1025, True, "hi"), ("g", 1505), ("c", 1705, True, "hi"), ("g", 1985),
                        ("c", 2205, True, "hi")])
    c0, A, c1, B, c2, CTLI, c3, INV, c4 = [Col(x) for x in cols]
    W = c.width
    gnd_strap(c, c0)
    gnd_strap(c, c3)
    pwr_strap(c, t, c3)
    # q: upper p row c0 -> c2
    c.box("li1", c0.x0 - 80, PLICON_HI[0], c2.x1 + 80, PLICON_HI[1])
    # A: pad over c0 (left of gate A), pin li out to x 145
    pcon(c, c0.x0, (c0.x0 - 50, A.x1))
    a = c.box("li1", 145, 765, c0.x1, LOW + LC + 80)
    # B: centred pad, pin li reaching the 690 track
    pcon(c, B.x0 - 10, (B.x0 - 60, B.x1 + 60))
    b = c.box("li1", 605, 765, B.x1 + 10, LOW + LC + 80)
    # CTLI: centred pad, pin li reaching the 1610 track
    pcon(c, CTLI.x0 - 10, (CTLI.x0 - 60, CTLI.x1 + 60))
    ci = c.box("li1", CTLI.x0 - 10, 765, 1695, LOW + LC + 80)
    # CTLON: c1 p lo -> lower p row -> INV gate column -> INV pad; strip down to c2 n
    c.box("li1", c1.x0 - 80, PLICON_LO[0], INV.x1 + 10, PLICON_LO[1])
    pcon(c, INV.x0 - 10, (INV.x0 - 60, INV.x1 + 60))
    c.box("li1", INV.x0 - 10, LOW - 80, INV.x1 + 10, PLICON_LO[1])
    sx = B.x1 + 10 + 170                                                  # strip x0
    c.box("li1", c2.x0 - 80, NLICON_Y[0], sx + LC, NLICON_Y[1])
    c.box("li1", sx, NLICON_Y[0], sx + LC, PLICON_LO[1])
    # CTLO: c4 n + upper p licon, strip jogged right of the INV column
    ox = INV.x1 + 10 + 170
    c.box("li1", c4.x0 - 80, NLICON_Y[0], ox + LC, NLICON_Y[1])
    c.box("li1", c4.x0 - 80, PLICON_HI[0], ox + LC, PLICON_HI[1])
    o = c.box("li1", ox, NLICON_Y[0], 2615, PLICON_HI[1])
    c.pin("A", a, 230, 850, "INPUT")
    c.pin("B", b, 690, 850, "INPUT")
    c.pin("CTLI", ci, 1610, 850, "INPUT")
    c.pin("CTLO", o, 2530, 1190, "OUTPUT")
    return dedupe(c)
