"""abutment: every ordered pair of cells (A, B), A with itself included, each
in orientation N and FN (mirrored in x), placed side by side (A at x=0, B at
x=width(A)); and every cell against the mirrored (FS) row sharing a rail.

Side by side:
  abutment.rail            met1 VGND/VPWR at each cell's abutting edge is exactly
                           the template rail (centred on y=0 / y=height, rail width)
  abutment.nwell           each cell's nwell covers its abutting edge over the
                           template band nwell_y0..nwell_y1
  abutment.implant_overlap nsdm of one cell overlaps psdm of the other
  abutment.implant_gap     same implant of the two cells neither merges nor keeps
                           nsd.2/psd.2 spacing (a sliver, notch or corner touch)
Mirrored rows (cell in N, a cell in FS above sharing VPWR / below sharing VGND):
  abutment.mirror_rail     at every x the rail covers the shared edge, reaches at most
                           rail_w/2 past it and no less inside than outside, so that
                           it lies within the FS row's rail (centred rail; inward tabs
                           allowed; the width at the abutting edges is abutment.rail)
  abutment.mirror_nwell    nwell reaches the VPWR edge at every x, so that it meets the
                           FS row's (its band's lower edge is well_implant's / abutment.nwell's)
  abutment.mirror_implant  implants of the two rows overlap (nsdm/psdm) or leave
                           a same-implant gap below spacing (x alignment is free,
                           so y-extents are compared)

Violations are attributed to the cell whose geometry is at fault; the message
names the pair, the orientations and the abutment x (nm).
"""
from __future__ import annotations


from pavelint.geom import Rect
from pavelint.template import Template

from .violation import Violation
from pavelint.views.readers import intervals_at_x, intersect, merge, rect_distance, x_columns, _merge_iv

SCOPE = "library"
IMPLANT_SPACE = 380   # nsd.2 / psd.2 (kit rule): implant spacing, also notch
IMPLANTS = ("nsdm", "psdm")
RULES = {
    "abutment.rail": "met1 rails continuous across the abutment (template y-range and width)",
    "abutment.nwell": "nwell covers the abutting edge over the template band",
    "abutment.implant_overlap": "no nsdm/psdm overlap across the abutment",
    "abutment.implant_gap": "no same-implant gap/notch below nsd.2/psd.2 across the abutment",
    "abutment.mirror_rail": "rails centred on the row edge (mirrored rows share them)",
    "abutment.mirror_nwell": "nwell reaches the VPWR edge so mirrored rows' nwell merge",
    "abutment.mirror_implant": "implants of mirrored rows compatible",
}
HALF = 2.5   # sample half a grid step inside an edge


def _orient(rects, w: int, o: str, dx: int = 0) -> list[Rect]:
    if o == "FN":
        rects = [r.mirrored_x(w) for r in rects]
    return [r.moved(dx) for r in rects] if dx else list(rects)


class _Lib:
    """Per-cell oriented geometry and edge findings, cached over the pair loop."""

    def __init__(self, views: dict, t: Template):
        self.v = views
        self.t = t
        self.edge_cache = {}

    def shapes(self, name, layer, o, dx=0):
        v = self.v[name]
        return _orient(v.on(layer), v.width, o, dx)

    def edge_problems(self, name: str, o: str, side: str):
        """Rail and nwell findings at one edge ('L' or 'R') of a cell in orientation o.
        Returns [(rule, layer, y0, y1, text)] in the cell's oriented coordinates."""
        key = (name, o, side)
        if key in self.edge_cache:
            return self.edge_cache[key]
        t, v = self.t, self.v[name]
        w, H = v.width, t.height
        xs = (w - HALF) if side == "R" else HALF
        out = []
        met1 = self.shapes(name, "met1", o)
        hw = t.rail_w // 2
        for net, c in (("VGND", 0), ("VPWR", H)):
            ivs = intervals_at_x(met1, xs)
            hit = [iv for iv in ivs if iv[0] <= c <= iv[1]]
            want = (c - hw, c + hw)
            if not hit:
                out.append(("abutment.rail", "met1", want[0], want[1],
                            f"no {net} met1 rail at the edge (want y {want[0]}..{want[1]})"))
            elif hit[0] != want:
                out.append(("abutment.rail", "met1", hit[0][0], hit[0][1],
                            f"{net} met1 at the edge spans y {hit[0][0]}..{hit[0][1]}, "
                            f"template rail is {want[0]}..{want[1]}"))
        nw = self.shapes(name, "nwell", o)
        ivs = intervals_at_x(nw, xs)
        y0, y1 = t.nwell_y
        if not any(a <= y0 and b >= y1 for a, b in ivs):
            got = ", ".join(f"{a}..{b}" for a, b in ivs) or "none"
            out.append(("abutment.nwell", "nwell", y0, y1,
                        f"nwell at the edge covers y {got}, template band is {y0}..{y1}"))
        self.edge_cache[key] = out
        return out


def _touch_ok(a: Rect, b: Rect) -> bool:
    """Same-layer shapes that overlap or share an edge of positive length merge."""
    if a.overlaps(b):
        return True
    if (a.x1 == b.x0 or b.x1 == a.x0) and min(a.y1, b.y1) > max(a.y0, b.y0):
        return True
    if (a.y1 == b.y0 or b.y1 == a.y0) and min(a.x1, b.x1) > max(a.x0, b.x0):
        return True
    return False


def _gap_box(a: Rect, b: Rect, layer: str) -> Rect:
    """The box between two disjoint rectangles (their facing edges)."""
    def span(a0, a1, b0, b1):
        if a1 <= b0:
            return a1, b0
        if b1 <= a0:
            return b1, a0
        return max(a0, b0), min(a1, b1)
    x0, x1 = span(a.x0, a.x1, b.x0, b.x1)
    y0, y1 = span(a.y0, a.y1, b.y0, b.y1)
    return Rect(layer, x0, y0, x1, y1)


def _side_by_side(lib: _Lib, a: str, oa: str, b: str, ob: str) -> list[Violation]:
    t = lib.t
    wa = lib.v[a].width
    pair = f"{a}({oa})|{b}({ob}) abutting at x={wa}"
    out = []
    for cell, o, side, dx in ((a, oa, "R", 0), (b, ob, "L", wa)):
        for rule, layer, y0, y1, text in lib.edge_problems(cell, o, side):
            x = wa
            out.append(Violation(cell, rule, layer, x - 5 if side == "R" else x, y0,
                                 x if side == "R" else x + 5, y1, f"{pair}: {cell} {text}"))
    A = {L: merge(lib.shapes(a, L, oa), L) for L in IMPLANTS}
    B = {L: merge(lib.shapes(b, L, ob, wa), L) for L in IMPLANTS}
    wb = lib.v[b].width
    for la, lb in (("nsdm", "psdm"), ("psdm", "nsdm")):
        for r in intersect(A[la], B[lb], la):
            a_out = any(s.x1 > wa for s in A[la])
            cell = a if a_out or not any(s.x0 < wa for s in B[lb]) else b
            out.append(Violation(cell, "abutment.implant_overlap", f"{la}/{lb}", r.x0, r.y0, r.x1, r.y1,
                                 f"{pair}: {a} {la} overlaps {b} {lb}"))
    for L in IMPLANTS:
        for ra in A[L]:
            if ra.x1 < wa - IMPLANT_SPACE:
                continue
            for rb in B[L]:
                if rb.x0 > wa + IMPLANT_SPACE or _touch_ok(ra, rb):
                    continue
                d = rect_distance(ra, rb)
                if d < IMPLANT_SPACE:
                    box = _gap_box(ra, rb, L)
                    kind = "corner touch" if d == 0 else f"gap {d:.0f} nm"
                    # blame the cell whose implant stops short of its edge, else the left one
                    cell = b if rb.x0 > wa else a
                    out.append(Violation(cell, "abutment.implant_gap", L, box.x0, box.y0, box.x1, box.y1,
                                         f"{pair}: {L} {kind} between y {ra.y0}..{ra.y1} ({a}) and "
                                         f"{rb.y0}..{rb.y1} ({b}), below {IMPLANT_SPACE} nm (nsd.2/psd.2)"))
    return out


def _mirror_cell(lib: _Lib, name: str) -> list[Violation]:
    t, v = lib.t, lib.v[name]
    H, w = t.height, v.width
    out = []
    met1 = v.on("met1")
    hw = t.rail_w // 2
    for net, c in (("VGND", 0), ("VPWR", H)):
        bad = []
        for x0, x1 in x_columns(met1, 0, w):
            ivs = intervals_at_x(met1, (x0 + x1) / 2)
            hit = [iv for iv in ivs if iv[0] <= c <= iv[1]]
            if not hit:
                bad.append((x0, x1, None))
                continue
            lo, hi = hit[0]
            outer, inner = (hi - c, c - lo) if c else (c - lo, hi - c)
            if outer > hw or inner < outer:
                bad.append((x0, x1, hit[0]))
        for x0, x1, iv in bad:
            got = f"met1 y {iv[0]}..{iv[1]}" if iv else "no rail"
            y0, y1 = iv if iv else (c - hw, c + hw)
            out.append(Violation(name, "abutment.mirror_rail", "met1", x0, y0, x1, y1,
                                 f"{name}(N) with a FS row sharing {net}: {got} at x {x0}..{x1}; the rail "
                                 f"may reach at most {hw} nm past y={c} and no less inside than outside, "
                                 f"or it sticks out of the mirrored row's rail"))
    nw = v.on("nwell")
    for x0, x1 in x_columns(nw, 0, w):
        ivs = intervals_at_x(nw, (x0 + x1) / 2)
        if not any(a < H <= b for a, b in ivs):
            got = ", ".join(f"{a}..{b}" for a, b in ivs) or "none"
            out.append(Violation(name, "abutment.mirror_nwell", "nwell", x0, H - 5, x1, H,
                                 f"{name}(N) under a FS row sharing VPWR: nwell at x {x0}..{x1} covers y {got}, "
                                 f"does not reach the VPWR edge y={H}: the two rows' nwell would not merge"))
    return out


def _y_ivs(rects):
    return _merge_iv([(r.y0, r.y1) for r in rects])


def _mirror_pair(lib: _Lib, a: str, b: str) -> list[Violation]:
    """a in N at y 0..H; b in FS above (sharing VPWR) and below (sharing VGND)."""
    t, H = lib.t, lib.t.height
    out = []
    A = {L: _y_ivs(lib.v[a].on(L)) for L in IMPLANTS}
    for where, f in (("above, sharing VPWR", lambda y: 2 * H - y), ("below, sharing VGND", lambda y: -y)):
        B = {L: _merge_iv([tuple(sorted((f(y0), f(y1)))) for y0, y1 in _y_ivs(lib.v[b].on(L))]) for L in IMPLANTS}
        tag = f"{a}(N) with {b}(FS) {where}"
        wa = lib.v[a].width
        for la, lb in (("nsdm", "psdm"), ("psdm", "nsdm")):
            for a0, a1 in A[la]:
                for b0, b1 in B[lb]:
                    lo, hi = max(a0, b0), min(a1, b1)
                    if hi > lo:
                        out.append(Violation(a, "abutment.mirror_implant", f"{la}/{lb}", 0, lo, wa, hi,
                                             f"{tag}: {a} {la} y {a0}..{a1} overlaps {b} {lb} y {b0}..{b1}"))
        for L in IMPLANTS:
            for a0, a1 in A[L]:
                for b0, b1 in B[L]:
                    g = max(b0 - a1, a0 - b1)
                    if 0 < g < IMPLANT_SPACE:
                        lo, hi = (a1, b0) if b0 >= a1 else (b1, a0)
                        out.append(Violation(a, "abutment.mirror_implant", L, 0, lo, wa, hi,
                                             f"{tag}: {L} gap {g} nm between y {a0}..{a1} and {b0}..{b1}, "
                                             f"below {IMPLANT_SPACE} nm (nsd.2/psd.2)"))
    return out


def check(views, t: Template) -> list[Violation]:
    views = {v.name: v for v in (views.values() if isinstance(views, dict) else views)}
    # cells without a usable boundary are reported by site_width
    views = {n: v for n, v in views.items() if v.boundary is not None and v.width > 0}
    lib = _Lib(views, t)
    names = sorted(views)
    out = []
    for a in names:
        for b in names:
            for oa in ("N", "FN"):
                for ob in ("N", "FN"):
                    out += _side_by_side(lib, a, oa, b, ob)
            out += _mirror_pair(lib, a, b)
        out += _mirror_cell(lib, a)
    return sorted(set(out))
