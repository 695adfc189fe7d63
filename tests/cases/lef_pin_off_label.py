"""pv_inv_1 whose GDS is clean but whose LEF PIN A port is moved 0.4 um up,
so that it no longer overlaps the label (or the drawn pin shape) of A."""
import copy
from dataclasses import replace

from pavelint.views.lef import macro_lef

from _common import real

CELL = "pv_inv_1"
EXPECT = {"lef_match.pin_shape"}


def build(t):
    return real(CELL, t)


def lef_override(cell, t):
    """The MACRO text written to the library LEF instead of macro_lef(cell, t)."""
    c = copy.deepcopy(cell)
    # move only the pin's port; the drawn pad stays and so is written as OBS
    c.pins = [replace(p, shapes=tuple(s.moved(dy=400) for s in p.shapes)) if p.name == "A" else p
              for p in c.pins]
    return macro_lef(c, t)
