"""lef_match: the LEF macro describes the GDS it came with.

  lef_match.macro        the cell has a MACRO in the LEF
  lef_match.size         SIZE equals the prBoundary, ORIGIN 0 0, SITE the template's
  lef_match.class        CLASS equals the template's class for the cell
  lef_match.pin_missing  a pin labelled in the GDS has no LEF PIN, or the reverse
  lef_match.pin_shape    LEF PORT rects of a pin cover exactly the area of the GDS
                         pin-purpose shapes under its label (li1 67/16, met1 68/16,
                         nwell 64/16, pwell 122/16), layer by layer
  lef_match.obs          every li1 and met1 area that is not a pin is covered by OBS
"""
from __future__ import annotations

from pavelint.template import Template
from pavelint.views.readers import bbox, same_area, subtract

from .violation import LEF_TO_PIN, CellView, Violation

SCOPE = "cell"
RULES = {
    "lef_match.macro": "cell has a LEF MACRO",
    "lef_match.size": "LEF SIZE/ORIGIN/SITE equal the prBoundary and template site",
    "lef_match.class": "LEF CLASS as the template's cell_classes",
    "lef_match.pin_missing": "same pin names in GDS labels and LEF",
    "lef_match.pin_shape": "LEF pin ports equal the GDS pin shapes (exact area)",
    "lef_match.obs": "LEF OBS covers all non-pin li1 and met1",
}
PIN_TO_LEF = {v: k for k, v in LEF_TO_PIN.items()}


def check(view: CellView, t: Template) -> list[Violation]:
    n = view.name
    m = view.lef
    if m is None:
        return [Violation.at(n, "lef_match.macro", view.boundary, f"no MACRO {n} in the LEF", "-")]
    out = []
    b = view.boundary
    if b is not None and (m.width, m.height) != (b.w, b.h):
        out.append(Violation.at(n, "lef_match.size", b,
                                f"LEF SIZE {m.width}x{m.height} nm, prBoundary is {b.w}x{b.h} nm"))
    if tuple(m.origin) != (0, 0):
        out.append(Violation.at(n, "lef_match.size", b, f"LEF ORIGIN {m.origin} nm, want 0 0"))
    if m.site != t.site_name:
        out.append(Violation.at(n, "lef_match.size", b, f"LEF SITE '{m.site}', want {t.site_name}"))
    want_cls = t.cell_classes.get(n, "CORE")
    if m.cls != want_cls:
        out.append(Violation.at(n, "lef_match.class", b, f"LEF CLASS '{m.cls}', template says '{want_cls}'"))
    gpins = view.pins()
    for name in sorted(set(gpins) - set(m.pins)):
        p = gpins[name]
        out.append(Violation.at(n, "lef_match.pin_missing", bbox(p.shapes, p.layer),
                                f"pin {name} labelled in the GDS at ({p.x},{p.y}) has no LEF PIN", p.layer))
    for name in sorted(set(m.pins) - set(gpins)):
        out.append(Violation.at(n, "lef_match.pin_missing", bbox(m.pins[name].ports),
                                f"LEF PIN {name} has no label in the GDS"))
    for name in sorted(set(m.pins) & set(gpins)):
        lp, gp = m.pins[name], gpins[name]
        glayer = PIN_TO_LEF.get(gp.layer, gp.layer)
        layers = {r.layer for r in lp.ports} | {glayer}
        for L in sorted(layers):
            lef_r = [r for r in lp.ports if r.layer == L]
            gds_r = [r.moved(layer=L) for r in gp.shapes] if L == glayer else []
            if same_area(lef_r, gds_r):
                continue
            extra = subtract(lef_r, gds_r, L)
            missing = subtract(gds_r, lef_r, L)
            lab = "" if any(r.contains_point(gp.x, gp.y) for r in lef_r) else \
                f"; the LEF pin does not cover its label at ({gp.x},{gp.y})"
            for r in extra:
                out.append(Violation.at(n, "lef_match.pin_shape", r,
                                        f"LEF PIN {name} port on {L} where the GDS has no {L} pin shape{lab}"))
            for r in missing:
                out.append(Violation.at(n, "lef_match.pin_shape", r,
                                        f"GDS pin {name} shape on {L} ({LEF_TO_PIN.get(L, L)}) not in the LEF PIN{lab}"))
    for L in ("li1", "met1"):
        drawn = view.on(L)
        pin = view.on(LEF_TO_PIN[L])
        obs = [r for r in m.obs if r.layer == L]
        for r in subtract(subtract(drawn, pin, L), obs, L):
            out.append(Violation.at(n, "lef_match.obs", r, f"{L} area not covered by LEF OBS or a pin"))
    return out
