"""Originality: XOR our cells against every cell of the kit's libraries.

For each of our cells and each kit cell (sky130_fd_sc_hd, sky130_fd_sc_hdll,
read from $PDK_ROOT at run time) in each of the kit cell's eight orientations,
the diff, tap, poly, li1 and met1 layers are aligned at the lower-left of their
diff+tap+poly bounding box (li1+met1 for cells without devices) and XORed per layer. A pair is "equal" when every XOR
is empty. Pairs whose diff+poly boxes differ in size cannot be equal and are
counted as compared by box only. Uses klayout.db (pip: klayout).
"""
from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}
KIT_LIBS = {
    "sky130_fd_sc_hd": ("sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds",),
    "sky130_fd_sc_hdll": ("sky130A/libs.ref/sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds",
                          "sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds"),
}


@dataclass
class Result:
    ours: int = 0
    kit_cells: int = 0
    box_compared: int = 0      # (our cell, kit cell, orientation) triples
    xor_compared: int = 0      # of those, same-size boxes that were XORed layer by layer
    equal: list = None
    closest: tuple = (None, None, 1.0)   # (ours, kit, xor area / union area) among XORed pairs


def _kit_gds(lib: str) -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    for rel in KIT_LIBS[lib]:
        if (root / rel).is_file():
            return root / rel
    raise FileNotFoundError(f"{root}: no GDS for {lib} (looked for {', '.join(KIT_LIBS[lib])})")


def _regions(layout, cell):
    import klayout.db as db
    out = {}
    for name, (l, d) in LAYERS.items():
        li = layout.find_layer(l, d)
        r = db.Region()
        if li is not None:
            r = db.Region(cell.begin_shapes_rec(li))
        out[name] = r.merged()
    return out


def _signature(regs):
    box = regs["diff"].bbox() + regs["tap"].bbox() + regs["poly"].bbox()
    return box if not box.empty() else regs["li1"].bbox() + regs["met1"].bbox()


def _orientations():
    import klayout.db as db
    return [db.Trans(r, m, 0, 0) for m in (False, True) for r in range(4)]


def compare(our_gds: list[Path], libs=("sky130_fd_sc_hd", "sky130_fd_sc_hdll")) -> Result:
    import klayout.db as db
    res = Result(equal=[])
    ours = []
    for g in our_gds:
        ly = db.Layout()
        ly.read(str(g))
        for top in ly.top_cells():
            regs = _regions(ly, top)
            box = _signature(regs)
            if box.empty():
                continue
            ours.append((top.name, {k: v.moved(-box.left, -box.bottom) for k, v in regs.items()},
                         (box.width(), box.height()), ly.dbu))
    res.ours = len(ours)
    by_size = {}
    for name, regs, size, dbu in ours:
        by_size.setdefault(size, []).append((name, regs))
    for lib in libs:
        ly = db.Layout()
        ly.read(str(_kit_gds(lib)))
        for cell in ly.each_cell():
            if not cell.name.startswith(lib + "__"):
                continue
            res.kit_cells += 1
            base = _regions(ly, cell)
            for tr in _orientations():
                regs = {k: v.transformed(tr) for k, v in base.items()}
                box = _signature(regs)
                if box.empty():
                    continue
                res.box_compared += len(ours)
                for name, mine in by_size.get((box.width(), box.height()), []):
                    res.xor_compared += 1
                    moved = {k: v.moved(-box.left, -box.bottom) for k, v in regs.items()}
                    x = sum((moved[k] ^ mine[k]).area() for k in LAYERS)
                    u = sum((moved[k] + mine[k]).merged().area() for k in LAYERS) or 1
                    if x == 0:
                        res.equal.append((name, cell.name, str(tr)))
                    if x / u < res.closest[2]:
                        res.closest = (name, cell.name, x / u)
    return res


def report(res: Result) -> str:
    lines = ["# Originality: our cells XOR the kit's cells", "",
             f"{res.ours} pv_ cells against {res.kit_cells} kit cells (sky130_fd_sc_hd, sky130_fd_sc_hdll) "
             "in the kit cell's 8 orientations, on diff, tap, poly, li1 and met1.",
             f"- (ours, kit, orientation) triples compared by device-layer box: {res.box_compared}",
             f"- of those with equal box size, XORed layer by layer: {res.xor_compared}",
             f"- equal (empty XOR on all five layers): {len(res.equal)}"]
    for e in res.equal:
        lines.append(f"  - {e[0]} == {e[1]} ({e[2]})")
    if res.closest[0]:
        lines.append(f"- closest XORed pair: {res.closest[0]} vs {res.closest[1]}, "
                     f"XOR/union area {res.closest[2]:.2f}")
    return "\n".join(lines) + "\n"
