"""pv_tielo_1: LO = 0 from an nfet_01v8 whose gate is held by VPWR; 3 sites."""
from pavelint.stdcell import drain_strip, frame, gnd_strap, mos_strip, poly_contact


def build(t):
    c = frame(t, "pv_tielo_1", 3, cls="CORE TIELOW")
    s, g, d = mos_strip(c, t, "S.n Gn D.n")
    gnd_strap(c, s)
    pad = poly_contact(c, s.x0, "high", (s.x0, g.x1), li_x=(145, s.x1))
    c.box("poly", g.x0, t.ndiff_y[1], g.x1, pad.y1)           # gate up to its pad
    c.box("li1", pad.x0, pad.y1, pad.x1, t.height)           # pad up to VPWR
    lo = drain_strip(c, d, p=False)
    c.pin("LO", lo, 690, 510, "OUTPUT")
    return c
