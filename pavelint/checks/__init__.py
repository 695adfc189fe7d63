"""Library QA checks on built views (GDS read back with gdstk, LEF parsed).

Each check module exports SCOPE ("cell": check(view, t), or "library":
check(views, t) over all cells), RULES {rule id: description} and check().
Violation coordinates are in nm (see violation.py).
"""
from __future__ import annotations

from pathlib import Path

from pavelint.template import Template
from pavelint.views.readers import ReadError, read_gds, read_lef

from . import abutment, lef_match, pin_access, site_width, tap_distance, well_implant
from .violation import CellView, Violation

# (name, module) in report order
ALL_CHECKS = [
    ("site_width", site_width),
    ("abutment", abutment),
    ("pin_access", pin_access),
    ("lef_match", lef_match),
    ("well_implant", well_implant),
    ("tap_distance", tap_distance),
]
CHECK_NAMES = [n for n, _ in ALL_CHECKS]
ALL_RULES = {r: d for _, m in ALL_CHECKS for r, d in m.RULES.items()}
ALL_RULES["read.gds"] = "the cell's GDS can be read"


def load_views(gds_dir, lef_path, names=None) -> tuple[dict, dict]:
    """CellViews for gds_dir/NAME.gds (all of them, or the given names) with their
    LEF macros. Returns (views, unreadable {name: Violation}). A bad LEF raises ReadError."""
    lef = read_lef(lef_path)
    gds_dir = Path(gds_dir)
    paths = [gds_dir / f"{n}.gds" for n in names] if names is not None else sorted(gds_dir.glob("*.gds"))
    views, bad = {}, {}
    for p in paths:
        try:
            g = read_gds(p)
        except ReadError as e:
            bad[p.stem] = Violation(p.stem, "read.gds", "-", 0, 0, 0, 0, str(e))
            continue
        views[p.stem] = CellView(p.stem, g, lef.macros.get(p.stem), lef)
    return views, bad


def run_views(views: dict, t: Template, checks=None) -> dict[str, list[Violation]]:
    res: dict[str, list[Violation]] = {n: [] for n in views}
    for name, mod in checks or ALL_CHECKS:
        if mod.SCOPE == "library":
            vs = mod.check(views, t)
        else:
            vs = [x for v in views.values() for x in mod.check(v, t)]
        for x in vs:
            res.setdefault(x.cell, []).append(x)
    return {n: sorted(set(v)) for n, v in sorted(res.items())}


def run_library(gds_dir, lef_path, t: Template, names=None) -> dict[str, list[Violation]]:
    """Run ALL_CHECKS on gds_dir/*.gds (or the named cells) against the library LEF."""
    views, bad = load_views(gds_dir, lef_path, names)
    res = run_views(views, t)
    for n, x in bad.items():
        res.setdefault(n, []).append(x)
    return dict(sorted(res.items()))
