"""pv_inv_1 with in-cell met1 (OBS) boxing in the output pin Y, as the
router found on the old pv_fa_ama1: the mcon pad at the label (0.69, 1.19)
keeps 0.14 from all met1, but a via1 landing (0.32 x 0.26) does not fit
(0.125 to the blocks above and below), posts left and right close the
horizontal track, and every other crossing of Y is under met1. Input A keeps
its way out (met1 left to the cell edge)."""
from pavelint.geom import Rect

from _common import real

CELL = "pv_inv_1"
EXPECT = {"pin_access.escape"}

# (x0, y0, x1, y1) nm; all 0.14 from the mcon pads of A (0.23, 0.85) and Y
BOX = [(515, 380, 1000, 935),      # below Y's label pad (top 0.935 = pad 1.075 - 0.14)
       (400, 1445, 1000, 2000),    # above it (bottom 1.445 = pad 1.305 + 0.14)
       (265, 1105, 405, 1445),     # left post
       (975, 1105, 1115, 1445)]    # right post


def build(t, box=BOX):
    c = real(CELL, t)
    c.shapes += [Rect("met1", *b) for b in box]
    return c
