"""Data types shared by the checks: Violation, and CellView (one cell's built
views: the GDS read back by views.readers, and its LEF macro).

Violation coordinates are integer NANOMETRES in the cell's own coordinates
(for pair checks: the row coordinates given in the message, left cell at x=0).
Reports print them in microns.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from pavelint.geom import Rect, touching
from pavelint.template import Template
from pavelint.views.readers import GdsCell, LefLibrary, LefMacro, bbox, merge

# label purpose -> pin purpose layer (the drawn pin shapes a label names)
LABEL_TO_PIN = {"li1.label": "li1.pin", "met1.label": "met1.pin",
                "nwell.label": "nwell.pin", "pwell.label": "pwell.pin"}
# LEF port layer -> GDS pin-purpose layer
LEF_TO_PIN = {"li1": "li1.pin", "met1": "met1.pin", "nwell": "nwell.pin", "pwell": "pwell.pin"}


@dataclass(frozen=True, order=True)
class Violation:
    cell: str
    rule: str          # "<check>.<what>", e.g. "pin_access.off_track"
    layer: str
    x0: int            # nm
    y0: int
    x1: int
    y1: int
    message: str

    @staticmethod
    def at(cell: str, rule: str, r: Rect | None, message: str, layer: str | None = None) -> "Violation":
        if r is None:
            return Violation(cell, rule, layer or "-", 0, 0, 0, 0, message)
        return Violation(cell, rule, layer or r.layer or "-", r.x0, r.y0, r.x1, r.y1, message)

    @property
    def check(self) -> str:
        return self.rule.split(".", 1)[0]

    def line(self) -> str:
        u = lambda v: f"{v / 1000:.3f}"
        return (f"{self.cell} {self.rule} {self.layer} ({u(self.x0)},{u(self.y0)})-"
                f"({u(self.x1)},{u(self.y1)}) {self.message}")


@dataclass
class GdsPin:
    name: str
    layer: str              # pin purpose layer, e.g. "li1.pin"
    x: int                  # label point
    y: int
    shapes: list = field(default_factory=list)   # pin-purpose rects connected to the label


@dataclass
class CellView:
    name: str
    gds: GdsCell
    lef: LefMacro | None = None
    lef_lib: LefLibrary | None = None

    def on(self, layer: str) -> list[Rect]:
        return self.gds.on(layer)

    @property
    def boundary(self) -> Rect | None:
        return bbox(self.on("prBoundary"), "prBoundary")

    @property
    def width(self) -> int:
        b = self.boundary
        return b.x1 if b else 0

    @property
    def height(self) -> int:
        b = self.boundary
        return b.y1 if b else 0

    def cls(self, t: Template) -> str:
        return self.lef.cls if self.lef is not None and self.lef.cls else t.cell_classes.get(self.name, "CORE")

    def is_tap(self, t: Template) -> bool:
        return self.cls(t) == "CORE WELLTAP"

    def pins(self) -> dict[str, GdsPin]:
        """Pins from the GDS: each label on a label purpose names the pin-purpose
        shapes that contain its point, plus every pin shape touching those."""
        out: dict[str, GdsPin] = {}
        for lb in self.gds.labels:
            pl = LABEL_TO_PIN.get(lb.layer)
            if pl is None:
                continue
            got = touching(self.on(pl), lb.x, lb.y)
            p = out.setdefault(lb.text, GdsPin(lb.text, pl, lb.x, lb.y))
            p.shapes = sorted(set(p.shapes) | set(got))
        return out


def region(rects) -> list[Rect]:
    return merge(rects)
