"""site_width: the cell boundary (prBoundary 235/4) is one rectangle at the
origin, a whole number of sites wide and exactly one row high."""
from __future__ import annotations

from pavelint.geom import Rect
from pavelint.template import Template

from .violation import CellView, Violation

SCOPE = "cell"
RULES = {
    "site_width.boundary": "exactly one prBoundary (235/4) rectangle",
    "site_width.origin": "prBoundary lower-left corner at (0,0)",
    "site_width.width": "width a whole number of sites",
    "site_width.height": "height equal to the row height",
}


def check(view: CellView, t: Template) -> list[Violation]:
    out = []
    bs = view.on("prBoundary")
    if len(bs) != 1:
        r = None
        if bs:
            r = Rect("prBoundary", min(b.x0 for b in bs), min(b.y0 for b in bs),
                     max(b.x1 for b in bs), max(b.y1 for b in bs))
        return [Violation.at(view.name, "site_width.boundary", r,
                             f"{len(bs)} prBoundary (235/4) rectangles, want exactly 1", "prBoundary")]
    b = bs[0]
    if (b.x0, b.y0) != (0, 0):
        out.append(Violation.at(view.name, "site_width.origin", b,
                                f"prBoundary starts at ({b.x0},{b.y0}) nm, want (0,0)"))
    if b.w % t.site:
        out.append(Violation.at(view.name, "site_width.width", b,
                                f"width {b.w} nm is not a multiple of the {t.site} nm site "
                                f"({b.w / t.site:.3f} sites)"))
    if b.h != t.height:
        out.append(Violation.at(view.name, "site_width.height", b,
                                f"height {b.h} nm, row height is {t.height} nm"))
    return out
