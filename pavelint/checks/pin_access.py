"""pin_access: every signal pin label (li1 label 67/5) sits on a track
crossing, inside its li1 pin shapes (67/16), with a via-free access point
there: an mcon square (template mcon) centred on the label lies inside the
pin's li1, overlaps no existing mcon, and a met1 landing pad
(met1_pad_x x met1_pad_y) centred there keeps met1_spacing from all met1 of
the cell (Euclidean distance, as the kit's DRC measures)."""
from __future__ import annotations

from pavelint.geom import Rect
from pavelint.template import Template
from pavelint.views.readers import covers, merge, rect_distance

from .violation import CellView, Violation

SCOPE = "cell"
RULES = {
    "pin_access.off_track": "label on a track crossing (x_offset + k*x_pitch, y_offset + k*y_pitch)",
    "pin_access.outside_pin": "label inside the pin's li1 pin shapes (67/16)",
    "pin_access.mcon_fit": "an mcon centred on the label fits inside the pin li1",
    "pin_access.mcon_overlap": "that mcon overlaps no existing mcon",
    "pin_access.met1_spacing": "the met1 landing pad keeps met1 spacing from other met1",
}


def _on_grid(v: int, off: int, pitch: int) -> bool:
    return (v - off) % pitch == 0


def _nearest(v: int, off: int, pitch: int) -> int:
    return off + round((v - off) / pitch) * pitch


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
    return out
