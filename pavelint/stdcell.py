"""Drawing helpers for cells on the pv_ template: the common frame, MOS
columns on the fixed diffusion bands, and li1 straps and poly contacts.

Every number is either read from the Template or is a kit rule value in RULE
(named as the kit names the rule), so that cells differ only in topology.
"""
from __future__ import annotations

from dataclasses import dataclass

from .geom import Cell, Rect, rect
from .template import Template

# kit rule values (nm) the drawing helpers rely on
RULE = {
    "licon": 170,          # licon.1
    "licon_gate": 50,      # licon.11 (standard-cell value under areaid.standardc)
    "diff_licon": 40,      # licon.5a
    "diff_space": 270,     # difftap.3
    "poly_space": 210,     # poly.2
    "poly_endcap": 130,    # poly.8
    "poly_licon": 50,      # licon.8
    "poly_licon_1d": 80,   # licon.8a
    "li_licon_1d": 80,     # li.5
    "li_space": 170,       # li.3
    "npc_licon": 100,      # npc enclosure of poly licon (licon.15)
    "mcon": 170,           # ct.1
}

# y positions (nm) on the 2.38 um row; derived once from the template bands
NLICON_Y = (360, 530)                 # one licon centred in ndiff 235..655
PLICON_LO = (1415, 1585)              # lower licon in pdiff 1355..1995
PLICON_HI = (1765, 1935)              # upper licon (rail side)
PCON_Y = {"low": (845, 1015), "high": (950, 1120)}  # poly licon lanes: licon.14 from ndiff, licon.9+psd.5a from pdiff
NPC_Y = (745, 1220)                   # one NPC band covers both lanes (npc.1/npc.2 by construction)


def frame(t: Template, name: str, sites: int, kind: str = "logic", cls: str = "CORE") -> Cell:
    """Empty cell with rails, wells, implants, markers and power pins."""
    w = sites * t.site
    c = Cell(name, w, t.height, cls=cls)
    c.box("prBoundary", 0, 0, w, t.height)
    c.box("areaid.standardc", 0, 0, w, t.height)
    hw = t.rail_w // 2
    gnd = c.box("met1", 0, -hw, w, hw)
    pwr = c.box("met1", 0, t.height - hw, w, t.height + hw)
    lh = t.li1_rail_w // 2
    c.box("li1", 0, -lh, w, lh)
    c.box("li1", 0, t.height - lh, w, t.height + lh)
    m = t.mcon // 2
    for x in range(t.mcon_offset, w, t.mcon_pitch):
        c.box("mcon", x - m, -m, x + m, m)
        c.box("mcon", x - m, t.height - m, x + m, t.height + m)
    o = t.nwell_overhang_x
    nw = c.box("nwell", -o, t.nwell_y[0], w + o, t.nwell_y[1])
    c.box("hvtp", 0, t.hvtp_y[0], w, t.hvtp_y[1])
    implants = (t.tap_nsdm, t.tap_psdm) if kind == "tap" else (t.logic_nsdm, t.logic_psdm)
    for layer_name, bands in zip(("nsdm", "psdm"), implants):
        for y0, y1 in bands:
            c.box(layer_name, 0, y0, w, y1)
    c.pin("VGND", gnd, t.site // 2, 0, "INOUT", "GROUND")
    c.pin("VPWR", pwr, t.site // 2, t.height, "INOUT", "POWER")
    c.pin("VPB", nw, t.site // 2, (t.nwell_y[0] + t.height) // 2, "INOUT", "POWER")
    c.pin("VNB", Rect("pwell", 0, 0, w, t.nwell_y[0] - 340), t.site // 2, 400, "INOUT", "GROUND", layer="pwell")
    return c


@dataclass
class Column:
    """One x position of a MOS strip: a diffusion contact or a gate."""
    kind: str            # 'c' contact, 'g' gate, '|' diffusion break
    x0: int = 0
    x1: int = 0
    n: bool = True       # has n-side diffusion contact / n gate
    p: bool = True
    pcon: str = "both"   # p-side licons: 'both', 'lo', 'hi'
    length: int = 150    # gate length

    @property
    def xc(self) -> int:
        return (self.x0 + self.x1) // 2


def mos_strip(c: Cell, t: Template, spec: str, x_start: int = 185, wp: int = 640,
              lengths: dict | None = None) -> list[Column]:
    """Draw a strip of MOS columns from a spec such as "S G D G S | S G Y".

    Tokens: a gate is 'G' (both), 'Gn' (n only) or 'Gp' (p only); anything else
    is a diffusion contact column, suffixed '.n' or '.p' when it contacts only
    one side, '.hi' when its p-side licon is only the rail-side one; '|' breaks
    the diffusion. Gates take L from lengths[index] (default t.l).
    Returns the columns with x positions; li1 is left to the caller.
    """
    L = RULE
    cols: list[Column] = []
    x = x_start
    prev = None
    gi = 0
    for tok in spec.split():
        if tok == "|":
            x = prev.x1 + 2 * L["diff_licon"] + L["diff_space"]
            cols.append(Column("|", x, x))
            prev = None
            continue
        if tok.startswith("G"):
            gl = (lengths or {}).get(gi, t.l)
            gi += 1
            if prev is not None and prev.kind == "g":
                x = prev.x1 + L["poly_space"]
            elif prev is not None:
                x = prev.x1 + L["licon_gate"]
            col = Column("g", x, x + gl, n="n" in tok[1:] or tok == "G", p="p" in tok[1:] or tok == "G", length=gl)
        else:
            tok, _, at = tok.partition("@")
            if prev is not None:
                x = prev.x1 + L["licon_gate"]
            if at:  # centre this contact on x=at (pin track) if that is not tighter
                x = max(x, int(at) - L["licon"] // 2)
            sides = tok.split(".")[1:]
            col = Column("c", x, x + L["licon"], n="p" not in sides, p="n" not in sides,
                         pcon="hi" if "hi" in sides else "both")
        cols.append(col)
        prev = col
    _draw_strip(c, t, cols, wp)
    return cols


def _segments(cols: list[Column]) -> list[list[Column]]:
    segs, cur = [], []
    for col in cols:
        if col.kind == "|":
            segs.append(cur)
            cur = []
        else:
            cur.append(col)
    segs.append(cur)
    return [s for s in segs if s]


def _draw_strip(c: Cell, t: Template, cols: list[Column], wp: int) -> None:
    L = RULE
    ny0, ny1 = t.ndiff_y
    py0 = t.pdiff_y[0]
    py1 = py0 + wp
    for seg in _segments(cols):
        x0 = seg[0].x0 - L["diff_licon"]
        x1 = seg[-1].x1 + L["diff_licon"]
        if any(col.n for col in seg):
            c.box("diff", x0, ny0, x1, ny1)
        if any(col.p for col in seg):
            c.box("diff", x0, py0, x1, py1)
        for col in seg:
            if col.kind == "c":
                if col.n:
                    c.box("licon1", col.x0, NLICON_Y[0], col.x1, NLICON_Y[1])
                if col.p:
                    if col.pcon in ("both", "lo"):
                        c.box("licon1", col.x0, PLICON_LO[0], col.x1, PLICON_LO[1])
                    if col.pcon in ("both", "hi"):
                        c.box("licon1", col.x0, PLICON_HI[0], col.x1, PLICON_HI[1])
            else:
                ylo = ny0 - L["poly_endcap"] if col.n else py0 - L["poly_endcap"] - 0
                yhi = py1 + L["poly_endcap"] if col.p else ny1 + L["poly_endcap"]
                c.box("poly", col.x0, ylo, col.x1, yhi)


# ---- li1 helpers ---------------------------------------------------------
def gnd_strap(c: Cell, col: Column) -> Rect:
    """n-side source to VGND: li1 over the licon, 0.08 enclosure along x (li.5)."""
    e = RULE["li_licon_1d"]
    return c.box("li1", col.x0 - e, 0, col.x1 + e, NLICON_Y[1])


def pwr_strap(c: Cell, t: Template, col: Column) -> Rect:
    """p-side source to VPWR from the rail-side licon."""
    e = RULE["li_licon_1d"]
    return c.box("li1", col.x0 - e, PLICON_HI[0], col.x1 + e, t.height)


def drain_strip(c: Cell, col: Column, n: bool = True, p: bool = True) -> Rect:
    """Vertical li1 over a contact column joining its n and/or p licons (0.08 along y)."""
    e = RULE["li_licon_1d"]
    y0 = NLICON_Y[0] - e if n else PLICON_LO[0] - e
    y1 = PLICON_HI[1] + e if p else NLICON_Y[1] + e
    return c.box("li1", col.x0, y0, col.x1, y1)


def poly_contact(c: Cell, xl: int, lane: str = "low", gate_x: tuple[int, int] | None = None,
                 li_x: tuple[int, int] | None = None) -> Rect:
    """Poly licon at x = xl..xl+170 in a gap lane, with its poly pad joined to a gate
    (gate_x = (x0, x1) of the gate poly), NPC, and li1 with 0.08 enclosure along y.
    li_x widens the li1 pad in x (to reach a pin track). Returns the li1 pad."""
    L = RULE
    y0, y1 = PCON_Y[lane]
    px0, px1 = xl - L["poly_licon"], xl + L["licon"] + L["poly_licon"]
    if gate_x:
        px0, px1 = min(px0, gate_x[0]), max(px1, gate_x[1])
    c.box("poly", px0, y0 - L["poly_licon_1d"], px1, y1 + L["poly_licon_1d"])
    c.box("licon1", xl, y0, xl + L["licon"], y1)
    c.box("npc", 0, NPC_Y[0], c.width, NPC_Y[1])
    lx0, lx1 = li_x or (xl, xl + L["licon"])
    return c.box("li1", min(lx0, xl), y0 - L["li_licon_1d"], max(lx1, xl + L["licon"]), y1 + L["li_licon_1d"])


def dedupe(c: Cell) -> Cell:
    """Drop repeated identical shapes (e.g. the NPC band added per contact)."""
    seen, out = set(), []
    for r in c.shapes:
        if r not in seen:
            seen.add(r)
            out.append(r)
    c.shapes = out
    return c


def two_finger_inputs(c: Cell, cols) -> tuple[Rect, Rect]:
    """Inputs of a two-finger NAND2/NOR2 strip ``S G(A) M G(B) C G(B) M G(A) S``:
    B on one poly bar over both B gates with its pad over C; A on a low-lane pad
    over each end column, each taken up to the lower p licon row and joined by a
    met1 strap (LEF OBS) clear of the B and Y access points.  Returns (A pad, B pad)."""
    s0, ga0, _, gb1, cc, gb2, _, ga3, s4 = cols
    b = poly_contact(c, cc.x0, "low", (gb1.x0, gb2.x1))
    a = poly_contact(c, s0.x0, "low", (ga0.x0, ga0.x1), li_x=(145, s0.x1))
    a4 = poly_contact(c, s4.x0, "low", (ga3.x0, ga3.x1), li_x=(s4.x0, s4.x1 + 80))
    for s, pad in ((s0, a), (s4, a4)):
        c.box("li1", s.x0, pad.y0, s.x1, PLICON_LO[1] + 10)
        c.box("mcon", s.x0, PLICON_LO[0], s.x1, PLICON_LO[1])
    c.box("met1", s0.x0 - 60, PLICON_LO[0] - 30, s4.x1 + 60, PLICON_LO[1] + 30)
    return a, b


def centred_poly_pad(c: Cell, g: Rect) -> tuple[int, int]:
    """A poly pad with its licon centred on gate *g* in the high lane (no li1): for
    inner gates whose neighbours leave no room for an offset pad.  Returns its licon y span."""
    y0, y1 = PCON_Y["high"]
    c.box("poly", g.x0 - 60, y0 - 80, g.x1 + 60, y1 + 80)
    c.box("licon1", g.x0 - 10, y0, g.x1 + 10, y1)
    return y0, y1
