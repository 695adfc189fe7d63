"""pv_fa_ama3: CO = B | (A & CI), S = !CO (AOI21 + 2 inverters, 10T); 8 sites (3.68 x 2.38 = 8.76 um2).

Columns left to right (two diffusion segments):
  c0 A c1 CI c2 B c3 INV c4 | r5 SG s6
  n: G -A- n1 -CI- CON -B- G -CON- CO | G -CO- S
  p: p1 -A- CON -CI- p1 -B- V -CON- CO | V -CO- S   (pB from VPWR to p1, then pA || pCI)
li1 only: p1 on the upper p row (c0 -> c2); CON on the lower p row from c1 to the
CON gate, whose contact reaches up its gate column, and down a strip beside c2 to
the c2 n contact; CO strip jogged right of the CON gate column, then along the low
gap lane to the S-inverter pad over the rail column r5.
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


class Col:
    def __init__(self, x0, x1):
        self.x0, self.x1 = x0, x1


def build(t):
    c = frame(t, "pv_fa_ama3", 8)
    c0, A, c1, CI, c2, B, c3, INV, c4 = strip(c, t, [
        ("c", 185, True, "hi"), ("g", 405), ("c", 605, False, "lo"), ("g", 825),
        ("c", 1025, True, "hi"), ("g", 1505), ("c", 1705, True, "hi"), ("g", 1985),
        ("c", 2205, True, "hi")])
    r5, SG, s6 = strip(c, t, [("c", 2735, True, "both"), ("g", 2955), ("c", 3155, True, "both")])
    gnd_strap(c, c0)
    gnd_strap(c, c3)
    pwr_strap(c, t, c3)
    gnd_strap(c, r5)
    pwr_strap(c, t, r5)
    # p1: upper p row c0 -> c2
    c.box("li1", c0.x0 - 80, PLICON_HI[0], c2.x1 + 80, PLICON_HI[1])
    # A: pad over c0 (left of gate A), pin li out to x 145
    pcon(c, c0.x0, (c0.x0 - 50, A.x1))
    a = c.box("li1", 145, 765, c0.x1, LOW + LC + 80)
    # CI: centred pad, pin li reaching the 690 track
    pcon(c, CI.x0 - 10, (CI.x0 - 60, CI.x1 + 60))
    ci = c.box("li1", 605, 765, CI.x1 + 10, LOW + LC + 80)
    # B: centred pad, pin li reaching the 1610 track
    pcon(c, B.x0 - 10, (B.x0 - 60, B.x1 + 60))
    b = c.box("li1", B.x0 - 10, 765, 1695, LOW + LC + 80)
    # CON: c1 p lo -> lower p row -> INV gate column -> INV pad; strip down to c2 n
    c.box("li1", c1.x0 - 80, PLICON_LO[0], INV.x1 + 10, PLICON_LO[1])
    pcon(c, INV.x0 - 10, (INV.x0 - 60, INV.x1 + 60))
    c.box("li1", INV.x0 - 10, LOW - 80, INV.x1 + 10, PLICON_LO[1])
    sx = CI.x1 + 10 + 170                                                 # strip x0
    c.box("li1", c2.x0 - 80, NLICON_Y[0], sx + LC, NLICON_Y[1])
    c.box("li1", sx, NLICON_Y[0], sx + LC, PLICON_LO[1])
    # CO: c4 n + upper p licon, strip jogged right of the INV column, low lane to r5 pad
    ox = INV.x1 + 10 + 170
    c.box("li1", c4.x0 - 80, NLICON_Y[0], ox + LC, NLICON_Y[1])
    c.box("li1", c4.x0 - 80, PLICON_HI[0], ox + LC, PLICON_HI[1])
    c.box("li1", ox, NLICON_Y[0], ox + LC, PLICON_HI[1])
    pcon(c, r5.x0, (r5.x0 - 50, SG.x1))
    co = c.box("li1", ox, 765, r5.x1, LOW + LC + 80)
    # S: drain strip on s6, widened right to the 3450 track
    c.box("li1", s6.x0, NLICON_Y[0] - 80, s6.x1, PLICON_HI[1] + 80)
    s = c.box("li1", s6.x0, 1105, 3535, 1275)
    c.pin("A", a, 230, 850, "INPUT")
    c.pin("CI", ci, 690, 850, "INPUT")
    c.pin("B", b, 1610, 850, "INPUT")
    c.pin("CO", co, 2530, 850, "OUTPUT")
    c.pin("S", s, 3450, 1190, "OUTPUT")
    return dedupe(c)
