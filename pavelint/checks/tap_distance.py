"""tap_distance: latch-up (LU.2 / LU.3): every diffusion of a cell as placed
in a row is within max_tap_distance of a tap of the opposite kind.

The row is built as a placer builds it: tap cells (template tap_cell) every
tap_pitch (rounded down to whole sites), and copies of the cell filling the
space between them from the left tap on, in orientation N and, in a second
row, FN. n-diff (65/20 under nsdm) needs a ptap (65/44 under psdm), p-diff
(65/20 under psdm) an ntap (65/44 under nsdm); taps drawn in the cell itself
count as well. Distance is the Euclidean distance between shapes and must be
below max_tap_distance (LU: "< 15 um").

  tap_distance.no_tap_cell  the template's tap cell is not in the library
  tap_distance.missing_tap  the tap cell lacks a ptap or an ntap
  tap_distance.no_implant   a diff or tap under neither nsdm nor psdm
  tap_distance.too_wide     the cell between two taps cannot keep its diffusion in range
  tap_distance.too_far      a diffusion out of range of a tap in the pitch row
"""
from __future__ import annotations

from pavelint.template import Template
from pavelint.views.readers import intersect, merge, rect_distance

from .violation import CellView, Violation

SCOPE = "library"
RULES = {
    "tap_distance.no_tap_cell": "the tap cell named in the template exists",
    "tap_distance.missing_tap": "the tap cell has a ptap and an ntap",
    "tap_distance.no_implant": "every diff/tap under nsdm or psdm",
    "tap_distance.too_wide": "a cell between two adjacent taps keeps all diffusion in range",
    "tap_distance.too_far": "every diffusion within max_tap_distance of a tap in the pitch row",
}


def classify(view: CellView, layer: str):
    """Split diff or tap shapes of a cell into (n-type, p-type, neither) by implant."""
    ns, ps = merge(view.on("nsdm"), "nsdm"), merge(view.on("psdm"), "psdm")
    n, p, none = [], [], []
    for r in merge(view.on(layer), layer):
        if intersect([r], ns):
            n.append(r)
        elif intersect([r], ps):
            p.append(r)
        else:
            none.append(r)
    return n, p, none


def _orient(rects, w, o, dx):
    return [(r.mirrored_x(w) if o == "FN" else r).moved(dx) for r in rects]


def _ranged(d, t):
    return d < t.max_tap_distance


def check(views, t: Template) -> list[Violation]:
    views = {v.name: v for v in (views.values() if isinstance(views, dict) else views)}
    out = []
    tap = views.get(t.tap_cell)
    if tap is None or tap.width <= 0:
        return [Violation(t.tap_cell, "tap_distance.no_tap_cell", "tap", 0, 0, 0, 0,
                          f"tap cell {t.tap_cell} (template [taps] tap_cell) is not in the library")]
    ntap, ptap, bare = classify(tap, "tap")   # tap under nsdm = ntap (n-well tie), under psdm = ptap
    for r in bare:
        out.append(Violation.at(tap.name, "tap_distance.no_implant", r, "tap under neither nsdm nor psdm"))
    if not ptap:
        out.append(Violation.at(tap.name, "tap_distance.missing_tap", tap.boundary,
                                "tap cell has no ptap (65/44 under psdm): n-diffusion has no substrate tie", "tap"))
    if not ntap:
        out.append(Violation.at(tap.name, "tap_distance.missing_tap", tap.boundary,
                                "tap cell has no ntap (65/44 under nsdm): p-diffusion has no well tie", "tap"))
    wt = tap.width
    pitch = (t.tap_pitch // t.site) * t.site
    for name in sorted(views):
        v = views[name]
        if name == tap.name or v.width <= 0:
            continue
        nd, pd, bare = classify(v, "diff")
        for r in bare:
            out.append(Violation.at(name, "tap_distance.no_implant", r, "diff under neither nsdm nor psdm"))
        if not nd and not pd:
            continue
        own_n, own_p, _ = classify(v, "tap")
        w = v.width
        # what each diffusion kind needs; a kind the tap cell lacks is reported above
        need = []
        if nd and ptap:
            need.append(("n-diff", nd, ptap, own_p, "ptap"))
        if pd and ntap:
            need.append(("p-diff", pd, ntap, own_n, "ntap"))
        if w > pitch - wt:
            out.append(Violation.at(name, "tap_distance.too_wide", v.boundary,
                                    f"{name} is {w} nm wide; between taps every {pitch} nm there are "
                                    f"only {pitch - wt} nm", "diff"))
            continue
        for o in ("N", "FN"):
            # tap | cell | tap: the least any placement gives
            for kind, diffs, taps, own, tname in need:
                near = _orient(taps, wt, "N", 0) + _orient(taps, wt, "N", wt + w)
                for d in _orient(diffs, w, o, wt):
                    cand = near + _orient(own, w, o, wt)
                    dist = min((rect_distance(d, q) for q in cand), default=float("inf"))
                    if not _ranged(dist, t):
                        out.append(Violation(name, "tap_distance.too_wide", "diff", d.x0 - wt, d.y0, d.x1 - wt,
                                             d.y1, f"{name}({o}) between two {t.tap_cell}: {kind} is {dist:.0f} nm "
                                             f"from the nearest {tname}, limit {t.max_tap_distance}"))
            if any(x.rule == "tap_distance.too_wide" and x.cell == name for x in out):
                continue
            # the pitch row: tap at 0 and at pitch, copies of the cell from wt while they fit
            n_copies = max(1, (pitch - wt) // w)
            for kind, diffs, taps, own, tname in need:
                near = _orient(taps, wt, "N", 0) + _orient(taps, wt, "N", pitch)
                worst = None
                for k in range(n_copies):
                    dx = wt + k * w
                    cand = near + _orient(own, w, o, dx)
                    for d in _orient(diffs, w, o, dx):
                        dist = min((rect_distance(d, q) for q in cand), default=float("inf"))
                        if not _ranged(dist, t) and (worst is None or dist > worst[0]):
                            worst = (dist, k, d.moved(-dx))
                if worst:
                    dist, k, d = worst
                    out.append(Violation(name, "tap_distance.too_far", "diff", d.x0, d.y0, d.x1, d.y1,
                                         f"{name}({o}) copy {k} in a row with {t.tap_cell} every {pitch} nm: "
                                         f"{kind} is {dist:.0f} nm from the nearest {tname}, "
                                         f"limit {t.max_tap_distance}"))
    return sorted(set(out))
