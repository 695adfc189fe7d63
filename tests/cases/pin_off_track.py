"""pv_inv_1 with its input pin A (li1 pad and label) moved 40 nm left:
the label is no longer on an x track (0.23 + k*0.46 um)."""
from _common import pin, real, swap

CELL = "pv_inv_1"
EXPECT = {"pin_access.off_track"}


def build(t):
    c = real(CELL, t)
    a = pin(c, "A")
    pad = a.shapes[0]
    return swap(c, pad, [pad.moved(dx=-40)], pin_xy=(a.x - 40, a.y))
