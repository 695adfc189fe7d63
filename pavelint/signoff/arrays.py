"""Placements used for sign-off: every cell between two taps, and an
abutment array in which every ordered pair of cells meets in each
orientation, on rows that alternate N / FS so that rows share rails."""
from __future__ import annotations

from dataclasses import dataclass

from ..geom import Cell
from ..template import Template

# start a new tap well before LU.2/LU.3's 15 um so every diffusion stays in reach
TAP_EVERY = 12000


@dataclass(frozen=True)
class Placement:
    cell: str
    x: int
    y: int
    mx: bool = False   # mirrored in x (FN)
    my: bool = False   # mirrored in y (FS row)

    def as_tuple(self):
        return (self.cell, self.x, self.y, self.mx, self.my)


def sandwiches(cells: list[Cell], t: Template, gap_rows: int = 3) -> tuple[list[Placement], dict[str, tuple[int, int]]]:
    """tap | cell | tap, one row per cell, rows gap_rows apart so they don't interact.
    Returns placements and the y band (nm) of each cell's row for error attribution."""
    tap = next(c for c in cells if c.name == t.tap_cell)
    out, bands = [], {}
    for i, c in enumerate(sorted(cells, key=lambda c: c.name)):
        y = i * gap_rows * t.height
        out += [Placement(tap.name, 0, y), Placement(c.name, tap.width, y),
                Placement(tap.name, tap.width + c.width, y)]
        bands[c.name] = (y - t.height, y + 2 * t.height)
    return out, bands


def pair_sequence(cells: list[Cell], t: Template) -> list[tuple[Cell, bool]]:
    """(cell, mirrored_x) in an order where each ordered pair (A, B) of non-tap cells
    meets as (N,N), (N,FN) and (FN,N); taps are inserted between pairs."""
    logic = sorted((c for c in cells if c.name != t.tap_cell), key=lambda c: c.name)
    tap = next(c for c in cells if c.name == t.tap_cell)
    seq: list[tuple[Cell, bool]] = [(tap, False)]
    run = 0
    for ma, mb in ((False, False), (False, True), (True, False)):
        for a in logic:
            for b in logic:
                if run + a.width + b.width > TAP_EVERY:
                    seq.append((tap, False))
                    run = 0
                seq += [(a, ma), (b, mb)]
                run += a.width + b.width
    seq.append((tap, False))
    return seq


def abutment_array(cells: list[Cell], t: Template, row_width: int = 60000) -> list[Placement]:
    """Lay the pair sequence onto rows; odd rows are mirrored in y (FS) so that
    rows 0/1 share VPWR and rows 1/2 share VGND. Each row starts and ends with a tap."""
    tap = next(c for c in cells if c.name == t.tap_cell)
    seq = pair_sequence(cells, t)
    rows: list[list[tuple[Cell, bool]]] = [[]]
    x = 0
    for c, m in seq:
        if x + c.width > row_width and c.name == t.tap_cell:
            rows[-1].append((tap, False))
            rows.append([(tap, False)])
            x = tap.width
        rows[-1].append((c, m))
        x += c.width
    out = []
    for r, row in enumerate(rows):
        x = 0
        for c, m in row:
            out.append(Placement(c.name, x, r * t.height, m, r % 2 == 1))
            x += c.width
    return out
