"""The XOR against the kit's libraries must find no pv_ cell equal to a kit cell,
and must find a kit cell copied under our name (made at test time from $PDK_ROOT)."""
import os
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")
from pavelint.signoff import originality  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def _kit_copy(tmp_path, kit_cell, orient):
    ly = db.Layout()
    ly.read(str(originality._kit_gds("sky130_fd_sc_hd")))
    src = ly.cell(kit_cell)
    out = db.Layout()
    out.dbu = ly.dbu
    c = out.create_cell("pv_stolen_1")
    c.copy_tree(src)
    c.flatten(True)
    c.transform(orient)
    p = tmp_path / "pv_stolen_1.gds"
    out.write(str(p))
    return p


def test_copied_kit_cell_is_found_in_any_orientation(tmp_path):
    p = _kit_copy(tmp_path, "sky130_fd_sc_hd__fa_1", db.Trans(db.Trans.M90))
    res = originality.compare([p], libs=("sky130_fd_sc_hd",))
    assert any(kit == "sky130_fd_sc_hd__fa_1" for _, kit, _ in res.equal)


def test_our_cells_equal_no_kit_cell(tmp_path):
    from pavelint.build import cell_sources, load_cell, write_cell_gds
    from pavelint.template import load
    t = load(ROOT / "cells" / "template.toml")
    gds = []
    for src in cell_sources(ROOT / "cells"):
        c = load_cell(src, t)
        gds.append(tmp_path / f"{c.name}.gds")
        write_cell_gds(c, gds[-1])
    res = originality.compare(gds)
    assert res.ours == len(gds) and res.kit_cells > 700
    assert res.equal == []
