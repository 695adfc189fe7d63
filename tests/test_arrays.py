"""The sign-off abutment array places taps the way the template says (no tools needed)."""
from pathlib import Path

from pavelint.geom import Cell
from pavelint.signoff.arrays import abutment_array, pair_sequence, split_pairs, tap_pitch, tap_room
from pavelint.template import load

ROOT = Path(__file__).resolve().parent.parent
T = load(ROOT / "cells" / "template.toml")


def _lib(*widths_sites):
    tap = Cell(T.tap_cell, T.site, T.height, "CORE WELLTAP")
    return [tap] + [Cell(f"pv_c{i}", w * T.site, T.height) for i, w in enumerate(widths_sites)]


def test_pitch_comes_from_the_template():
    assert tap_pitch(T) == (T.tap_pitch // T.site) * T.site
    assert tap_room(T, T.site) == tap_pitch(T) - T.site


def test_runs_between_taps_fit_the_room_and_every_pair_meets():
    cells = _lib(3, 15, 40, 44)                    # 40 sites = pv_cmp42, 44 + 15 > room
    room = tap_room(T, T.site)
    seq = pair_sequence(cells, T)
    run, runs = 0, []
    for c, _ in seq:
        if c.name == T.tap_cell:
            runs.append(run)
            run = 0
        else:
            run += c.width
    assert max(runs) <= room
    split = set(split_pairs(cells, T))
    assert split == {(a.name, b.name) for a in cells[1:] for b in cells[1:] if a.width + b.width > room}
    assert ("pv_c2", "pv_c2") in split and ("pv_c0", "pv_c2") not in split
    met = {(a.name, ma, b.name, mb) for (a, ma), (b, mb) in zip(seq, seq[1:])}
    for a in cells[1:]:
        for b in cells[1:]:
            for ma, mb in ((False, False), (False, True), (True, False)):
                if (a.name, b.name) in split:
                    assert (a.name, ma, T.tap_cell, False) in met and (T.tap_cell, False, b.name, mb) in met
                else:
                    assert (a.name, ma, b.name, mb) in met, (a.name, ma, b.name, mb)


def test_array_rows_start_and_end_with_taps_and_keep_the_room():
    cells = _lib(3, 15, 40, 44)
    room = tap_room(T, T.site)
    rows = {}
    w = {c.name: c.width for c in cells}
    for p in abutment_array(cells, T):
        rows.setdefault(p.y, []).append(p)
    for ps in rows.values():
        ps.sort(key=lambda p: p.x)
        assert ps[0].cell == T.tap_cell and ps[-1].cell == T.tap_cell
        taps = [p for p in ps if p.cell == T.tap_cell]
        gaps = [b.x - (a.x + w[a.cell]) for a, b in zip(taps, taps[1:])]
        assert max(gaps) <= room
