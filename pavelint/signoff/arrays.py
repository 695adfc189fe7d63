"""Placements used for sign-off: every cell between two taps, and an
abutment array in which every ordered pair of cells meets in each
orientation, on rows that alternate N / FS so that rows share rails.

Taps in the abutment array follow the template ([taps] tap_pitch, rounded
down to whole sites, as pavelint.checks.tap_distance and the block flow use
it): a tap starts every pitch at most, so the logic between two taps is at
most ``pitch - tap width`` wide. A tap is inserted wherever the running row
width since the last tap would exceed that room.

An ordered pair (A, B) whose widths together exceed that room can never abut
in a legal placement (there is no tap scheme of the template in which both
fit between the same two taps), so it is placed as A | tap | B instead.
This is not a waiver: A still meets B's neighbours and B meets A's in
every other pair, both still meet the tap on each side (as in the
sandwiches), and every orientation that can occur still occurs; only an
abutment that a placer at the template pitch cannot produce is left out.
``split_pairs`` lists those pairs; the sign-off report states how many.

LU.2 / LU.3 (diffusion < 15 um from a tap) are checked by Magic's deck
(sky130A.tech: reach grown from the tap contacts, 14.915 um); the kit's
KLayout deck sky130A_mr.drc has no latch-up rule.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..geom import Cell
from ..template import Template


def tap_pitch(t: Template) -> int:
    """Tap-to-tap pitch of the template in nm, whole sites (as tap_distance uses it)."""
    return (t.tap_pitch // t.site) * t.site


def tap_room(t: Template, tap_width: int) -> int:
    """Widest run of logic between two taps at the template pitch."""
    return tap_pitch(t) - tap_width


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


def _logic_and_tap(cells: list[Cell], t: Template):
    logic = sorted((c for c in cells if c.name != t.tap_cell), key=lambda c: c.name)
    tap = next(c for c in cells if c.name == t.tap_cell)
    return logic, tap


def split_pairs(cells: list[Cell], t: Template) -> list[tuple[str, str]]:
    """Ordered pairs (A, B) that cannot both fit between two taps at the template
    pitch and so are placed A | tap | B in the abutment array (never abut legally)."""
    logic, tap = _logic_and_tap(cells, t)
    room = tap_room(t, tap.width)
    return [(a.name, b.name) for a in logic for b in logic if a.width + b.width > room]


def pair_sequence(cells: list[Cell], t: Template) -> list[tuple[Cell, bool]]:
    """(cell, mirrored_x) in an order where each ordered pair (A, B) of non-tap cells
    meets as (N,N), (N,FN) and (FN,N); a tap is inserted wherever the logic since the
    last tap would exceed the room between two taps at the template pitch, and a pair
    too wide for that room is placed A | tap | B (see the module docstring)."""
    logic, tap = _logic_and_tap(cells, t)
    room = tap_room(t, tap.width)
    seq: list[tuple[Cell, bool]] = [(tap, False)]
    run = 0
    for ma, mb in ((False, False), (False, True), (True, False)):
        for a in logic:
            for b in logic:
                if a.width + b.width > room:
                    if run + a.width > room:
                        seq.append((tap, False))
                        run = 0
                    seq += [(a, ma), (tap, False), (b, mb)]
                    run = b.width
                    continue
                if run + a.width + b.width > room:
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
