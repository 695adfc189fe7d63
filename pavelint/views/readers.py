"""Readers for the built views: GDS (through gdstk) and LEF (own small parser).

Everything comes back in integer nanometres as ``geom.Rect`` with a layer
*name*: drawing layers by their geom names ("li1", "nwell", ...), pin purposes
as "li1.pin", "met1.pin", "nwell.pin", "pwell.pin", label purposes as
"li1.label", ...; any other GDS layer as "L/D". LEF shapes carry the LEF
layer name ("li1", "met1", "nwell", "pwell").

Malformed input raises ReadError with a one-line message "file: what is wrong".

The module also holds the small rectilinear region algebra the checks use
(canonical disjoint rectangles, boolean ops, coverage): the same slab
decomposition turns rectilinear GDS polygons into rectangles.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from pavelint.geom import DRAWING, LABEL, PIN, Rect


class ReadError(ValueError):
    """Unreadable or malformed view file; str() is one line 'file: what is wrong'."""


# ----------------------------------------------------------------------------
# Region algebra on rectilinear areas (lists of Rect, all on one layer)
# ----------------------------------------------------------------------------
def _merge_iv(ivs):
    out = []
    for a, b in sorted(ivs):
        if a >= b:
            continue
        if out and a <= out[-1][1]:
            if b > out[-1][1]:
                out[-1][1] = b
        else:
            out.append([a, b])
    return [tuple(i) for i in out]


def _iv_op(a, b, op):
    """Boolean of two merged interval lists: op in 'or', 'and', 'sub'."""
    if op == "or":
        return _merge_iv(list(a) + list(b))
    pts = sorted({p for iv in a for p in iv} | {p for iv in b for p in iv})
    out = []
    for lo, hi in zip(pts, pts[1:]):
        m = (lo + hi) / 2
        ina = any(x0 <= m <= x1 for x0, x1 in a)
        inb = any(x0 <= m <= x1 for x0, x1 in b)
        keep = (ina and inb) if op == "and" else (ina and not inb)
        if keep:
            out.append((lo, hi))
    return _merge_iv(out)


def _slabs(rects):
    """y-slabs [(y0, y1, merged x-intervals)] of a set of rectangles."""
    ys = sorted({r.y0 for r in rects} | {r.y1 for r in rects})
    out = []
    for y0, y1 in zip(ys, ys[1:]):
        ivs = _merge_iv([(r.x0, r.x1) for r in rects if r.y0 <= y0 and r.y1 >= y1])
        out.append((y0, y1, ivs))
    return out


def _from_slabs(slabs, layer):
    """Canonical rectangles: x-intervals per slab, merged vertically when equal."""
    open_: dict = {}
    done = []
    prev_y1 = None
    for y0, y1, ivs in slabs:
        nxt = {}
        for iv in ivs:
            if iv in open_ and prev_y1 == y0:
                nxt[iv] = open_.pop(iv)
            else:
                nxt[iv] = y0
        for iv, ys in open_.items():
            done.append(Rect(layer, iv[0], ys, iv[1], prev_y1))
        open_ = nxt
        prev_y1 = y1
    for iv, ys in open_.items():
        done.append(Rect(layer, iv[0], ys, iv[1], prev_y1))
    return sorted(done, key=lambda r: (r.y0, r.x0, r.y1, r.x1))


def _boolean(a, b, op, layer):
    a, b = list(a), list(b)
    ys = sorted({r.y0 for r in a + b} | {r.y1 for r in a + b})
    slabs = []
    for y0, y1 in zip(ys, ys[1:]):
        ia = _merge_iv([(r.x0, r.x1) for r in a if r.y0 <= y0 and r.y1 >= y1])
        ib = _merge_iv([(r.x0, r.x1) for r in b if r.y0 <= y0 and r.y1 >= y1])
        ivs = _iv_op(ia, ib, op)
        if ivs:
            slabs.append((y0, y1, ivs))
    return _from_slabs(slabs, layer)


def _layer_of(rects, layer):
    if layer is not None:
        return layer
    for r in rects:
        return r.layer
    return ""


def merge(rects, layer: str | None = None) -> list[Rect]:
    """Canonical disjoint rectangles covering the union of rects (deterministic)."""
    rects = list(rects)
    return _boolean(rects, [], "or", _layer_of(rects, layer))


def subtract(a, b, layer: str | None = None) -> list[Rect]:
    a = list(a)
    return _boolean(a, list(b), "sub", _layer_of(a, layer))


def intersect(a, b, layer: str | None = None) -> list[Rect]:
    a = list(a)
    return _boolean(a, list(b), "and", _layer_of(a, layer))


def same_area(a, b) -> bool:
    """True if the two rectangle sets cover exactly the same area."""
    key = lambda rs: [(r.x0, r.y0, r.x1, r.y1) for r in merge(rs, "")]
    return key(a) == key(b)


def covers(region, r: Rect) -> bool:
    return not subtract([r], region)


def area(rects) -> int:
    return sum(r.w * r.h for r in merge(rects, ""))


def bbox(rects, layer: str | None = None) -> Rect | None:
    rects = list(rects)
    if not rects:
        return None
    return Rect(_layer_of(rects, layer), min(r.x0 for r in rects), min(r.y0 for r in rects),
                max(r.x1 for r in rects), max(r.y1 for r in rects))


def intervals_at_x(rects, x: float) -> list[tuple[int, int]]:
    """Merged y-intervals of the area on the vertical line at x (x strictly inside a column)."""
    return _merge_iv([(r.y0, r.y1) for r in rects if r.x0 < x < r.x1])


def intervals_at_y(rects, y: float) -> list[tuple[int, int]]:
    return _merge_iv([(r.x0, r.x1) for r in rects if r.y0 < y < r.y1])


def x_columns(rects, x0: int, x1: int) -> list[tuple[int, int]]:
    """The x-ranges between consecutive vertical edges of rects, clipped to [x0, x1]."""
    xs = sorted({x0, x1} | {v for r in rects for v in (r.x0, r.x1) if x0 < v < x1})
    return list(zip(xs, xs[1:]))


def horizontal_edges(rects) -> list[int]:
    """y coordinates where the merged area has a horizontal boundary edge."""
    slabs = _slabs(list(rects))
    edges = set()
    prev = None
    prev_y1 = None
    for y0, y1, ivs in slabs:
        below = prev if prev_y1 == y0 else []
        if ivs != below:
            edges.add(y0)
        prev, prev_y1 = ivs, y1
    if prev:
        edges.add(prev_y1)
    # a slab sequence can end in an empty slab: a boundary under it was already added
    return sorted(edges)


def rect_distance(a: Rect, b: Rect) -> float:
    """Euclidean distance between two rectangles (0 when they touch or overlap)."""
    dx = max(0, a.x0 - b.x1, b.x0 - a.x1)
    dy = max(0, a.y0 - b.y1, b.y0 - a.y1)
    return (dx * dx + dy * dy) ** 0.5


def polygon_to_rects(points, layer: str, where: str = "") -> list[Rect]:
    """Decompose a closed rectilinear polygon (integer nm vertices) into rectangles.
    Raises ValueError if an edge is not horizontal or vertical."""
    pts = [tuple(p) for p in points]
    if len(pts) > 1 and pts[0] == pts[-1]:
        pts = pts[:-1]
    n = len(pts)
    vert = []
    for i in range(n):
        (ax, ay), (bx, by) = pts[i], pts[(i + 1) % n]
        if ax != bx and ay != by:
            raise ValueError(f"{where}non-Manhattan polygon on {layer}: edge ({ax},{ay})-({bx},{by}) nm")
        if ax == bx and ay != by:
            vert.append((ax, min(ay, by), max(ay, by)))
    if n < 4:
        raise ValueError(f"{where}non-Manhattan polygon on {layer}: {n} vertices")
    ys = sorted({p[1] for p in pts})
    slabs = []
    for y0, y1 in zip(ys, ys[1:]):
        xs = sorted(x for x, e0, e1 in vert if e0 <= y0 and e1 >= y1)
        ivs = _merge_iv([(xs[i], xs[i + 1]) for i in range(0, len(xs) - 1, 2)])
        if ivs:
            slabs.append((y0, y1, ivs))
    return _from_slabs(slabs, layer)


# ----------------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------------
_NAMES = {}
for _n, _l in DRAWING.items():
    _NAMES[(_l.gds, _l.datatype)] = _n
for _k, _l in PIN.items():
    _NAMES[(_l.gds, _l.datatype)] = f"{_k}.pin"
for _k, _l in LABEL.items():
    _NAMES[(_l.gds, _l.datatype)] = f"{_k}.label"


def layer_name(gds: int, datatype: int) -> str:
    return _NAMES.get((gds, datatype), f"{gds}/{datatype}")


@dataclass(frozen=True)
class Label:
    text: str
    layer: str        # name, e.g. "li1.label"
    gds: int
    datatype: int
    x: int            # nm
    y: int


@dataclass
class GdsCell:
    name: str
    path: str
    rects: dict = field(default_factory=dict)     # layer name -> list[Rect] (nm)
    labels: list = field(default_factory=list)    # list[Label]

    def on(self, layer: str) -> list[Rect]:
        return self.rects.get(layer, [])


def _nm(v: float, scale: float, path, what) -> int:
    x = v * scale
    r = round(x)
    if abs(x - r) > 1e-3:
        raise ReadError(f"{path}: {what}: coordinate {x:.4f} nm is not a whole nanometre")
    return int(r)


def read_gds(path, cell: str | None = None) -> GdsCell:
    """Read one cell of a GDS file (default: the cell named like the file, else the
    only top cell), flattened, as per-layer rectangles and labels in nm."""
    import gdstk
    path = Path(path)
    try:
        with open(path, "rb") as f:
            head = f.read(4)
    except FileNotFoundError:
        raise ReadError(f"{path}: file not found") from None
    except OSError as e:
        raise ReadError(f"{path}: cannot read ({e.strerror})") from None
    if head != b"\x00\x06\x00\x02":
        raise ReadError(f"{path}: not a GDS stream (no HEADER record)")
    try:
        lib = gdstk.read_gds(str(path))
    except Exception as e:  # gdstk raises plain errors on bad streams
        raise ReadError(f"{path}: not a readable GDS ({type(e).__name__}: {e})") from None
    cells = {c.name: c for c in lib.cells}
    want = cell or path.stem
    if want in cells:
        g = cells[want]
    else:
        if cell:
            raise ReadError(f"{path}: no cell named {cell}")
        tops = lib.top_level()
        if len(tops) != 1:
            raise ReadError(f"{path}: no cell named {want} and {len(tops)} top cells")
        g = tops[0]
    scale = lib.unit / 1e-9
    if g.references:
        g = g.copy(g.name).flatten()
    out = GdsCell(g.name, str(path))
    polys = list(g.polygons)
    for p in g.paths:
        polys.extend(p.to_polygons())
    for poly in polys:
        name = layer_name(poly.layer, poly.datatype)
        where = f"{name} polygon near ({poly.points[0][0]:.3f},{poly.points[0][1]:.3f}) um: "
        pts = [(_nm(x, scale, path, where), _nm(y, scale, path, where)) for x, y in poly.points]
        try:
            rs = polygon_to_rects(pts, name)
        except ValueError as e:
            raise ReadError(f"{path}: cell {g.name}: {where}{e}") from None
        out.rects.setdefault(name, []).extend(rs)
    for lb in g.labels:
        x, y = lb.origin
        out.labels.append(Label(lb.text, layer_name(lb.layer, lb.texttype), lb.layer, lb.texttype,
                                _nm(x, scale, path, f"label {lb.text}"), _nm(y, scale, path, f"label {lb.text}")))
    for k in out.rects:
        out.rects[k].sort(key=lambda r: (r.y0, r.x0, r.y1, r.x1))
    out.labels.sort(key=lambda l: (l.text, l.layer, l.x, l.y))
    return out


# ----------------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------------
@dataclass
class LefSite:
    name: str
    cls: str = ""
    symmetry: str = ""
    width: int = 0
    height: int = 0


@dataclass
class LefPin:
    name: str
    direction: str = ""
    use: str = ""
    shape: str = ""
    ports: list = field(default_factory=list)     # list[Rect], layer = LEF layer name

    def on(self, layer: str) -> list[Rect]:
        return [r for r in self.ports if r.layer == layer]


@dataclass
class LefMacro:
    name: str
    cls: str = ""
    foreign: str = ""
    origin: tuple = (0, 0)
    width: int | None = None
    height: int | None = None
    symmetry: str = ""
    site: str = ""
    pins: dict = field(default_factory=dict)      # name -> LefPin
    obs: list = field(default_factory=list)       # list[Rect]


@dataclass
class LefLibrary:
    path: str
    version: str = ""
    database_microns: int | None = None
    sites: dict = field(default_factory=dict)
    macros: dict = field(default_factory=dict)


_TOK = re.compile(r'"[^"\n]*"|;|[^\s;]+')


class _Toks:
    def __init__(self, text: str, path: str):
        self.path = path
        self.toks = []
        for ln, line in enumerate(text.splitlines(), 1):
            line = line.split("#", 1)[0]
            for m in _TOK.finditer(line):
                self.toks.append((m.group(0), ln))
        self.i = 0

    def err(self, msg, ln=None):
        if ln is None:
            ln = self.toks[min(self.i, len(self.toks) - 1)][1] if self.toks else 0
        return ReadError(f"{self.path}:{ln}: {msg}")

    def peek(self):
        return self.toks[self.i][0] if self.i < len(self.toks) else None

    def next(self, what="a token"):
        if self.i >= len(self.toks):
            raise self.err(f"unexpected end of file, expected {what}")
        t = self.toks[self.i]
        self.i += 1
        return t[0]

    def expect(self, tok):
        got = self.next(repr(tok))
        if got != tok:
            self.i -= 1
            raise self.err(f"expected '{tok}', got '{got}'")

    def statement(self, strict=True):
        """Tokens up to ';' (consumed)."""
        out = []
        while True:
            t = self.next("';'")
            if t == ";":
                return out
            if strict and t in ("END", "MACRO", "PIN", "PORT", "OBS") and out:
                self.i -= 1
                raise self.err(f"missing ';' before '{t}'")
            out.append(t)

    def num(self, tok):
        try:
            v = Decimal(tok) * 1000
        except InvalidOperation:
            raise self.err(f"expected a number, got '{tok}'") from None
        if v != v.to_integral_value():
            raise self.err(f"coordinate {tok} um is not a whole nanometre")
        return int(v)

    def skip_block(self, name):
        """Skip to 'END name'."""
        while True:
            t = self.next(f"'END {name}'")
            if t == "END" and self.peek() == name:
                self.i += 1
                return

    def end(self, name):
        t = self.next(f"'END {name}'")
        if t != "END":
            self.i -= 1
            raise self.err(f"expected 'END {name}', got '{t}'")
        n = self.next(name)
        if n != name:
            self.i -= 1
            raise self.err(f"'END {n}' closes {name}")


def _rects(tk: _Toks, stop: str) -> list[Rect]:
    """LAYER/RECT statements up to 'END' (not consumed)."""
    out, layer = [], None
    while tk.peek() != "END":
        if tk.peek() is None:
            raise tk.err(f"unexpected end of file in {stop}")
        st = tk.statement()
        if not st:
            continue
        kw = st[0]
        if kw == "LAYER":
            if len(st) < 2:
                raise tk.err("LAYER without a name")
            layer = st[1]
        elif kw == "RECT":
            if layer is None:
                raise tk.err("RECT before any LAYER")
            nums = st[1:]
            if nums and nums[0] == "MASK":
                nums = nums[2:]
            if len(nums) != 4:
                raise tk.err(f"RECT needs 4 numbers, got {len(nums)}")
            x0, y0, x1, y1 = (tk.num(v) for v in nums)
            if x0 == x1 or y0 == y1:
                raise tk.err(f"RECT {' '.join(nums)} has zero area")
            out.append(Rect(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        elif kw in ("POLYGON", "PATH", "VIA"):
            raise tk.err(f"{kw} in {stop} is not supported (only LAYER/RECT)")
        else:
            pass  # WIDTH, SPACING, DESIGNRULEWIDTH ... carry no shape
    return out


def _pin(tk: _Toks, name: str) -> LefPin:
    p = LefPin(name)
    while True:
        t = tk.peek()
        if t is None:
            raise tk.err(f"unexpected end of file in PIN {name}")
        if t == "END":
            tk.end(name)
            return p
        if t == "PORT":
            tk.next()
            p.ports.extend(_rects(tk, f"PIN {name} PORT"))
            tk.expect("END")
            continue
        st = tk.statement()
        if not st:
            continue
        kw = st[0]
        if kw == "DIRECTION":
            p.direction = " ".join(st[1:])
        elif kw == "USE":
            p.use = " ".join(st[1:])
        elif kw == "SHAPE":
            p.shape = " ".join(st[1:])


def _macro(tk: _Toks, name: str) -> LefMacro:
    m = LefMacro(name)
    while True:
        t = tk.peek()
        if t is None:
            raise tk.err(f"unexpected end of file in MACRO {name}")
        if t == "END":
            tk.end(name)
            return m
        if t == "PIN":
            tk.next()
            pn = tk.next("a pin name")
            if pn in m.pins:
                raise tk.err(f"MACRO {name}: PIN {pn} defined twice")
            m.pins[pn] = _pin(tk, pn)
            continue
        if t == "OBS":
            tk.next()
            m.obs.extend(_rects(tk, f"MACRO {name} OBS"))
            tk.expect("END")
            continue
        st = tk.statement()
        if not st:
            continue
        kw = st[0]
        if kw == "CLASS":
            m.cls = " ".join(st[1:])
        elif kw == "FOREIGN":
            m.foreign = st[1] if len(st) > 1 else ""
        elif kw == "ORIGIN":
            if len(st) != 3:
                raise tk.err("ORIGIN needs 2 numbers")
            m.origin = (tk.num(st[1]), tk.num(st[2]))
        elif kw == "SIZE":
            if len(st) != 4 or st[2] != "BY":
                raise tk.err("SIZE must be 'SIZE w BY h'")
            m.width, m.height = tk.num(st[1]), tk.num(st[3])
        elif kw == "SYMMETRY":
            m.symmetry = " ".join(st[1:])
        elif kw == "SITE":
            m.site = st[1] if len(st) > 1 else ""


def _site(tk: _Toks, name: str) -> LefSite:
    s = LefSite(name)
    while True:
        t = tk.peek()
        if t is None:
            raise tk.err(f"unexpected end of file in SITE {name}")
        if t == "END":
            tk.end(name)
            return s
        st = tk.statement()
        if not st:
            continue
        if st[0] == "CLASS":
            s.cls = " ".join(st[1:])
        elif st[0] == "SYMMETRY":
            s.symmetry = " ".join(st[1:])
        elif st[0] == "SIZE":
            if len(st) != 4 or st[2] != "BY":
                raise tk.err("SIZE must be 'SIZE w BY h'")
            s.width, s.height = tk.num(st[1]), tk.num(st[3])


def parse_lef(text: str, path: str = "<lef>") -> LefLibrary:
    tk = _Toks(text, path)
    lib = LefLibrary(path)
    while tk.peek() is not None:
        t = tk.next()
        if t == "MACRO":
            name = tk.next("a macro name")
            if name in lib.macros:
                raise tk.err(f"MACRO {name} defined twice")
            lib.macros[name] = _macro(tk, name)
        elif t == "SITE":
            name = tk.next("a site name")
            lib.sites[name] = _site(tk, name)
        elif t == "UNITS":
            while True:
                if tk.peek() == "END":
                    tk.end("UNITS")
                    break
                st = tk.statement()
                if st[:2] == ["DATABASE", "MICRONS"] and len(st) == 3:
                    try:
                        lib.database_microns = int(st[2])
                    except ValueError:
                        raise tk.err(f"bad DATABASE MICRONS '{st[2]}'") from None
        elif t == "END":
            n = tk.next("LIBRARY")
            if n != "LIBRARY":
                tk.i -= 1
                raise tk.err(f"unexpected 'END {n}' at top level")
            if tk.peek() is not None:
                raise tk.err("text after END LIBRARY")
            return lib
        elif t in ("LAYER", "VIA", "VIARULE", "PROPERTYDEFINITIONS", "SPACING", "NONDEFAULTRULE"):
            name = "PROPERTYDEFINITIONS" if t == "PROPERTYDEFINITIONS" else (
                "SPACING" if t == "SPACING" else tk.next("a name"))
            tk.skip_block(name)
        else:
            tk.i -= 1
            st = tk.statement(strict=False)
            if st[0] == "VERSION":
                lib.version = st[1] if len(st) > 1 else ""
            elif st[0] not in ("BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE",
                               "NOWIREEXTENSIONATPIN", "MANUFACTURINGGRID", "CLEARANCEMEASURE",
                               "USEMINSPACING"):
                raise tk.err(f"unknown statement '{st[0]}'")
    return lib


def read_lef(path) -> LefLibrary:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ReadError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as e:
        raise ReadError(f"{path}: cannot read ({e})") from None
    return parse_lef(text, str(path))
