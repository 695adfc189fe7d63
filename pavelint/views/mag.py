"""Magic .mag view of a geom Cell, written directly (Magic is not run).

Magic stores tile types, not GDS layers.  To get the same database that
Magic builds when it reads our GDS, this module evaluates the kit's own
GDS-input rules at run time: the ``cifinput`` style ``sky130`` of
``$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`` (and/and-not/or/grow/shrink
on the drawn layers), and paints each result in file order with Magic's paint
semantics (later paint replaces earlier on a plane, contacts keep their
residues, the tech's compose/decompose/paint rules).  The painted planes are
then written as maximal horizontal strips, one section per tile type.

So nsdm/psdm/hvtp/areaid.standardc/npc never appear as such: they only select
the tile types (e.g. scnmos, scpmoshvt, ndiffc, psubdiffcont), exactly as in
Magic's own read of the GDS.  prBoundary (and areaid.standardc, as the kit's
``boundary`` rule says) give the FIXED_BBOX property.

Coordinates: geom works in nm; the .mag uses ``magscale 1 2`` with the
sky130A lambda of 10 nm, i.e. one internal unit = 5 nm.
"""
from __future__ import annotations

import os
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from pavelint.geom import DRAWING, LABEL, PIN, Cell

UNIT = 5                     # nm per Magic internal unit (magscale 1 2)
TECH_NAME = "sky130A"
CIF_STYLE = "sky130"

# pin layer of a geom Pin -> Magic label type (the type of the kit's
# cifinput statement carrying "labels <pin layer> port")
PIN_TYPE = {"li1": "locali", "met1": "metal1", "nwell": "nwell", "pwell": "pwell"}
PORT_USE = {"SIGNAL": "signal", "POWER": "power", "GROUND": "ground",
            "CLOCK": "clock", "ANALOG": "analog"}
PORT_CLASS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "bidirectional",
              "FEEDTHRU": "feedthrough", "TRISTATE": "tristate"}


class MagError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Regions: sets of disjoint rectangles (x0, y0, x1, y1) in canonical
# maximal-horizontal-strip form (Magic's corner-stitched tiling).
# ----------------------------------------------------------------------------

Box = tuple  # (x0, y0, x1, y1)


def _intervals(rects, y0, y1):
    """Merged x intervals of the rects that span the band [y0, y1]."""
    iv = sorted((r[0], r[2]) for r in rects if r[1] <= y0 and r[3] >= y1)
    out = []
    for a, b in iv:
        if out and a <= out[-1][1]:
            if b > out[-1][1]:
                out[-1][1] = b
        else:
            out.append([a, b])
    return out


def _combine(ivs, fn):
    """1-D boolean of several interval lists; fn(tuple of bools) -> bool."""
    xs = sorted({x for iv in ivs for seg in iv for x in seg})
    out = []
    for a, b in zip(xs, xs[1:]):
        m = (a + b) / 2
        inside = tuple(any(s[0] <= m <= s[1] for s in iv) for iv in ivs)
        if fn(inside):
            if out and out[-1][1] == a:
                out[-1][1] = b
            else:
                out.append([a, b])
    return out


def _boolean(regions, fn) -> tuple:
    """n-ary boolean of regions, result in maximal horizontal strips
    (each band's intervals maximal in x, then joined in y where the
    x extents agree, as Magic's tiles are)."""
    ys = sorted({y for reg in regions for r in reg for y in (r[1], r[3])})
    out = []
    open_ = {}                # (x0, x1) -> index in out of a rect ending at current y
    for y0, y1 in zip(ys, ys[1:]):
        cur = _combine([_intervals(reg, y0, y1) for reg in regions], fn)
        nxt = {}
        for a, b in cur:
            i = open_.get((a, b))
            if i is not None:
                out[i] = (a, out[i][1], b, y1)
            else:
                i = len(out)
                out.append((a, y0, b, y1))
            nxt[(a, b)] = i
        open_ = nxt
    return tuple(out)


def r_or(*regs):
    regs = [r for r in regs if r]
    if not regs:
        return ()
    if len(regs) == 1 and len(regs[0]) == 1:
        return tuple(regs[0])
    return _boolean(regs, any)


def r_and(a, b):
    if not a or not b:
        return ()
    return _boolean([a, b], all)


def r_andnot(a, b):
    if not a:
        return ()
    if not b:
        return tuple(a)
    return _boolean([a, b], lambda t: t[0] and not t[1])


def r_grow(a, d):
    if not a or d == 0:
        return tuple(a)
    return _boolean([[(r[0] - d, r[1] - d, r[2] + d, r[3] + d) for r in a]], any)


def r_shrink(a, d):
    if not a or d == 0:
        return tuple(a)
    x0 = min(r[0] for r in a) - d - 10
    y0 = min(r[1] for r in a) - d - 10
    x1 = max(r[2] for r in a) + d + 10
    y1 = max(r[3] for r in a) + d + 10
    space = r_andnot(((x0, y0, x1, y1),), a)
    return r_andnot(a, r_grow(space, d))


# ----------------------------------------------------------------------------
# The kit's tech file: types, contacts, paint rules, cifinput style
# ----------------------------------------------------------------------------

@dataclass
class _Layer:
    name: str            # Magic type (canonical) or templayer name
    temp: bool
    ops: list = field(default_factory=list)   # (op, arg)
    boundary: bool = False


@dataclass
class _Tech:
    plane_of: dict       # canonical type -> home plane
    order: list          # canonical types in tech order
    canon: dict          # any type name/alias -> canonical name
    residues: dict       # contact -> {plane: residue type}
    rules: dict          # (painted, existing) -> result   (compose/paint)
    xplane: dict         # painted type -> set of other planes it affects
    layers: list         # cifinput statements in order
    cif_of: dict         # (gds, datatype) -> CIF layer name


def tech_path() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagError("PDK_ROOT is not set: the .mag writer reads the kit's sky130A.tech")
    p = Path(root) / TECH_NAME / "libs.tech" / "magic" / f"{TECH_NAME}.tech"
    if not p.is_file():
        raise MagError(f"{p} not found")
    return p


def _sections(text: str) -> dict:
    """Top-level tech sections -> list of (lineno, tokens); comments dropped."""
    out, cur = {}, None
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        tok = line.split()
        if cur is None:
            cur = tok[0]
            out.setdefault(cur, [])
        elif tok == ["end"]:
            cur = None
        else:
            out[cur].append(tok)
    return out


@lru_cache(maxsize=4)
def _load_tech(path: str) -> _Tech:
    sec = _sections(Path(path).read_text())
    plane_alias = {}
    for tok in sec["planes"]:
        names = tok[0].split(",")
        for a in names:
            plane_alias[a] = names[0]
    plane_of, order, canon = {}, [], {}
    for tok in sec["types"]:
        pl = tok[0].lstrip("-")
        names = tok[1].split(",")
        c = names[0]
        plane_of[c] = plane_alias[pl]
        order.append(c)
        for a in names:
            canon[a] = c
    for tok in sec.get("aliases", []):
        if len(tok) == 2 and "," not in tok[1] and tok[1] in canon:
            canon.setdefault(tok[0], canon[tok[1]])

    def C(n):
        try:
            return canon[n]
        except KeyError:
            raise MagError(f"{path}: unknown type '{n}'") from None

    residues = {}
    for tok in sec["contact"]:
        if tok[0] in ("stackable", "lookahead") or len(tok) < 3 or tok[0] not in canon:
            continue
        c = C(tok[0])
        residues[c] = {plane_of[C(t)]: C(t) for t in tok[1:]}
    rules, xplane = {}, {}
    for tok in sec.get("compose", []):
        kind = tok[0]
        if kind in ("compose", "decompose"):
            r, a, b = C(tok[1]), C(tok[2]), C(tok[3])
            rules[(a, r)] = r
            rules[(b, r)] = r
            if kind == "compose":
                rules[(a, b)] = r
                rules[(b, a)] = r
        elif kind == "paint":
            if len(tok) > 3 and "," in tok[3]:
                continue     # multi-plane results (obstruction types only)
            have, paint = C(tok[1]), C(tok[2])
            res = C(tok[3]) if len(tok) > 3 else None
            rules[(paint, have)] = res
            if plane_of[have] != plane_of[paint]:
                xplane.setdefault(paint, set()).add(plane_of[have])

    # --- cifinput style
    layers, cif_of = [], {}
    in_style, variant_ok = False, True
    cur = None
    for tok in sec["cifinput"]:
        k = tok[0]
        if k == "style":
            in_style = tok[1] == CIF_STYLE
            variant_ok, cur = True, None
            continue
        if not in_style:
            continue
        if k == "variants":
            spec = " ".join(tok[1:])
            variant_ok = spec == "*" or "()" in spec
            continue
        if not variant_ok:
            continue
        if k == "scalefactor":
            # operator distances are then in nm (checked: pwell "grow 130" = 130 nm)
            if len(tok) < 3 or not tok[2].startswith("nano"):
                raise MagError(f"{path}: cifinput scalefactor without nanometers")
        elif k in ("layer", "templayer"):
            temp = k == "templayer"
            cur = _Layer(tok[1] if temp else C(tok[1]), temp)
            cur.ops.append(("or", tok[2].split(",") if len(tok) > 2 else []))
            layers.append(cur)
        elif k in ("and", "and-not", "or"):
            cur.ops.append((k, tok[1].split(",")))
        elif k in ("grow", "shrink"):
            cur.ops.append((k, int(tok[1])))
        elif k == "boundary":
            cur.boundary = True
        elif k == "calma":
            name, gds, dts = tok[1], int(tok[2]), tok[3]
            for dt in dts.split(","):
                cif_of[(gds, int(dt))] = name
        elif k in ("copyup", "labels", "ignore", "options", "gridlimit"):
            pass   # copyup: hierarchy only (our cells are flat); labels: see PIN_TYPE
        else:
            raise MagError(f"{path}: cifinput operator '{k}' not supported by pavelint")
    return _Tech(plane_of, order, canon, residues, rules, xplane, layers, cif_of)


# ----------------------------------------------------------------------------
# Painting with Magic's semantics
# ----------------------------------------------------------------------------

class _Planes:
    def __init__(self, tech: _Tech):
        self.t = tech
        self.p: dict[str, dict[str, tuple]] = {}   # plane -> type -> region

    def _images(self, typ):
        """planes a type is painted on and the tile type it shows there"""
        if typ in self.t.residues:
            return {pl: typ for pl in self.t.residues[typ]}
        return {self.t.plane_of[typ]: typ}

    def _result(self, paint, have, plane):
        t = self.t
        if (paint, have) in t.rules:
            return t.rules[(paint, have)]
        if have in t.residues and paint not in t.residues:
            # painting a residue over a contact leaves the contact
            if t.residues[have].get(plane) == paint:
                return have
            return paint
        return paint

    def paint(self, typ: str, region: tuple) -> None:
        if not region:
            return
        t = self.t
        imgs = self._images(typ)
        for plane, shown in imgs.items():
            pl = self.p.setdefault(plane, {})
            free = region
            broken = []          # contacts overwritten by a non-residue on this plane
            for have in list(pl):
                ov = r_and(pl[have], region)
                if not ov:
                    continue
                free = r_andnot(free, ov)
                res = self._result(shown, have, plane)
                if res == have:
                    continue
                pl[have] = r_andnot(pl[have], ov)
                if res is not None:
                    pl[res] = r_or(pl.get(res, ()), ov)
                if have in t.residues and res not in t.residues:
                    broken.append((have, ov))
            if free:
                pl[shown] = r_or(pl.get(shown, ()), free)
            for c, ov in broken:     # the contact's other images fall back to residues
                for opl, resid in t.residues[c].items():
                    if opl == plane:
                        continue
                    o = self.p.setdefault(opl, {})
                    cut = r_and(o.get(c, ()), ov)
                    if cut:
                        o[c] = r_andnot(o[c], cut)
                        o[resid] = r_or(o.get(resid, ()), cut)
        # cross-plane paint rules ("paint ndiff nwell pdiff" etc.)
        for plane in t.xplane.get(typ, ()):
            if plane in imgs:
                continue
            pl = self.p.setdefault(plane, {})
            for have in list(pl):
                if (typ, have) not in t.rules:
                    continue
                ov = r_and(pl[have], region)
                if not ov:
                    continue
                res = t.rules[(typ, have)]
                if res == have:
                    continue
                pl[have] = r_andnot(pl[have], ov)
                if res is not None:
                    self.paint(res, ov)

    def by_type(self) -> dict:
        """canonical type -> region on its home plane"""
        out = {}
        for typ in self.t.order:
            home = self.t.plane_of[typ]
            reg = self.p.get(home, {}).get(typ)
            if reg:
                out[typ] = reg
        return out


# ----------------------------------------------------------------------------
# Cell -> Magic database
# ----------------------------------------------------------------------------

def _cif_input(cell: Cell, tech: _Tech) -> dict:
    """CIF layer name -> region (nm) of the shapes our GDS writer would emit."""
    inp: dict[str, list] = {}

    def add(L, r):
        name = tech.cif_of.get((L.gds, L.datatype))
        if name is None:
            raise MagError(f"{cell.name}: GDS layer {L.gds}/{L.datatype} ({L.name}) unknown to the kit's cifinput")
        inp.setdefault(name, []).append((r.x0, r.y0, r.x1, r.y1))

    for r in cell.shapes:
        add(DRAWING[r.layer], r)
    for p in cell.pins:
        for s in p.shapes:
            add(PIN[p.layer], s)
        # label texts carry no geometry, but their layer must be known to the kit
        L = LABEL[p.layer]
        if (L.gds, L.datatype) not in tech.cif_of:
            raise MagError(f"{cell.name}: label layer {L.gds}/{L.datatype} unknown to the kit's cifinput")
    return {k: r_or(v) for k, v in inp.items()}


def magic_layers(cell: Cell, tech_file: str | Path | None = None) -> tuple[dict, tuple | None]:
    """Evaluate the kit's GDS-input rules on a cell.

    Returns ({magic type: tuple of (x0, y0, x1, y1) in nm}, fixed_bbox nm or None).
    """
    tech = _load_tech(str(tech_file or tech_path()))
    for r in cell.shapes:
        for v in (r.x0, r.y0, r.x1, r.y1):
            if v % UNIT:
                raise MagError(f"{cell.name}: {r} off the {UNIT} nm grid")
    inp = _cif_input(cell, tech)
    temps: dict[str, tuple] = {}
    planes = _Planes(tech)
    fixed = None

    def get(names):
        return r_or(*[temps.get(n) or inp.get(n, ()) for n in names])

    for L in tech.layers:
        reg: tuple = ()
        for op, arg in L.ops:
            if op == "or":
                reg = r_or(reg, get(arg))
            elif op == "and":
                reg = r_and(reg, get(arg))
            elif op == "and-not":
                reg = r_andnot(reg, get(arg))
            elif op == "grow":
                reg = r_grow(reg, arg)
            elif op == "shrink":
                reg = r_shrink(reg, arg)
        if L.boundary and reg:
            fixed = (min(r[0] for r in reg), min(r[1] for r in reg),
                     max(r[2] for r in reg), max(r[3] for r in reg))
        if L.temp:
            temps[L.name] = reg
        else:
            planes.paint(L.name, reg)
    return planes.by_type(), fixed


def _u(v: int, what: str) -> int:
    if v % UNIT:
        raise MagError(f"{what}: {v} nm is off the {UNIT} nm Magic grid")
    return v // UNIT


def mag_text(cell: Cell, timestamp: int = 0, tech_file: str | Path | None = None) -> str:
    types, fixed = magic_layers(cell, tech_file)
    out = ["magic", f"tech {TECH_NAME}", "magscale 1 2", f"timestamp {timestamp}"]
    for typ, reg in types.items():
        out.append(f"<< {typ} >>")
        for x0, y0, x1, y1 in sorted(reg, key=lambda r: (-r[3], r[0])):
            out.append(f"rect {x0 // UNIT} {y0 // UNIT} {x1 // UNIT} {y1 // UNIT}")
    if cell.pins:
        out.append("<< labels >>")
        for n, p in enumerate(cell.pins, 1):
            typ = PIN_TYPE.get(p.layer)
            if typ is None:
                raise MagError(f"{cell.name}: pin {p.name} on layer {p.layer} has no Magic label type")
            # One label, on the pin shape that holds the label point: that is
            # what Magic makes of our GDS (its reader turns the text into a port
            # over the pin-purpose shape under it and drops the other pin shapes;
            # they stay as plain drawn geometry connected to the port).
            s = next((s for s in p.shapes if s.contains_point(p.x, p.y)), p.shapes[0])
            use = PORT_USE.get(p.use.upper(), "signal")
            cls = PORT_CLASS.get(p.direction.upper(), "default")
            box = " ".join(str(_u(v, f"{cell.name} pin {p.name}")) for v in (s.x0, s.y0, s.x1, s.y1))
            out.append(f"flabel {typ} s {box} 0 FreeSans 200 0 0 0 {p.name}")
            out.append(f"port {n} nsew {use} {cls}")
    out.append("<< properties >>")
    if fixed:
        out.append("string FIXED_BBOX " + " ".join(str(_u(v, "FIXED_BBOX")) for v in fixed))
    if cell.cls:
        out.append(f"string LEFclass {cell.cls}")
    out.append("<< end >>")
    return "\n".join(out) + "\n"


def write_mag(cell: Cell, path: Path) -> None:
    """Write cell as a Magic .mag file (tech sky130A, magscale 1 2) at path."""
    Path(path).write_text(mag_text(cell))
