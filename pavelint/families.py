"""Parametric cell families drawn on the pv_ template (inverters, buffers,
NAND2/NOR2 of n fingers, AND2/OR2 with a x2 output); each cells/NAME.py picks its member. Single cells that share no
topology (tap, ties, decap, fill) are drawn in their own source files."""
from __future__ import annotations

from .geom import Cell, touching
from .stdcell import (NLICON_Y, PLICON_HI, PLICON_LO, RULE, Column, drain_strip, finger_inputs, frame,
                      gnd_strap, mos_strip, poly_contact, pwr_strap, dedupe)
from .template import Template

EDGE_DIFF = 135   # difftap.3 / 2: diffusion keeps half the spacing from the cell edge
WP = 790          # pfet width: the template's whole pdiff band (1.355..2.145); the hvt pfet
                  # is the slow side, 0.64 left pv_inv_1 1.34-1.50x slower than hd inv_1
A_WIRE = (PLICON_LO[0] + 30, PLICON_LO[1])   # thin (0.14) A strap of a NAND2/NOR2 with > 2 fingers


def sites_for(t: Template, cols: list[Column]) -> int:
    right = max(c.x1 for c in cols) + RULE["diff_licon"] + EDGE_DIFF
    return -(-right // t.site)


def _rails_and_drains(c: Cell, t: Template, cols: list[Column], rail_cols, drain_cols):
    for col in rail_cols:
        gnd_strap(c, col)
        pwr_strap(c, t, col)
    return [drain_strip(c, col) for col in drain_cols]


def _stage_spec(fingers: int, out: str) -> str:
    """S G D G S ... for the given number of fingers; rail contacts use the upper p licon."""
    toks = ["S.hi"]
    for i in range(fingers):
        toks += ["G", out if i % 2 == 0 else "S.hi"]
    return " ".join(toks)


def _bar(c: Cell, drains: list, y0: int = 1105, y1: int = 1275):
    """li1 bar across the gap joining drain strips (S straps stop short of the gap)."""
    return c.box("li1", drains[0].x0, y0, drains[-1].x1, y1)


def inverter(t: Template, name: str, fingers: int) -> Cell:
    spec = _stage_spec(fingers, "D@690")
    probe = Cell(name, 0, t.height)
    cols = mos_strip(probe, t, spec, wp=WP)
    c = frame(t, name, sites_for(t, cols))
    c.shapes += probe.shapes
    gates = [k for k in cols if k.kind == "g"]
    rails = [k for k in cols if k.kind == "c" and k.pcon == "hi"]
    drains = [k for k in cols if k.kind == "c" and k.pcon == "both"]
    strips = _rails_and_drains(c, t, cols, rails, drains)
    a = poly_contact(c, rails[0].x0, "low", (gates[0].x0, gates[-1].x1), li_x=(145, rails[0].x1))
    y_shapes = strips + ([_bar(c, strips)] if len(strips) > 1 else [])
    c.pin("A", a, 230, 850, "INPUT")
    c.pin("Y", y_shapes, 690, 1190, "OUTPUT")
    return dedupe(c)


def _pin_x(t: Template, x0: int, x1: int) -> int:
    """The x track nearest the middle of the li1 span x0..x1 (the pin label's column)."""
    k = round(((x0 + x1) / 2 - t.track_x0) / t.track_dx)
    return t.track_x0 + k * t.track_dx


def buffer(t: Template, name: str, out_fingers: int, in_fingers: int | None = None) -> Cell:
    """Two stages on one diffusion strip sharing a rail contact column (no diffusion break):
    ``X G(A) S G(X) Y G(X) S ...`` (one input finger) or ``S G(A) X G(A) S G(X) Y ...`` (two);
    in_fingers defaults to 2 for out_fingers 2, else 1.

    A: with two input fingers a low-lane pad over the left rail column (as the inverters);
    with one, a low-lane pad 0.17 right of the X strip, its li1 reaching the next x track.
    The output gates hang on one high-lane poly bar starting 0.21 after A's poly.
    X (the inner node):
      - one output finger: li1 from the X strip along the lower p licon row (over the
        rail-side-only S column) and down to a high-lane pad between S and Y;
      - more: met1 (LEF OBS) from an mcon on the X strip along the lower p licon row to a
        high-lane pad with an mcon over every output-stage S column but the shared one.
    Y: the drain strips, joined (out >= 4) by a li1 bar along the lower p licon row (the gap
    holds the X pads); pin at y 0.85 on the first Y strip over an x track (or a li1 pad
    reaching the nearest track)."""
    if in_fingers is None:
        in_fingers = 2 if out_fingers == 2 else 1
    if in_fingers not in (1, 2) or (out_fingers > 1 and out_fingers % 2):
        raise ValueError(f"{name}: buffer of {in_fingers} -> {out_fingers} fingers not drawn")
    R = RULE
    e = R["li_licon_1d"]
    h = t.mcon // 2
    pin_y = 850
    track_at = lambda x: t.track_x0 + -(-(x - t.track_x0) // t.track_dx) * t.track_dx  # first track >= x
    out2 = []
    for i in range(out_fingers):
        out2 += ["G", "Y" if i % 2 == 0 else "S.hi"]
    if in_fingers == 2:
        x_start = 185
        spec = ["S.hi", "G", "X", "G", "S.hi"]
        nat = x_start + 3 * (R["licon"] + 2 * R["licon_gate"] + t.l)   # first Y x0 when packed
        out2[1] = f"Y@{track_at(nat + R['licon'] // 2)}"
    else:
        x_start = EDGE_DIFF + R["diff_licon"]
        x_x1 = x_start + R["licon"]
        a_x0 = x_x1 + R["li_space"]                          # A licon, li.3 from the X strip
        a_track = track_at(a_x0 + h)
        a_li_x1 = a_track + h
        a_poly_x1 = a_x0 + R["licon"] + R["poly_licon"]
        gx0 = a_poly_x1 + R["poly_space"]                     # output poly starts here
        if out_fingers == 1:
            xp_x0 = max(a_li_x1 + R["li_space"], gx0 + R["poly_licon"])   # X pad licon
            g_x1 = xp_x0 + R["licon"] + R["poly_licon"]                    # gate under the pad's right end
            s_c = g_x1 - 150 - R["licon_gate"] - R["licon"] // 2
            y_c = max(g_x1 + R["licon_gate"], xp_x0 + R["licon"] + R["li_space"]) + R["licon"] // 2
            out2 = ["G", f"Y@{y_c}"]
        else:
            s_c = gx0 - R["licon_gate"] - R["licon"] // 2
        spec = ["X", "G", f"S.hi@{s_c}"]
    probe = Cell(name, 0, t.height)
    cols = mos_strip(probe, t, " ".join(spec + out2), x_start=x_start, wp=WP)
    c = frame(t, name, sites_for(t, cols))
    c.shapes += probe.shapes
    n1 = len(spec)
    s1, s2 = cols[:n1], cols[n1 - 1:]                 # s2 starts with the shared S
    g1 = [k for k in s1 if k.kind == "g"]
    g2 = [k for k in s2 if k.kind == "g"]
    rails = [k for k in cols if k.kind == "c" and k.pcon == "hi"]
    x_cols = [k for k in s1 if k.kind == "c" and k.pcon == "both"]
    y_cols = [k for k in s2 if k.kind == "c" and k.pcon == "both"]
    strips = _rails_and_drains(c, t, cols, rails, x_cols + y_cols)
    y_strips = strips[len(x_cols):]
    x_strip = strips[0]
    li = lambda *a: c.box("li1", *a)
    if in_fingers == 2:
        a = poly_contact(c, s1[0].x0, "low", (g1[0].x0, g1[-1].x1), li_x=(145, s1[0].x1))
        a_pin = (230, pin_y)
    else:
        a = poly_contact(c, a_x0, "low", (g1[0].x0, g1[0].x1), li_x=(a_x0, a_li_x1))
        a_pin = (a_track, pin_y)
    lo_row = (PLICON_LO[0] - 5, PLICON_LO[1] + 5)     # li1 along the lower p licon row
    if out_fingers == 1:
        xpad = poly_contact(c, xp_x0, "high", (g2[0].x0, g2[0].x1))
        li(x_strip.x0, lo_row[0], xpad.x1, lo_row[1])
        li(xpad.x0, xpad.y0, xpad.x1, lo_row[1])
    else:
        pads = [k for k in s2[1:] if k.kind == "c" and k.pcon == "hi"]
        ml0, ml1 = PLICON_LO[0] - 30, PLICON_LO[1] + 30
        xs = x_cols[0]
        c.box("mcon", xs.x0, PLICON_LO[0], xs.x1, PLICON_LO[1])
        c.box("met1", xs.x0 - 60, ml0, pads[-1].x1 + 30, ml1)
        for k in pads:
            pad = poly_contact(c, k.x0, "high", (g2[0].x0, g2[-1].x1))
            my0 = (pad.y0 + pad.y1) // 2 - h
            c.box("mcon", k.x0, my0, k.x1, my0 + t.mcon)
            c.box("met1", k.x0 - 30, my0 - 60, k.x1 + 30, ml1)
    y_shapes = list(y_strips)
    if len(y_strips) > 1:
        y_shapes.append(li(y_strips[0].x0, lo_row[0], y_strips[-1].x1, lo_row[1]))
    on = [(s, _pin_x(t, s.x0, s.x1)) for s in y_strips]
    on = [(s, x) for s, x in on if s.x0 <= x - h and x + h <= s.x1]
    if on:
        y_x = on[0][1]
    else:
        s0 = y_strips[0]
        y_x = track_at(s0.x1 - h)
        y_shapes.append(li(s0.x0, pin_y - h, y_x + h, pin_y + h))
    c.pin("A", a, *a_pin, "INPUT")
    c.pin("Y", y_shapes, y_x, pin_y, "OUTPUT")
    return dedupe(c)


def _gate2_spec(kind: str, fingers: int) -> str:
    """S G(A) M G(B) C G(B) M G(A) S ... for an n-finger NAND2 ('nand') or NOR2 ('nor').
    M columns contact only the side where they are Y (.p for nand, .n for nor); the first C
    sits on the x track 1.15 (B pin). With more than two fingers the inner M columns of a
    NAND2 keep only the rail-side p licon (their li1 stays above the B track)."""
    m = {"nand": "M.p", "nor": "M.n"}[kind]
    toks = ["S.hi"]
    for i in range(fingers // 2):
        inner = fingers > 2 and kind == "nand"
        first_m = m if i == 0 or not inner else m + ".hi"
        last_m = m if i == fingers // 2 - 1 or not inner else m + ".hi"
        toks += ["G", first_m, "G", "C.hi@1150" if i == 0 else "C.hi", "G", last_m, "G", "S.hi"]
    return " ".join(toks)


def nand_nor2(t: Template, name: str, kind: str, fingers: int, wp: int = WP) -> Cell:
    """NAND2 / NOR2 with `fingers` (even) fingers per device in one diffusion strip.

    Two fingers are pv_nand2_2 / pv_nor2_2 (same shapes for wp 640). The series stacks share
    the Y contact C; the parallel devices alternate rail and Y contacts (S, C rail side /
    M Y side). Inputs: stdcell.finger_inputs. Y:
      - the end M columns (M1, last M) are li1 strips across the gap from the n licon row to
        the p licons, joined to the Y licon of the nearest C column by a li1 bar along the
        n licon row (nand) or the upper p licon row (nor), which x-encloses that licon;
      - with more than two fingers the inner M columns keep their li1 on their Y side only
        (the gap carries the B track), and a met1 strap joins every M column: at the upper
        p licon row for nand, along the bottom (0.14 wire at y 0.38, 0.29 x 0.23 landings
        on the mcons) for nor, where Y then takes its pin on M1 at the top track.
    """
    if fingers < 2 or fingers % 2:
        raise ValueError(f"{name}: {fingers} fingers, want an even number")
    probe = Cell(name, 0, t.height)
    cols = mos_strip(probe, t, _gate2_spec(kind, fingers), wp=wp)
    c = frame(t, name, sites_for(t, cols))
    c.shapes += probe.shapes
    li = lambda *a: c.box("li1", *a)
    n = len(cols)
    ss, cs, ms = range(0, n, 8), range(4, n, 8), range(2, n, 4)
    for k in ss:
        gnd_strap(c, cols[k])
        pwr_strap(c, t, cols[k])
    for k in cs:
        (pwr_strap(c, t, cols[k]) if kind == "nand" else gnd_strap(c, cols[k]))
    ends = (ms[0], ms[-1])
    e = RULE["li_licon_1d"]
    y = []
    for k in ms:
        mc = cols[k]
        if kind == "nand":
            lo = NLICON_Y[0] - e if k in ends else PLICON_HI[0] - e
            hi = PLICON_HI[1] + e
        else:
            lo = NLICON_Y[0] - e
            hi = (PLICON_HI[1] if k in ends else NLICON_Y[1] + e)
            if k == ms[0] and fingers > 2:
                hi = PLICON_HI[1] + e          # room for the Y pin's mcon at the top track
        y.append(li(mc.x0, lo, mc.x1, hi))
    row = NLICON_Y if kind == "nand" else PLICON_HI
    for k in cs:
        cc = cols[k]
        x0 = cols[k - 2].x0 if k - 2 in ends else cc.x0 - e
        x1 = cols[k + 2].x1 if k + 2 in ends else cc.x1 + e
        y.append(li(x0, row[0], x1, row[1]))
    if fingers > 2:
        mcon = RULE["mcon"]
        m0, m1 = cols[ms[0]], cols[ms[-1]]
        if kind == "nand":
            my = PLICON_HI[0] + 20               # mcon 1785..1955 on the strips' li1 (top 2015)
            for k in ms:
                c.box("mcon", cols[k].x0, my, cols[k].x1, my + mcon)
            c.box("met1", m0.x0 - 60, my - 30, m1.x1 + 60, my + mcon + 30)
        else:
            my = 410                              # mcon 410..580 in the n li1 (280..610); met1 0.14 from the rail
            for k in ms:
                c.box("mcon", cols[k].x0, my, cols[k].x1, my + mcon)
                c.box("met1", cols[k].x0 - 60, my - 30, cols[k].x1 + 60, my + mcon + 30)
            c.box("met1", m0.x0 - 60, my - 30, m1.x1 + 60, my - 30 + 140)
    a, b = finger_inputs(c, cols, a_wire=None if fingers == 2 else A_WIRE)
    c.pin("A", a, 230, 850, "INPUT")
    c.pin("B", b, 1150, 850, "INPUT")
    y_at = (690, 1870) if kind == "nor" and fingers > 2 else (690, 510)
    # only the li1 touching the label is the pin; pieces joined through met1 go to OBS
    c.pin("Y", touching(y, *y_at), *y_at, "OUTPUT")
    return dedupe(c)




# ---- AND2 / OR2 with a 2-finger output inverter ------------------------------------
MCON_N_ROW = (410, 580)     # mcon on the n licon row li1 (met1 0.14 above the VGND rail)
MCON_P_TOP = (1800, 1970)   # mcon on the upper p licon row (met1 0.14 below the VPWR rail)


def and_or2_x2(t: Template, name: str, kind: str) -> Cell:
    """pv_and2_2 / pv_or2_2: NAND2 or NOR2 into a 2-finger inverter on one strip,
    L G(A) M G(B) S G(Y) X@1.61 G(Y) S2; every pfet WP, every nfet 0.42.

    S is shared by the input gate and the output inverter; X is a drain strip on the
    1.61 track. The inner node Y is three li1 pieces joined by met1 (LEF OBS), because
    the X strip stands between the input gate and the Y pad over S2: met1 runs up over
    M to the top lane (0.14 below the VPWR rail), along it and down to the pad, clear of
    the A, B and X access points and their via1 landings. kind picks the input network:
    'and' (series n, M on the p side, B's pad in the low lane) or 'or' (series p, M on
    the n side, B's pad in the high lane, its li1 brought down to the 0.85 track)."""
    spec = {"and": "L.hi G M.p G S.hi G X@1610 G S.hi", "or": "L G M.n G S.hi G X@1610 G S.hi"}[kind]
    c = frame(t, name, 5)
    l, ga, m, gb, s, gy1, x, gy2, s2 = mos_strip(c, t, spec, wp=WP)
    li = lambda *a: c.box("li1", *a)
    met = lambda *a: c.box("met1", *a)
    mcon = lambda x0, y: c.box("mcon", x0, y[0], x0 + 170, y[1])
    if kind == "and":
        pwr_strap(c, t, l)
    else:
        gnd_strap(c, l)
    for r in (s, s2):
        gnd_strap(c, r)
        pwr_strap(c, t, r)
    if kind == "and":       # Y: L n -> n row bar to M (x-enclosed licon, 0.175 below the pads)
        li(l.x0 - 80, NLICON_Y[0], m.x1, MCON_N_ROW[1] + 10)
        drain_strip(c, m, n=False)
    else:                   # Y: L p strip -> bar along the upper p row to M; M n licon
        drain_strip(c, l, n=False)
        li(l.x0, PLICON_HI[0] - 80, m.x1, PLICON_HI[1] + 80)
        drain_strip(c, m, p=False)
    ypad = poly_contact(c, s2.x0, "low", (gy1.x0, gy2.x1), li_x=(s2.x0, c.width - 85))
    mx = ypad.x1 - 60 - 170                                          # pad mcon, met1 0.085 from the edge
    mcon(m.x0, MCON_N_ROW)
    mcon(m.x0, MCON_P_TOP)
    mcon(mx, (ypad.y0 + 80, ypad.y1 - 80))
    met(m.x0 - 60, MCON_N_ROW[0] - 30, m.x1 + 60, MCON_P_TOP[1] + 30)   # over M
    met(m.x0 - 60, MCON_P_TOP[0] - 30, mx + 230, MCON_P_TOP[1] + 30)    # top lane
    met(mx - 60, ypad.y0 + 50, mx + 230, MCON_P_TOP[1] + 30)            # down to the pad
    a = poly_contact(c, l.x0, "low", (ga.x0, ga.x1), li_x=(145, l.x1))
    if kind == "and":
        b = [poly_contact(c, gb.x0 - 10, "low", (gb.x0, gb.x1), li_x=(gb.x0 - 10, 1235))]
    else:
        b = [poly_contact(c, gb.x0 - 10, "high", (gb.x0, gb.x1), li_x=(gb.x0 - 10, 1235))]
        b.append(li(1065, 765, 1235, b[0].y1))                        # to the 0.85 track
    xs = drain_strip(c, x)
    c.pin("A", a, 230, 850, "INPUT")
    c.pin("B", b if len(b) > 1 else b[0], 1150, 850, "INPUT")
    c.pin("X", xs, 1610, 1190, "OUTPUT")
    return dedupe(c)
