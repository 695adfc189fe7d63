"""pin_access: every signal pin label (li1 label 67/5) sits on a track
crossing, inside its li1 pin shapes (67/16), and the pin has an access point
the router can actually use and get out of.

Label point (rules off_track, outside_pin, mcon_fit, mcon_overlap,
met1_spacing, unchanged): an mcon square (template mcon, 0.17) centred on the
label lies inside the pin's li1, overlaps no existing mcon, and the met1 landing
pad of the mcon (met1_pad_x x met1_pad_y = 0.29 x 0.23, the met1 of the tech
LEF's L1M1_PR: mcon + m1.5 0.06 along x, + m1.4 0.03 along y) keeps m1.2
met1_spacing (0.14) from all met1 of the cell (Euclidean, as the kit's DRC).

Escape (rule pin_access.escape). What the router found on pv_fa_ama1 (all_cells
block, 5 DRVs, met1 shorts/spacing at pins A and B): the mcon pad fitted, but
the pad sat in a 0.51 um slot between two in-cell met1 OBS bars, too narrow for
a via1 landing, and the bars plus neighbouring met1 closed the track both ways,
so every route out of the pin had to short or crowd in-cell met1. The rule,
with the numbers of the kit (sky130_fd_sc_hd__nom.tlef, sky130A_mr.drc):

  - via1 (`via`) is 0.15 x 0.15; met1 must enclose it by 0.055 (via.4a) and by
    0.085 on two adjacent edges (via.5a), so the met1 of the router's via1 is
    0.32 x 0.26 (M1M2_PR / _M) or 0.26 x 0.32 (M1M2_PR_R / _MR) - larger than
    the mcon's 0.29 x 0.23 pad. Cells have no met2, so via1 and its met2 are
    free wherever the met1 landing is.
  - A pin passes if at least one track crossing (x 0.23 + k*0.46,
    y 0.17 + k*0.34) inside the pin's li1 is an access point: the mcon fits
    inside the pin li1 and overlaps no mcon, its 0.29 x 0.23 met1 pad keeps
    0.14 from all other met1, and from that pad there is a met1 escape:
      a) a via1 met1 landing (either orientation above) centred on the
         crossing, inside the cell's x extent, keeps 0.14 from all met1; or
      b) a straight met1 wire 0.14 wide (m1.1) centred on the crossing's
         horizontal track (met1's preferred direction) or its vertical track
         keeps 0.14 from all met1 up to another track crossing where such a
         via1 landing fits; or
      c) that horizontal wire keeps 0.14 from all met1 up to the cell's left
         or right edge (the router leaves on met1 into the neighbour).
  All in-cell met1 counts as an obstacle (the LEF makes it OBS), whatever its
  net. The label crossing is tried first; the message describes its blockage.
"""
from __future__ import annotations

from pavelint.geom import Rect
from pavelint.template import Template
from pavelint.views.readers import bbox, covers, merge, rect_distance

from .violation import CellView, Violation

SCOPE = "cell"
RULES = {
    "pin_access.off_track": "label on a track crossing (x_offset + k*x_pitch, y_offset + k*y_pitch)",
    "pin_access.outside_pin": "label inside the pin's li1 pin shapes (67/16)",
    "pin_access.mcon_fit": "an mcon centred on the label fits inside the pin li1",
    "pin_access.mcon_overlap": "that mcon overlaps no existing mcon",
    "pin_access.met1_spacing": "the met1 landing pad keeps met1 spacing from other met1",
    "pin_access.escape": "some access point in the pin has a via1 landing or a clear met1 route out",
}

# kit numbers (nm): tech LEF M1M2_PR met1 = via 150 + 2*85 by 150 + 2*55; m1.1 width
VIA1_PADS = ((320, 260), (260, 320))
M1_WIDTH = 140


def _on_grid(v: int, off: int, pitch: int) -> bool:
    return (v - off) % pitch == 0


def _nearest(v: int, off: int, pitch: int) -> int:
    return off + round((v - off) / pitch) * pitch


def _box(layer: str, x: int, y: int, w: int, h: int) -> Rect:
    return Rect(layer, x - w // 2, y - h // 2, x - w // 2 + w, y - h // 2 + h)


def _blocker(r: Rect, met1: list[Rect], space: int) -> Rect | None:
    """The first met1 shape closer than space to r (None if r is clear)."""
    for o in met1:
        if rect_distance(r, o) < space:
            return o
    return None


def _via1_fits(x: int, y: int, met1, width: int, space: int) -> bool:
    for w, h in VIA1_PADS:
        r = _box("met1", x, y, w, h)
        if r.x0 >= 0 and r.x1 <= width and _blocker(r, met1, space) is None:
            return True
    return False


def _escape(x: int, y: int, met1, t: Template, width: int, height: int) -> tuple[str | None, list[str]]:
    """How met1 gets out of the access pad at (x, y): a description of the
    first escape found, or None and the reasons per direction."""
    sp, hw = t.met1_spacing, M1_WIDTH // 2
    if _via1_fits(x, y, met1, width, sp):
        return "via1 on the pad", []
    why = []
    for b in (_blocker(_box("met1", x, y, w, h), met1, sp) for w, h in VIA1_PADS):
        if b is not None:
            why.append(f"via1 landing on the pad by met1 ({b.x0 / 1000:.3f},{b.y0 / 1000:.3f})-"
                       f"({b.x1 / 1000:.3f},{b.y1 / 1000:.3f})")
            break
    xs = [v for v in range(t.track_x0, width, t.track_dx)]
    ys = [v for v in range(t.track_y0, height, t.track_dy)]
    dirs = (("left", [v for v in reversed(xs) if v < x], True, 0),
            ("right", [v for v in xs if v > x], True, width),
            ("down", [v for v in reversed(ys) if v < y], False, None),
            ("up", [v for v in ys if v > y], False, None))
    for name, steps, horiz, edge in dirs:
        blocked = None
        for v in steps:
            if horiz:
                wire = Rect("met1", min(x, v), y - hw, max(x, v), y + hw)
            else:
                wire = Rect("met1", x - hw, min(y, v), x + hw, max(y, v))
            blocked = _blocker(wire, met1, sp)
            if blocked is not None:
                break
            if (_via1_fits(v, y, met1, width, sp) if horiz else _via1_fits(x, v, met1, width, sp)):
                return f"met1 {name} to a via1 at " + (f"({v},{y})" if horiz else f"({x},{v})"), []
        if blocked is None and edge is not None:
            wire = Rect("met1", min(x, edge), y - hw, max(x, edge), y + hw)
            blocked = _blocker(wire, met1, sp)
            if blocked is None:
                return f"met1 {name} to the cell edge", []
        if blocked is not None:
            why.append(f"{name} by met1 ({blocked.x0 / 1000:.3f},{blocked.y0 / 1000:.3f})-"
                       f"({blocked.x1 / 1000:.3f},{blocked.y1 / 1000:.3f})")
        else:
            why.append(f"{name}: no via1 landing on the track")
    return None, why


def _access_points(x, y, pin_li1, li1, mcons, met1, t: Template, width: int):
    """Track crossings inside the pin li1 that are mcon access points
    (mcon fits, no mcon overlap, mcon met1 pad clear), label crossing first."""
    b = bbox(pin_li1, "li1")
    h = t.mcon // 2
    pts = [(x, y)] + sorted(
        ((px, py) for px in range(t.track_x0, width, t.track_dx) if b.x0 <= px <= b.x1
         for py in range(t.track_y0, b.y1 + 1, t.track_dy) if py >= b.y0 and (px, py) != (x, y)),
        key=lambda p: (abs(p[0] - x) + abs(p[1] - y), p))
    for px, py in pts:
        m = Rect("mcon", px - h, py - h, px + t.mcon - h, py + t.mcon - h)
        if not (covers(pin_li1, m) and covers(li1, m)):
            continue
        if any(o.overlaps(m) for o in mcons):
            continue
        if _blocker(_box("met1", px, py, t.met1_pad_x, t.met1_pad_y), met1, t.met1_spacing) is not None:
            continue
        yield px, py


def check(view: CellView, t: Template) -> list[Violation]:
    out = []
    pins = view.pins()
    li1 = merge(view.on("li1"), "li1")
    mcons = view.on("mcon")
    met1 = view.on("met1")
    for lb in view.gds.labels:
        if lb.layer != "li1.label":
            continue
        name, x, y = lb.text, lb.x, lb.y
        pt = Rect("li1.label", x, y, x, y)
        if not (_on_grid(x, t.track_x0, t.track_dx) and _on_grid(y, t.track_y0, t.track_dy)):
            nx, ny = _nearest(x, t.track_x0, t.track_dx), _nearest(y, t.track_y0, t.track_dy)
            out.append(Violation.at(view.name, "pin_access.off_track", pt,
                                    f"pin {name} label at ({x},{y}) nm is off the track grid; "
                                    f"nearest crossing ({nx},{ny})", "li1.label"))
            continue
        shapes = pins[name].shapes if name in pins else []
        if not shapes:
            out.append(Violation.at(view.name, "pin_access.outside_pin", pt,
                                    f"pin {name} label at ({x},{y}) is on no li1 pin shape (67/16)", "li1.pin"))
            continue
        h = t.mcon // 2
        m = Rect("mcon", x - h, y - h, x + t.mcon - h, y + t.mcon - h)
        pin_li1 = merge(shapes, "li1")
        if not (covers(pin_li1, m) and covers(li1, m)):
            out.append(Violation.at(view.name, "pin_access.mcon_fit", m,
                                    f"pin {name}: a {t.mcon} nm mcon centred on ({x},{y}) does not fit "
                                    f"inside the pin's li1"))
        for o in mcons:
            if o.overlaps(m):
                out.append(Violation.at(view.name, "pin_access.mcon_overlap", o,
                                        f"pin {name}: access mcon at ({x},{y}) overlaps an existing mcon"))
        px, py = t.met1_pad_x, t.met1_pad_y
        pad = Rect("met1", x - px // 2, y - py // 2, x - px // 2 + px, y - py // 2 + py)
        for o in met1:
            d = rect_distance(pad, o)
            if d < t.met1_spacing:
                out.append(Violation.at(view.name, "pin_access.met1_spacing", o,
                                        f"pin {name}: met1 pad {px}x{py} at ({x},{y}) is {d:.0f} nm from "
                                        f"met1 ({o.x0},{o.y0})-({o.x1},{o.y1}), need {t.met1_spacing}"))
        label_why = None
        escaped = False
        for ax, ay in _access_points(x, y, pin_li1, li1, mcons, met1, t, view.width):
            how, why = _escape(ax, ay, met1, t, view.width, view.height)
            if how is not None:
                escaped = True
                break
            if (ax, ay) == (x, y):
                label_why = why
        if not escaped:
            detail = ("; at the label: " + "; ".join(label_why)) if label_why else ""
            out.append(Violation.at(view.name, "pin_access.escape", pad,
                                    f"pin {name}: no access point with a met1 way out (via1 landing "
                                    f"{VIA1_PADS[0][0]}x{VIA1_PADS[0][1]} nm or a {M1_WIDTH} nm met1 wire "
                                    f"to a via1 landing / cell edge, {t.met1_spacing} nm from all met1)"
                                    f"{detail}"))
    return out
