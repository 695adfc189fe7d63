"""Helpers for the defect cases: load a real cell and swap shapes in it
(drawn shape and pin shape together, as a real edit would)."""
from dataclasses import replace
from pathlib import Path

from pavelint.build import load_cell
from pavelint.geom import Rect

CELLS = Path(__file__).resolve().parents[2] / "cells"


def real(name, t):
    return load_cell(CELLS / f"{name}.py", t)


def swap(cell, old: Rect, new: list, pin_xy=None):
    """Replace the drawn shape `old` by `new` rects, in cell.shapes and in any
    pin that uses it; pin_xy moves that pin's label point."""
    assert old in cell.shapes, old
    i = cell.shapes.index(old)
    cell.shapes[i:i + 1] = list(new)
    pins = []
    for p in cell.pins:
        if old in p.shapes:
            shapes = []
            for s in p.shapes:
                shapes += list(new) if s == old else [s]
            p = replace(p, shapes=tuple(shapes))
            if pin_xy:
                p = replace(p, x=pin_xy[0], y=pin_xy[1])
        pins.append(p)
    cell.pins = pins
    return cell


def pin(cell, name):
    return next(p for p in cell.pins if p.name == name)
