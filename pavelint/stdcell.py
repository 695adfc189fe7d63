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


@dataclass
class Pen:
    """Hand-placed pieces for cells drawn column by column (pv_fa_ama1/2/4): licons on
    the template's contact rows, full gates, poly pads in a gap lane, mcon, diffusion
    and rail straps, all at the x a cell source gives. wp is the pfet width."""
    c: Cell
    t: Template
    wp: int = 640

    @property
    def ny(self) -> tuple[int, int]:
        return self.t.ndiff_y

    @property
    def py(self) -> tuple[int, int]:
        return self.t.pdiff_y[0], self.t.pdiff_y[0] + self.wp

    def lic(self, x: int, n: bool = False, lo: bool = False, hi: bool = False) -> None:
        lc = RULE["licon"]
        for on, (y0, y1) in ((n, NLICON_Y), (lo, PLICON_LO), (hi, PLICON_HI)):
            if on:
                self.c.box("licon1", x, y0, x + lc, y1)

    def gate(self, x: int, n: bool = True, p: bool = True, ytop: int | None = None) -> Rect:
        """Poly over the n and/or p diffusion with end caps; ytop ends an n-only gate."""
        cap = RULE["poly_endcap"]
        y0 = self.ny[0] - cap if n else self.py[0] - cap
        y1 = self.py[1] + cap if p else (ytop or self.ny[1] + cap)
        return self.c.box("poly", x, y0, x + self.t.l, y1)

    def pad(self, xl: int, lane: tuple[int, int], px0: int, px1: int) -> None:
        """Poly licon at xl in a gap lane (y0, y1), its poly px0..px1, and the NPC band."""
        y0, y1 = lane
        self.c.box("poly", px0, y0 - RULE["poly_licon_1d"], px1, y1 + RULE["poly_licon_1d"])
        self.c.box("licon1", xl, y0, xl + RULE["licon"], y1)
        self.c.box("npc", 0, NPC_Y[0], self.c.width, NPC_Y[1])

    def mcon(self, x: int, y: int) -> None:
        self.c.box("mcon", x, y, x + RULE["mcon"], y + RULE["mcon"])

    def diff(self, x0: int, x1: int) -> None:
        """n and p diffusion from contact x0 to contact x1 (licon enclosure 0.04 along x)."""
        e = RULE["diff_licon"]
        self.c.box("diff", x0 - e, self.ny[0], x1 + e, self.ny[1])
        self.c.box("diff", x0 - e, self.py[0], x1 + e, self.py[1])

    def rail(self, x: int) -> None:
        """The contact column at x strapped to both rails (VGND below, VPWR above)."""
        col = Column("c", x, x + RULE["licon"])
        gnd_strap(self.c, col)
        pwr_strap(self.c, self.t, col)


def dedupe(c: Cell) -> Cell:
    """Drop repeated identical shapes (e.g. the NPC band added per contact)."""
    seen, out = set(), []
    for r in c.shapes:
        if r not in seen:
            seen.add(r)
            out.append(r)
    c.shapes = out
    return c


B_TRACK_Y = (1265, 1435)               # li1 track across the gap joining the B pads of an n-finger
                                      # NAND2/NOR2: li.3 above a y-enclosed low-lane pad (1095) and
                                      # below the rail-side p licons' li1 (1685 with enclosure)
A_STRAP_Y = (PLICON_LO[0] - 30, PLICON_LO[1] + 30)   # met1 over the risers' mcons (m1.4)


def finger_inputs(c: Cell, cols, a_wire: tuple[int, int] | None = None) -> tuple[Rect, Rect]:
    """Inputs of an n-finger NAND2/NOR2 strip (n even)
    ``S G(A) M G(B) C G(B) M G(A) S [G(A) M G(B) C G(B) M G(A) S ...]``: S columns at every
    8th column from 0, a C column half way between two S.

    B: one poly bar over the two B gates of every C column, its low-lane pad over C; with more
    than one C the pads rise to the li1 track B_TRACK_Y, which joins them across the gap (the M
    columns between the first and last C keep their li1 out of the gap).
    A: a low-lane pad over every S column on one poly bar with the A gates either side; the
    two end pads are taken up to the lower p licon row, every inner pad gets an mcon on the pad
    and a met1 jog up; a met1 strap at the lower p licon row (LEF OBS) joins them, clear of the
    B and Y access points. The strap is one 0.23 bar (A_STRAP_Y), or with a_wire=(y0, y1) a
    thinner wire at that y with a 0.29 x 0.23 landing (m1.4/m1.5) on every mcon.
    Returns (A pad at the first S, B pad at the first C)."""
    n = len(cols)
    if n < 9 or (n - 1) % 8:
        raise ValueError(f"finger_inputs: {n} columns is not an even-finger NAND2/NOR2 strip")
    ss = list(range(0, n, 8))
    cs = list(range(4, n, 8))
    s0, s_end = cols[0], cols[-1]
    pads_b = [poly_contact(c, cols[k].x0, "low", (cols[k - 1].x0, cols[k + 1].x1)) for k in cs]
    a = poly_contact(c, s0.x0, "low", (cols[1].x0, cols[1].x1), li_x=(145, s0.x1))
    a_end = poly_contact(c, s_end.x0, "low", (cols[-2].x0, cols[-2].x1), li_x=(s_end.x0, s_end.x1 + 80))
    m = RULE["mcon"]
    y0, y1 = A_STRAP_Y
    lands = []
    for s, pad in ((s0, a), (s_end, a_end)):
        c.box("li1", s.x0, pad.y0, s.x1, PLICON_LO[1] + 10)
        c.box("mcon", s.x0, PLICON_LO[0], s.x1, PLICON_LO[1])
        lands.append(s)
    for k in ss[1:-1]:
        s = cols[k]
        poly_contact(c, s.x0, "low", (cols[k - 1].x0, cols[k + 1].x1))
        py0 = PCON_Y["low"][0]
        c.box("mcon", s.x0, py0, s.x1, py0 + m)
        c.box("met1", s.x0 - 60, py0 - 30, s.x1 + 60, (a_wire or A_STRAP_Y)[1])
    if a_wire is None:
        c.box("met1", s0.x0 - 60, y0, s_end.x1 + 60, y1)
    else:
        c.box("met1", s0.x0 - 60, a_wire[0], s_end.x1 + 60, a_wire[1])
        for s in lands:
            c.box("met1", s.x0 - 60, y0, s.x1 + 60, y1)
    if len(cs) > 1:
        first, last = cols[cs[0]], cols[cs[-1]]
        for k, pad in zip(cs, pads_b):
            c.box("li1", cols[k].x0, pad.y0, cols[k].x1, B_TRACK_Y[1])
        c.box("li1", first.x0, B_TRACK_Y[0], last.x1, B_TRACK_Y[1])
    return a, pads_b[0]


def two_finger_inputs(c: Cell, cols) -> tuple[Rect, Rect]:
    """Inputs of a two-finger NAND2/NOR2 strip ``S G(A) M G(B) C G(B) M G(A) S``:
    B on one poly bar over both B gates with its pad over C; A on a low-lane pad
    over each end column, each taken up to the lower p licon row and joined by a
    met1 strap (LEF OBS) clear of the B and Y access points.  Returns (A pad, B pad).
    (finger_inputs for two fingers.)"""
    if len(cols) != 9:
        raise ValueError(f"two_finger_inputs: {len(cols)} columns, want 9")
    return finger_inputs(c, cols)


def centred_poly_pad(c: Cell, g: Rect) -> tuple[int, int]:
    """A poly pad with its licon centred on gate *g* in the high lane (no li1): for
    inner gates whose neighbours leave no room for an offset pad.  Returns its licon y span."""
    y0, y1 = PCON_Y["high"]
    c.box("poly", g.x0 - 60, y0 - 80, g.x1 + 60, y1 + 80)
    c.box("licon1", g.x0 - 10, y0, g.x1 + 10, y1)
    return y0, y1
