"""pv_inv_1 with the nwell's lower edge one 5 nm grid step up (1.055 um):
off the profile, the band is no longer covered, and the well no longer meets
its neighbour's over the full band at the abutment."""
from _common import real, swap

CELL = "pv_inv_1"
EXPECT = {"well_implant.edge", "well_implant.band", "abutment.nwell"}


def build(t):
    c = real(CELL, t)
    nw = c.on("nwell")[0]
    return swap(c, nw, [nw.__class__(nw.layer, nw.x0, nw.y0 + 5, nw.x1, nw.y1)])
