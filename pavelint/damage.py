"""Damage kinds for the CI guard: each takes a clean Cell and returns a damaged
copy, so that tests can require the right gate to catch it. Pure functions on
geometry; the gates are run by the tests."""
from __future__ import annotations

import copy
from dataclasses import replace

from .geom import Cell, Pin, Rect


def _clone(c: Cell) -> Cell:
    return copy.deepcopy(c)


def _replace_shape(c: Cell, old: Rect, new: Rect | None) -> None:
    c.shapes = [new if s == old else s for s in c.shapes if not (s == old and new is None)]
    pins = []
    for p in c.pins:
        if old in p.shapes:
            shapes = tuple(s for s in (new if s == old else s for s in p.shapes) if s is not None)
            p = replace(p, shapes=shapes)
        pins.append(p)
    c.pins = pins


def spacing_cut(c: Cell, pin: str, dx: int) -> Cell:
    """Move the first li1 shape of a pin by dx toward its neighbour (li.3 violated)."""
    d = _clone(c)
    p = next(p for p in d.pins if p.name == pin)
    old = p.shapes[0]
    new = old.moved(dx=dx)
    _replace_shape(d, old, new)
    d.pins = [replace(q, x=q.x + dx) if q.name == pin else q for q in d.pins]
    return d


def remove_pin_contact(c: Cell, pin: str) -> Cell:
    """Delete the licon under a pin's li1 (the only contact of an input node)."""
    d = _clone(c)
    p = next(p for p in d.pins if p.name == pin)
    licons = [s for s in d.on("licon1") if any(sh.contains(s) for sh in p.shapes)]
    if not licons:
        raise ValueError(f"{c.name}: no licon under pin {pin}")
    _replace_shape(d, licons[0], None)
    return d


def swap_pins(c: Cell, a: str, b: str) -> Cell:
    """Exchange the labels (and pin shapes) of two pins."""
    d = _clone(c)
    pa = next(p for p in d.pins if p.name == a)
    pb = next(p for p in d.pins if p.name == b)
    d.pins = [replace(pb, name=a, direction=pa.direction) if p is pa else
              replace(pa, name=b, direction=pb.direction) if p is pb else p for p in d.pins]
    return d


def cut_li1(c: Cell, keep_out: tuple[int, int, int, int]) -> Cell:
    """Delete every li1 shape that lies inside the box (x0, y0, x1, y1): cuts an inner route."""
    d = _clone(c)
    box = Rect("li1", *keep_out)
    for s in [s for s in d.shapes if s.layer == "li1" and box.contains(s)]:
        _replace_shape(d, s, None)
    return d


def cut_shape(c: Cell, pick, layer: str = "li1") -> Cell:
    """Delete the shapes on layer selected by pick(rect) -> bool: cuts an inner route."""
    d = _clone(c)
    hit = [s for s in d.shapes if s.layer == layer and pick(s)]
    if not hit:     # a redrawn cell must not leave its damage case silently undamaged
        raise ValueError(f"{c.name}: no {layer} shape to cut")
    for s in hit:
        _replace_shape(d, s, None)
    return d
