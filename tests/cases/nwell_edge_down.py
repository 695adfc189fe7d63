"""pv_inv_1 with the nwell's lower edge one 5 nm grid step off the template
(1.045 instead of 1.050 um). The well still covers the template band, so only
the profile check can see it."""
from _common import real, swap

CELL = "pv_inv_1"
EXPECT = {"well_implant.edge"}


def build(t):
    c = real(CELL, t)
    nw = c.on("nwell")[0]
    return swap(c, nw, [nw.__class__(nw.layer, nw.x0, nw.y0 - 5, nw.x1, nw.y1)])
