"""Geometry core: layers, rectangles, pins and cells in integer nanometres.

Pure data; the only side effects are the two writers at the bottom
(GDS through gdstk, Magic .mag text via pavelint.views.mag).
"""
from __future__ import annotations

from dataclasses import dataclass, field

GRID = 5  # nm, sky130 manufacturing grid


class GeomError(ValueError):
    """A shape that cannot be manufactured (off grid, empty, unknown layer)."""


@dataclass(frozen=True)
class Layer:
    name: str
    gds: int
    datatype: int


# The kit's layer names with their GDS numbers (checked against
# libs.tech/magic/sky130A.tech cifoutput 'calma' lines by tests/test_geom.py).
DRAWING = {
    "nwell": Layer("nwell", 64, 20),
    "diff": Layer("diff", 65, 20),
    "tap": Layer("tap", 65, 44),
    "poly": Layer("poly", 66, 20),
    "licon1": Layer("licon1", 66, 44),
    "npc": Layer("npc", 95, 20),
    "li1": Layer("li1", 67, 20),
    "mcon": Layer("mcon", 67, 44),
    "met1": Layer("met1", 68, 20),
    "via": Layer("via", 68, 44),
    "met2": Layer("met2", 69, 20),
    "nsdm": Layer("nsdm", 93, 44),
    "psdm": Layer("psdm", 94, 20),
    "hvtp": Layer("hvtp", 78, 44),
    "areaid.standardc": Layer("areaid.standardc", 81, 4),
    "prBoundary": Layer("prBoundary", 235, 4),
}
# label and pin purposes of the layers that carry pins
LABEL = {"nwell": Layer("nwell.label", 64, 5), "li1": Layer("li1.label", 67, 5),
         "met1": Layer("met1.label", 68, 5), "pwell": Layer("pwell.label", 64, 59)}
PIN = {"nwell": Layer("nwell.pin", 64, 16), "li1": Layer("li1.pin", 67, 16),
       "met1": Layer("met1.pin", 68, 16), "pwell": Layer("pwell.pin", 122, 16)}


def layer(name: str) -> Layer:
    try:
        return DRAWING[name]
    except KeyError:
        raise GeomError(f"unknown layer '{name}'") from None


@dataclass(frozen=True, order=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def w(self) -> int:
        return self.x1 - self.x0

    @property
    def h(self) -> int:
        return self.y1 - self.y0

    @property
    def centre(self) -> tuple[float, float]:
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def moved(self, dx: int = 0, dy: int = 0, layer: str | None = None) -> "Rect":
        return Rect(layer or self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, d: int) -> "Rect":
        return Rect(self.layer, self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)

    def overlaps(self, o: "Rect") -> bool:
        return self.x0 < o.x1 and o.x0 < self.x1 and self.y0 < o.y1 and o.y0 < self.y1

    def contains(self, o: "Rect") -> bool:
        return self.x0 <= o.x0 and self.y0 <= o.y0 and o.x1 <= self.x1 and o.y1 <= self.y1

    def contains_point(self, x: float, y: float) -> bool:
        return self.x0 <= x <= self.x1 and self.y0 <= y <= self.y1

    def mirrored_x(self, width: int) -> "Rect":
        return Rect(self.layer, width - self.x1, self.y0, width - self.x0, self.y1)

    def mirrored_y(self, height: int) -> "Rect":
        return Rect(self.layer, self.x0, height - self.y1, self.x1, height - self.y0)


def touching(shapes: list[Rect], x: float, y: float) -> list[Rect]:
    """The shapes joined, by touching or overlapping, to those that contain (x, y):
    how a pin label names its shapes. Order of `shapes` is kept."""
    got = [r for r in shapes if r.contains_point(x, y)]
    todo = list(got)
    while todo:
        a = todo.pop()
        for b in shapes:
            if b not in got and a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1:
                got.append(b)
                todo.append(b)
    return [r for r in shapes if r in got]


def rect(layer_name: str, x0, y0, x1, y1) -> Rect:
    """Rectangle from nm coordinates in any corner order; checks grid and layer."""
    layer(layer_name)
    vals = [x0, y0, x1, y1]
    for v in vals:
        if int(v) != v or int(v) % GRID:
            raise GeomError(f"{layer_name} rect ({x0},{y0},{x1},{y1}): coordinate {v} nm is off the {GRID} nm grid")
    x0, x1 = sorted((int(x0), int(x1)))
    y0, y1 = sorted((int(y0), int(y1)))
    if x0 == x1 or y0 == y1:
        raise GeomError(f"{layer_name} rect ({x0},{y0},{x1},{y1}) has zero area")
    return Rect(layer_name, x0, y0, x1, y1)


def path(layer_name: str, points: list[tuple[int, int]], width: int) -> list[Rect]:
    """Manhattan path of the given width as rectangles (square ends extended by width/2)."""
    if width % (2 * GRID):
        raise GeomError(f"{layer_name} path width {width} nm: half-width off grid")
    h = width // 2
    out = []
    for (ax, ay), (bx, by) in zip(points, points[1:]):
        if ax != bx and ay != by:
            raise GeomError(f"{layer_name} path segment ({ax},{ay})-({bx},{by}) is not Manhattan")
        out.append(rect(layer_name, min(ax, bx) - h, min(ay, by) - h, max(ax, bx) + h, max(ay, by) + h))
    return out


@dataclass(frozen=True)
class Pin:
    name: str
    layer: str           # 'li1', 'met1', 'nwell' or 'pwell'
    shapes: tuple        # pin-purpose rectangles (equal to the drawn shapes they label)
    x: int               # label point (pin centre for the router)
    y: int
    direction: str = "INPUT"   # INPUT OUTPUT INOUT
    use: str = "SIGNAL"        # SIGNAL POWER GROUND


@dataclass
class Cell:
    name: str
    width: int
    height: int
    cls: str = "CORE"            # LEF class: CORE, CORE WELLTAP, CORE SPACER, CORE TIEHIGH ...
    shapes: list[Rect] = field(default_factory=list)
    pins: list[Pin] = field(default_factory=list)

    def add(self, *rs: Rect | list[Rect]) -> None:
        for r in rs:
            if isinstance(r, list):
                self.shapes.extend(r)
            else:
                self.shapes.append(r)

    def box(self, layer_name, x0, y0, x1, y1) -> Rect:
        r = rect(layer_name, x0, y0, x1, y1)
        self.shapes.append(r)
        return r

    def pin(self, name, shapes, x: int, y: int, direction="INPUT", use="SIGNAL", layer=None) -> Pin:
        """Label drawn shapes as one pin with its access point (x, y) on the first shape.
        layer overrides the shapes' layer for the body pins ('nwell', 'pwell')."""
        shapes = tuple(shapes) if isinstance(shapes, (list, tuple)) else (shapes,)
        if not any(s.contains_point(x, y) for s in shapes):
            raise GeomError(f"{self.name}: pin {name} label ({x},{y}) outside its shapes")
        p = Pin(name, layer or shapes[0].layer, shapes, x, y, direction, use)
        self.pins.append(p)
        return p

    def on(self, layer_name: str) -> list[Rect]:
        return [r for r in self.shapes if r.layer == layer_name]


def write_gds(cells: list[Cell], path: str, top: str | None = None, placements=None) -> None:
    """Write cells to one GDS. placements: list of (cellname, x, y, mirror_x, mirror_y) for a top cell."""
    import gdstk
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    made = {}
    for c in cells:
        g = lib.new_cell(c.name)
        for r in c.shapes:
            L = DRAWING[r.layer]
            g.add(gdstk.rectangle((r.x0 / 1000, r.y0 / 1000), (r.x1 / 1000, r.y1 / 1000),
                                  layer=L.gds, datatype=L.datatype))
        for p in c.pins:
            P, T = PIN[p.layer], LABEL[p.layer]
            for s in p.shapes:
                g.add(gdstk.rectangle((s.x0 / 1000, s.y0 / 1000), (s.x1 / 1000, s.y1 / 1000),
                                      layer=P.gds, datatype=P.datatype))
            g.add(gdstk.Label(p.name, (p.x / 1000, p.y / 1000), layer=T.gds, texttype=T.datatype))
        made[c.name] = g
    if top:
        t = lib.new_cell(top)
        for name, x, y, mx, my in placements or []:
            c = next(c for c in cells if c.name == name)
            # gdstk: x_reflection mirrors about the x axis (flips y), applied before rotation
            rot = 0.0
            if mx and my:
                rot, refl, ox, oy = 3.141592653589793, False, x + c.width, y + c.height
            elif my:
                refl, ox, oy = True, x, y + c.height
            elif mx:
                rot, refl, ox, oy = 3.141592653589793, True, x + c.width, y
            else:
                refl, ox, oy = False, x, y
            t.add(gdstk.Reference(made[name], (ox / 1000, oy / 1000), rotation=rot, x_reflection=refl))
    lib.write_gds(path)
