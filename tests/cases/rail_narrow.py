"""pv_inv_1 with the met1 VGND rail narrowed (40 nm off each side) over the
last 0.23 um at its right end: the rail is no longer continuous with the
neighbour's at the abutment (the rail stays centred on y=0)."""
from pavelint.geom import Rect

from _common import real, swap

CELL = "pv_inv_1"
EXPECT = {"abutment.rail"}


def build(t):
    c = real(CELL, t)
    rail = next(r for r in c.on("met1") if r.y0 < 0)
    cut = rail.x1 - 230
    return swap(c, rail, [Rect("met1", rail.x0, rail.y0, cut, rail.y1),
                          Rect("met1", cut, rail.y0 + 40, rail.x1, rail.y1 - 40)])
