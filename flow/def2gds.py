"""Merge a routed DEF with the cells' GDS into one GDS (KLayout LEF/DEF reader).

Run with a Python that has the ``klayout`` module (``python3`` after
``pip install klayout``, or ``/opt/eda/bin/python``)::

    python3 -m flow.def2gds BLOCK.def OUT.gds TECH.lef CELLS.lef CELL.gds...

The kit's ``libs.tech/klayout/tech/sky130A.map`` (a LEF/DEF layer map) is read
from ``$PDK_ROOT`` at run time. Cell masters are taken from the given GDS files
(``macro_resolution_mode = 2``: GDS, never the LEF abstract), so a missing cell
GDS is an error, not a silently empty box.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path


def merge(def_path, out_gds, lefs, cell_gds, top=None) -> dict:
    import klayout.db as db

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("def2gds: PDK_ROOT is not set")
    map_file = Path(pdk) / "sky130A/libs.tech/klayout/tech/sky130A.map"
    if not map_file.is_file():
        raise SystemExit(f"def2gds: map file missing: {map_file}")

    macro_layouts = []
    macro_names = set()
    for g in cell_gds:
        ly = db.Layout()
        ly.read(str(g))
        macro_layouts.append(ly)
        macro_names |= {c.name for c in ly.each_cell()}

    opt = db.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = str(map_file)
    cfg.read_lef_with_def = False
    cfg.lef_files = [str(Path(p).resolve()) for p in lefs]
    cfg.macro_resolution_mode = 2
    cfg.macro_layouts = macro_layouts
    cfg.produce_cell_outlines = False

    layout = db.Layout()
    layout.read(str(def_path), opt)
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise SystemExit(f"def2gds: {def_path} gave {len(tops)} top cells: {[c.name for c in tops]}")
    topc = tops[0]
    if top and topc.name != top:
        raise SystemExit(f"def2gds: top cell is {topc.name}, expected {top}")
    # every placed master must have come from a cell GDS (not an empty LEF box)
    used = {layout.cell(i).name for i in topc.each_child_cell()}
    missing = sorted(n for n in used if n.startswith("pv_") and n not in macro_names)
    if missing:
        raise SystemExit(f"def2gds: no GDS for placed cells {missing}")
    empty = sorted(n for n in used if n in macro_names and layout.cell(layout.cell_by_name(n)).is_empty())
    if empty:
        raise SystemExit(f"def2gds: empty cell layouts {empty}")
    Path(out_gds).parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(out_gds).with_name(Path(out_gds).stem + ".tmp.gds")
    layout.write(str(tmp))
    os.replace(tmp, out_gds)
    return {"top": topc.name, "cells": sorted(used)}


def main(argv=None) -> int:
    a = list(sys.argv[1:] if argv is None else argv)
    if len(a) < 5:
        print(__doc__, file=sys.stderr)
        return 2
    def_path, out, tech, cells_lef, *gds = a
    r = merge(def_path, out, [tech, cells_lef], gds)
    print(f"def2gds: {out} top {r['top']} ({len(r['cells'])} cell masters)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
