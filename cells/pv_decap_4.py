"""pv_decap_4: decoupling capacitor, 4 sites. nfet (L 0.6) gate on VPWR with
source/drain on VGND; pfet_01v8_hvt (L 0.6) gate on VGND with source/drain on
VPWR. The two gates are offset in x so that their ties can cross the row."""
from pavelint.stdcell import frame, gnd_strap, mos_strip, poly_contact, pwr_strap


def build(t):
    c = frame(t, "pv_decap_4", 4, cls="CORE SPACER")
    sn, gn, dn = mos_strip(c, t, "S.n Gn D.n", lengths={0: 600})
    sp, gp, dp = mos_strip(c, t, "S.p.hi Gp D.p.hi", x_start=620, lengths={0: 600})
    for col in (sn, dn):
        gnd_strap(c, col)
    for col in (sp, dp):
        pwr_strap(c, t, col)
    # n gate -> upper-lane pad at its left end -> li1 up to VPWR
    npad = poly_contact(c, gn.x0, "high")
    c.box("poly", gn.x0 - 50, t.ndiff_y[1] + 130, gn.x0 + 220, npad.y0)   # full pad width: no poly notch
    c.box("li1", npad.x0, npad.y1, npad.x1, t.height)
    # p gate -> lower-lane pad at its right end -> li1 down to VGND
    x = gp.x1 - 170
    ppad = poly_contact(c, x, "low")
    c.box("poly", x - 50, ppad.y1, gp.x1, t.pdiff_y[0] - 130)
    c.box("li1", ppad.x0, 0, ppad.x1, ppad.y0)
    return c
