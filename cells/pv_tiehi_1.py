"""pv_tiehi_1: HI = 1 from a pfet_01v8_hvt whose gate is held by VGND; 3 sites.
Outputs are diffusion-driven, so no gate of the block sits on a rail."""
from pavelint.stdcell import drain_strip, frame, mos_strip, poly_contact, pwr_strap


def build(t):
    c = frame(t, "pv_tiehi_1", 3, cls="CORE TIEHIGH")
    s, g, d = mos_strip(c, t, "S.p.hi Gp D.p")
    pwr_strap(c, t, s)
    pad = poly_contact(c, s.x0, "low", (s.x0, g.x1), li_x=(145, s.x1))
    c.box("poly", g.x0, pad.y0, g.x1, t.pdiff_y[0])           # gate down to its pad
    c.box("li1", pad.x0, 0, pad.x1, pad.y0)                   # pad down to VGND
    hi = drain_strip(c, d, n=False)
    c.pin("HI", hi, 690, 1530, "OUTPUT")
    return c
