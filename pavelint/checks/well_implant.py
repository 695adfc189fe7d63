"""well_implant: nwell, nsdm, psdm and hvtp follow the template profile.

The profile is the tap one for a cell whose LEF CLASS is CORE WELLTAP, else
the logic one. For each layer the merged area's horizontal edges must all be
template edges of that layer, each template band must span the cell (nwell:
plus nwell_overhang_x on both sides), and nothing may lie outside the cell
(nwell: outside its overhang).

  well_implant.edge    a y edge that is not a template edge of the layer
  well_implant.band    a template band not covered across the cell width
  well_implant.extent  the layer reaches outside the cell / nwell overhang
"""
from __future__ import annotations

from pavelint.geom import Rect
from pavelint.template import Template
from pavelint.views.readers import horizontal_edges, merge, subtract

from .violation import CellView, Violation

SCOPE = "cell"
RULES = {
    "well_implant.edge": "every horizontal edge of nwell/nsdm/psdm/hvtp at a template y",
    "well_implant.band": "each template band spans the cell width",
    "well_implant.extent": "layers stay inside the cell (nwell: inside its overhang)",
}


def profile(view: CellView, t: Template) -> dict:
    tap = view.is_tap(t)
    return {
        "nwell": ((t.nwell_y,), t.nwell_overhang_x),
        "hvtp": ((t.hvtp_y,), 0),
        "nsdm": (t.tap_nsdm if tap else t.logic_nsdm, 0),
        "psdm": (t.tap_psdm if tap else t.logic_psdm, 0),
    }


def check(view: CellView, t: Template) -> list[Violation]:
    out = []
    w = view.width
    kind = "tap" if view.is_tap(t) else "logic"
    for L, (bands, ov) in profile(view, t).items():
        shapes = merge(view.on(L), L)
        edges = {y for b in bands for y in b}
        for y in horizontal_edges(shapes):
            if y not in edges:
                xs = [r for r in shapes if r.y0 == y or r.y1 == y]
                x0 = min((r.x0 for r in xs), default=0)
                x1 = max((r.x1 for r in xs), default=w)
                out.append(Violation(view.name, "well_implant.edge", L, x0, y, x1, y,
                                     f"{L} edge at y={y} nm is not a {kind}-profile edge "
                                     f"({', '.join(str(e) for e in sorted(edges))})"))
        for y0, y1 in bands:
            band = Rect(L, -ov, y0, w + ov, y1)
            for r in subtract([band], shapes, L):
                out.append(Violation.at(view.name, "well_implant.band", r,
                                        f"{L} {kind} band y {y0}..{y1} across x {-ov}..{w + ov} "
                                        f"not covered here"))
        allowed = Rect(L, -ov, -10 ** 9, w + ov, 10 ** 9)
        for r in subtract(shapes, [allowed], L):
            out.append(Violation.at(view.name, "well_implant.extent", r,
                                    f"{L} outside the cell x {-ov}..{w + ov}"))
    return out
