"""pv_tap_1 without its ptap (the 65/44 tap under psdm at the VGND side):
the n-diffusion of every row has no substrate tie."""
from _common import real

CELL = "pv_tap_1"
EXPECT = {"tap_distance.missing_tap"}


def build(t):
    c = real(CELL, t)
    psdm = c.on("psdm")
    ptap = [r for r in c.on("tap") if any(p.contains(r) for p in psdm)]
    assert len(ptap) == 1
    c.shapes.remove(ptap[0])
    return c
