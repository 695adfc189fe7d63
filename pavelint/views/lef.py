"""LEF view of geom Cells (abstract for P&R), written directly from the Cell.

Format follows the kit's sky130_fd_sc_hd LEF: pins sorted by name, each with
DIRECTION, USE (SHAPE ABUTMENT on the met1 rails) and one PORT whose RECTs
are the pin's shapes; the body pins VPB/VNB are ports on LAYER nwell / pwell.
OBS lists every li1 and met1 shape that belongs to no pin. Coordinates are
in microns with 3 decimals (the cells are on a 5 nm grid, so this is exact).
Output is byte-stable: every list is sorted.
"""
from __future__ import annotations

from pavelint.geom import Cell, Rect
from pavelint.template import Template

OBS_LAYERS = ("li1", "met1")


def um(v: int) -> str:
    s = "-" if v < 0 else ""
    v = abs(int(v))
    return f"{s}{v // 1000}.{v % 1000:03d}"


def _rect_line(r: Rect, indent: str) -> str:
    return f"{indent}RECT {um(r.x0)} {um(r.y0)} {um(r.x1)} {um(r.y1)} ;"


def _key(r: Rect):
    return (r.x0, r.y0, r.x1, r.y1)


def site_lef(t: Template) -> str:
    return (f"SITE {t.site_name}\n"
            f"  CLASS CORE ;\n"
            f"  SYMMETRY Y ;\n"
            f"  SIZE {um(t.site)} BY {um(t.height)} ;\n"
            f"END {t.site_name}\n")


def macro_lef(cell: Cell, t: Template) -> str:
    out = [f"MACRO {cell.name}",
           f"  CLASS {cell.cls} ;",
           f"  FOREIGN {cell.name} ;",
           f"  ORIGIN 0.000 0.000 ;",
           f"  SIZE {um(cell.width)} BY {um(cell.height)} ;",
           f"  SYMMETRY X Y ;",
           f"  SITE {t.site_name} ;"]
    pin_shapes = set()
    for p in sorted(cell.pins, key=lambda p: p.name):
        out += [f"  PIN {p.name}",
                f"    DIRECTION {p.direction} ;",
                f"    USE {p.use} ;"]
        if p.layer == "met1" and p.use in ("POWER", "GROUND"):
            out.append("    SHAPE ABUTMENT ;")
        out += ["    PORT", f"      LAYER {p.layer} ;"]
        for s in sorted(set(p.shapes), key=_key):
            out.append(_rect_line(s, "        "))
            pin_shapes.add((p.layer, _key(s)))
        out += ["    END", f"  END {p.name}"]
    obs = {}
    for r in cell.shapes:
        if r.layer in OBS_LAYERS and (r.layer, _key(r)) not in pin_shapes:
            obs.setdefault(r.layer, set()).add(_key(r))
    if obs:
        out.append("  OBS")
        for layer in OBS_LAYERS:
            if layer in obs:
                out.append(f"    LAYER {layer} ;")
                for k in sorted(obs[layer]):
                    out.append(_rect_line(Rect(layer, *k), "      "))
        out.append("  END")
    out.append(f"END {cell.name}")
    return "\n".join(out) + "\n"


def library_lef(cells, t: Template) -> str:
    head = ("VERSION 5.8 ;\n"
            "BUSBITCHARS \"[]\" ;\n"
            "DIVIDERCHAR \"/\" ;\n"
            "UNITS\n"
            "  DATABASE MICRONS 1000 ;\n"
            "END UNITS\n\n")
    body = [site_lef(t)]
    for c in sorted(cells, key=lambda c: c.name):
        body.append(macro_lef(c, t))
    return head + "\n".join(body) + "\nEND LIBRARY\n"
