"""Parametric support-cell families drawn on the pv_ template (inverters,
buffers); each cells/NAME.py picks its member. Single cells that share no
topology (tap, ties, decap, fill) are drawn in their own source files."""
from __future__ import annotations

from .geom import Cell
from .stdcell import (RULE, Column, drain_strip, frame, gnd_strap, mos_strip,
                      poly_contact, pwr_strap, dedupe)
from .template import Template

EDGE_DIFF = 135   # difftap.3 / 2: diffusion keeps half the spacing from the cell edge
WP = 790          # pfet width: the template's whole pdiff band (1.355..2.145); the hvt pfet
                  # is the slow side, 0.64 left pv_inv_1 1.34-1.50x slower than hd inv_1


def sites_for(t: Template, cols: list[Column]) -> int:
    right = max(c.x1 for c in cols) + RULE["diff_licon"] + EDGE_DIFF
    return -(-right // t.site)


def _rails_and_drains(c: Cell, t: Template, cols: list[Column], rail_cols, drain_cols):
    for col in rail_cols:
        gnd_strap(c, col)
        pwr_strap(c, t, col)
    return [drain_strip(c, col) for col in drain_cols]


def _stage_spec(fingers: int, out: str) -> str:
    """S G D G S ... for the given number of fingers; rail contacts use the upper p licon."""
    toks = ["S.hi"]
    for i in range(fingers):
        toks += ["G", out if i % 2 == 0 else "S.hi"]
    return " ".join(toks)


def _bar(c: Cell, drains: list, y0: int = 1105, y1: int = 1275, reach: tuple[int, int] | None = None):
    """li1 bar across the gap joining drain strips (S straps stop short of the gap);
    reach = (x0, x1) widens it to cover that span too (a pin track beside one strip)."""
    x0, x1 = drains[0].x0, drains[-1].x1
    if reach:
        x0, x1 = min(x0, reach[0]), max(x1, reach[1])
    return c.box("li1", x0, y0, x1, y1)


def inverter(t: Template, name: str, fingers: int) -> Cell:
    spec = _stage_spec(fingers, "D@690")
    probe = Cell(name, 0, t.height)
    cols = mos_strip(probe, t, spec, wp=WP)
    c = frame(t, name, sites_for(t, cols))
    c.shapes += probe.shapes
    gates = [k for k in cols if k.kind == "g"]
    rails = [k for k in cols if k.kind == "c" and k.pcon == "hi"]
    drains = [k for k in cols if k.kind == "c" and k.pcon == "both"]
    strips = _rails_and_drains(c, t, cols, rails, drains)
    a = poly_contact(c, rails[0].x0, "low", (gates[0].x0, gates[-1].x1), li_x=(145, rails[0].x1))
    y_shapes = strips + ([_bar(c, strips)] if len(strips) > 1 else [])
    c.pin("A", a, 230, 850, "INPUT")
    c.pin("Y", y_shapes, 690, 1190, "OUTPUT")
    return dedupe(c)


def _pin_x(t: Template, x0: int, x1: int) -> int:
    """The x track nearest the middle of the li1 span x0..x1 (the pin label's column)."""
    k = round(((x0 + x1) / 2 - t.track_x0) / t.track_dx)
    return t.track_x0 + k * t.track_dx


def buffer(t: Template, name: str, out_fingers: int, in_fingers: int | None = None) -> Cell:
    """Two stages: an in_fingers input inverter (default x2 for out_fingers 2, else x1)
    driving an out_fingers output inverter after a diffusion break; the inner node X runs
    in li1 through the gap's upper lane (it joins every X drain strip on its way).
    The Y pin sits on the x track nearest the middle of the Y drains (a li1 pad on the
    bar's lane reaches the track when a single drain strip is off the grid)."""
    if in_fingers is None:
        in_fingers = 2 if out_fingers == 2 else 1
    first = _stage_spec(in_fingers, "X@690")
    second = _stage_spec(out_fingers, "Y")
    at = {2: "Y@2070", 4: "Y"}.get(out_fingers, "Y")
    second = second.replace("Y", at, 1)
    probe = Cell(name, 0, t.height)
    cols = mos_strip(probe, t, first + " | " + second, wp=WP)
    c = frame(t, name, sites_for(t, cols))
    c.shapes += probe.shapes
    brk = next(i for i, k in enumerate(cols) if k.kind == "|")
    s1, s2 = cols[:brk], cols[brk + 1:]
    g1 = [k for k in s1 if k.kind == "g"]
    g2 = [k for k in s2 if k.kind == "g"]
    rails = [k for k in cols if k.kind == "c" and k.pcon == "hi"]
    x_cols = [k for k in s1 if k.kind == "c" and k.pcon == "both"]
    y_cols = [k for k in s2 if k.kind == "c" and k.pcon == "both"]
    strips = _rails_and_drains(c, t, cols, rails, x_cols + y_cols)
    x_strip, y_strips = strips[0], strips[len(x_cols):]
    a = poly_contact(c, s1[0].x0, "low", (g1[0].x0, g1[-1].x1), li_x=(145, s1[0].x1))
    # inner node: X strip(s) -> upper-lane poly contact over the first rail column of stage 2
    xpad = poly_contact(c, s2[0].x0, "high", (g2[0].x0, g2[-1].x1))
    c.box("li1", x_strip.x0, xpad.y0, xpad.x1, xpad.y1)
    y_shapes = y_strips + ([_bar(c, y_strips)] if len(y_strips) > 1 else [])
    y_x = _pin_x(t, y_strips[0].x0, y_strips[-1].x1)
    h = t.mcon // 2
    if y_x - h < y_strips[0].x0 or y_x + h > y_strips[-1].x1:
        y_shapes.append(_bar(c, y_strips, reach=(y_x - h, y_x + h)))
    c.pin("A", a, 230, 850, "INPUT")
    c.pin("Y", y_shapes, y_x, 1190, "OUTPUT")
    return dedupe(c)
