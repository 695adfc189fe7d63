"""pv_fa_ama1 with its met1 put back where the router failed on it (all_cells
block, 5 DRVs at pins A and B): the bottom bars (B, n2) reach 0.595 and the
CON mid bar starts at 1.105 again, so the mcon pads of A (2.53, 0.85) and
B (3.91, 0.85) still keep 0.14, but a via1 landing no longer fits between the
bars and the stubs/posts close the track both ways."""
from pavelint.geom import Rect

from _common import real, swap

CELL = "pv_fa_ama1"
EXPECT = {"pin_access.escape"}


def build(t):
    c = real(CELL, t)
    for old, new in [((945, 380, 3135, 580), (945, 380, 3135, 595)),
                     ((3275, 380, 4925, 580), (3275, 380, 4925, 595)),
                     ((2055, 1120, 4925, 1335), (2055, 1105, 4925, 1335)),
                     ((2055, 1120, 2345, 1615), (2055, 1105, 2345, 1615))]:
        swap(c, Rect("met1", *old), [Rect("met1", *new)])
    return c
