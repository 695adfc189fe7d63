"""pv_cmp42: exact 4:2 compressor, two flattened 28T mirror full adders (56 transistors).
  FA a: (X1, X2, X3) -> S1 (internal), COUT      FA b: (S1, X4, CIN) -> SUM, CARRY
  42 sites = 19.32 x 2.38 um = 45.98 um2.

Column order (n-side nodes; the p side mirrors them: GND/VPWR, nK/pK, outputs shared):
  COUT inv : COUT -CON_a- GND
  FA a     : n2 -X3- CON_a -X2- n1 -X1- GND -X1- n2 -X2- GND -X2- n5 -X1- GND -X1- n3 -X2- n4
             -X3- SN_a -CON_a- n5 -X3- GND -SN_a- S1
  CARRY inv: CARRY -CON_b- GND
  FA b     : the same with (X1, X2, X3, CON_a, SN_a, S1) -> (S1, X4, CIN, CON_b, SN_b, SUM)
  (a diffusion break after each inverter and between the adders.)

Drawing scheme (y in nm):
  ndiff 235..655, pdiff 1505..2145 (the pfet band sits at the top of the allowed
  1355..2145 range, so that the n/p gap is 850 tall); every diffusion contact uses one
  licon (n 360..530, p 1915..2085); every gate has its own poly pad (licon 1095..1265,
  li1 330 wide), all in one row ("b").
  Routing lanes (one cell of the ROUTE table per column and lane):
    li1 : nli 360..580 (n contacts), a 750..920, b 1095..1275 (pads),
          c 1445..1615, pli 1800..2085 (p contacts)
    met1: T1 380..610, Mlo 750..920, Mmid 1065..1295, Mhi 1445..1630, T4 1770..2000
    mcon: nli-T1 410..580, b-Mmid 1095..1265, pli-T4 1800..1970
  Lanes are stacked li1 170 / met1 140 apart; two different nets never use neighbouring
  columns of one lane. The lane assignment was found by a satisfiability search over this
  column/lane grid (z3, one block per adder) and is stored below as a table; this file
  only draws it. Column x positions are then compacted: each column sits at the smallest
  x that keeps every li1/met1/poly/licon/mcon spacing to all columns on its left, licon to
  gate 50, diffusion breaks 270, and puts pin columns on an x track (label within 80 nm).
  Same-net li1/met1 pieces are merged and gaps below the spacing closed (no notches).
"""
from pavelint.stdcell import frame

NDIFF = (235, 655)
PDIFF = (1505, 2145)
NLIC = (360, 530)
PLIC = (1915, 2085)
PADLIC = (1095, 1265)
HT = 2380
LIL = ['nli', 'a', 'b', 'c', 'pli']
MET = ['T1', 'Mlo', 'Mmid', 'Mhi', 'T4']
LIY = {'nli': (360, 580), 'a': (750, 920), 'b': (1095, 1275), 'c': (1445, 1615), 'pli': (1800, 2085)}
M1Y = {'T1': (380, 610), 'Mlo': (750, 920), 'Mmid': (1065, 1295), 'Mhi': (1445, 1630), 'T4': (1770, 2000)}
PIN_TOL = 80   # a pin label sits within 70 of its column centre (met1 two columns away stays 140 off)
VIAY = {'nli': (410, 580), 'b': PADLIC, 'pli': (1800, 1970)}

# Columns, left to right: cNODE diffusion contact (n-side node; its p-side twin is
# VPWR for GND and pK_s for nK_s), gNET gate, sNODE series node (no contact),
# x free column, | diffusion break, p free column between the two adders.
COLS = """
cCOUT x gCON_a cGND | cn2_a gX3 x cCON_a x gX2 sn1_a
gX1 cGND gX1 cn2_a gX2 cGND gX2 cn5_a gX1 cGND gX1 sn3_a
gX2 sn4_a gX3 x cSN_a x gCON_a cn5_a gX3 cGND gSN_a x
cS1 | p | cCARRY x gCON_b cGND | cn2_b gCIN x
cCON_b x gX4 sn1_b gS1 cGND gS1 cn2_b gX4 cGND gX4 cn5_b
gS1 cGND gS1 sn3_b gX4 sn4_b gCIN x cSN_b x gCON_b cn5_b
gCIN cGND gSN_b x cSUM
"""

# Routing table: for each lane, one entry per column ('.' = empty).
ROUTE = {
    'pli': "COUT . . . . p2_a . CON_a CON_a CON_a . . . . . p2_a . . . p5_a . . . . . . . . SN_a SN_a . p5_a . . . . S1 . . CARRY CARRY . . . . p2_b p2_b . CON_b . . . . . . p2_b . . . p5_b . . . . . . SN_b SN_b SN_b . . p5_b . . . . SUM",
    'c': "COUT . . . . p2_a p2_a p2_a p2_a p2_a p2_a p2_a p2_a p2_a p2_a p2_a . . . . . . . . . . . . . SN_a SN_a SN_a SN_a SN_a SN_a . S1 S1 . CARRY . . CON_b CON_b CON_b CON_b CON_b CON_b CON_b . X4 X4 X4 X4 X4 X4 X4 . . p5_b p5_b p5_b p5_b p5_b p5_b p5_b p5_b p5_b p5_b p5_b p5_b p5_b . . . . SUM",
    'b': "COUT . CON_a . X3 X3 X3 . X2 X2 X2 . X1 X1 X1 . X2 X2 X2 . X1 X1 X1 . X2 . X3 . CON_a CON_a CON_a . X3 . SN_a SN_a . S1 . CARRY . . CON_b . S1 . CIN CIN CIN . X4 . S1 S1 S1 . X4 X4 X4 . S1 S1 S1 . X4 . CIN . CON_b CON_b CON_b . CIN . SN_b . SUM",
    'a': "COUT . CON_a CON_a CON_a CON_a CON_a CON_a CON_a . . . . . X1 X1 X1 X1 X1 X1 X1 . . . . . n5_a n5_a n5_a n5_a n5_a n5_a . . . . . S1 S1 S1 S1 S1 S1 S1 S1 . n2_b n2_b n2_b n2_b n2_b n2_b n2_b n2_b n2_b n2_b . . X4 X4 X4 X4 X4 X4 X4 . . . . SN_b SN_b SN_b SN_b SN_b SN_b . SUM",
    'nli': "COUT . . . . n2_a n2_a . CON_a . . . . . . n2_a . . . n5_a . . . n5_a n5_a n5_a n5_a . SN_a SN_a . n5_a . . . . S1 S1 . CARRY CARRY . . . . n2_b n2_b . CON_b . . . . . . n2_b . . . n5_b . . . . . . . . SN_b SN_b . n5_b . . . . SUM",
    'T4': ". . CON_a CON_a CON_a CON_a CON_a CON_a . CON_a CON_a CON_a CON_a CON_a CON_a CON_a CON_a CON_a . p5_a p5_a p5_a p5_a p5_a p5_a p5_a p5_a p5_a p5_a p5_a p5_a p5_a . . . . . . . . . . . . . . p2_b p2_b p2_b p2_b p2_b p2_b p2_b p2_b p2_b p2_b . . . . . . . . . . SN_b SN_b SN_b SN_b SN_b SN_b SN_b SN_b SN_b . .",
    'Mhi': ". . CON_a . . . . . X2 X2 X2 X2 X2 X2 X2 X2 . CON_a CON_a CON_a CON_a CON_a CON_a CON_a CON_a CON_a CON_a CON_a CON_a . . . . . . . . . . . . . . . . . . . CIN CIN CIN CIN CIN CIN CIN CIN CIN CIN CIN CIN CIN CIN CIN CIN CIN CIN CIN CIN CIN CIN CIN CIN CIN . SN_b . .",
    'Mmid': ". . CON_a . X3 . . . X2 . . . . . . X2 X2 X2 X2 X2 X2 X2 X2 X2 X2 . X3 . CON_a . . X3 X3 . . SN_a . . . CARRY . CON_b CON_b . S1 . . . CIN . . . S1 . S1 S1 S1 S1 S1 S1 S1 . . . . . CIN . CON_b . . . CIN . SN_b . .",
    'Mlo': ". . . . X3 X3 X3 X3 X3 X3 X3 X3 X3 X3 X3 X3 X3 X3 X3 X3 X3 X3 X3 X3 X3 X3 X3 X3 X3 X3 X3 X3 . . . SN_a . . . CARRY . CON_b . . S1 S1 S1 S1 S1 S1 S1 S1 S1 . . . CON_b CON_b CON_b CON_b CON_b CON_b CON_b CON_b CON_b CON_b CON_b CON_b CON_b . . . . . . . .",
    'T1': ". . . . . . n2_a n2_a n2_a n2_a n2_a n2_a n2_a n2_a n2_a n2_a . . . n5_a n5_a n5_a n5_a n5_a . . . . . SN_a SN_a SN_a SN_a SN_a SN_a SN_a . . . CARRY . CON_b CON_b CON_b CON_b CON_b CON_b CON_b CON_b CON_b CON_b CON_b CON_b CON_b CON_b CON_b CON_b . . n5_b n5_b n5_b n5_b n5_b n5_b n5_b n5_b n5_b n5_b n5_b n5_b n5_b . . . . .",
}

# mcons: (lane, column)
VIAS = [('b', 2), ('b', 4), ('b', 8), ('b', 17), ('b', 24), ('b', 26), ('b', 28), ('b', 32), ('b', 35), ('b', 39), ('b', 42), ('b', 44), ('b', 48), ('b', 52), ('b', 54), ('b', 60), ('b', 66), ('b', 68), ('b', 72), ('b', 74), ('nli', 6), ('nli', 15), ('nli', 19), ('nli', 23), ('nli', 29), ('nli', 39), ('nli', 48), ('nli', 59), ('nli', 71), ('pli', 7), ('pli', 9), ('pli', 19), ('pli', 31), ('pli', 46), ('pli', 55), ('pli', 66)]

# pins: (name, column, kind) kind 'in' = pad at y 1190, 'hi' = p-drain at y 1870,
# 'lo' = n-drain at y 510
PINS = [('X1', 12, 'in'), ('X2', 10, 'in'), ('X3', 6, 'in'), ('COUT', 0, 'hi'), ('X4', 50, 'in'), ('CIN', 46, 'in'), ('SUM', 76, 'hi'), ('CARRY', 40, 'hi')]


def _pnode(n):
    if n == 'GND':
        return 'VPWR'
    if n[:1] == 'n' and n[1:2].isdigit():
        return 'p' + n[1:]
    return n


def _cols():
    out = []
    for tok in COLS.split():
        if tok in ('x', '|', 'p'):
            out.append((tok, None))
        else:
            out.append((tok[0], tok[1:]))
    return out


SPACE = {'li1': 170, 'met1': 140, 'poly': 210, 'licon1': 170, 'mcon': 190}


def _col_shapes(cols, occ, vias, pins):
    """shapes of each column relative to its centre: (layer, x0, x1, y0, y1, net)."""
    X = len(cols)
    kinds = {col: kind for _, col, kind in pins}
    via = set(vias)
    out = [[] for _ in range(X)]
    for i, (k, n) in enumerate(cols):
        S = out[i]
        if k == 'g':
            S += [('poly', -75, 75, NDIFF[0] - 130, PDIFF[1] + 130, None),
                  ('poly', -135, 135, PADLIC[0] - 80, PADLIC[1] + 80, None),
                  ('licon1', -85, 85, PADLIC[0], PADLIC[1], None),
                  ('li1', -165, 165, LIY['b'][0], LIY['b'][1], n)]
        elif k == 'c':
            S += [('licon1', -85, 85, NLIC[0], NLIC[1], None), ('licon1', -85, 85, PLIC[0], PLIC[1], None)]
            if n == 'GND':
                S += [('li1', -165, 165, 0, NLIC[1], 'GND'), ('li1', -165, 165, PLIC[0], HT, 'VPWR')]
            else:
                ny1 = 595 if kinds.get(i) == 'lo' else LIY['nli'][1]
                py0 = 1785 if kinds.get(i) == 'hi' else LIY['pli'][0]
                S += [('li1', -165, 165, LIY['nli'][0], ny1, n), ('li1', -165, 165, py0, LIY['pli'][1], _pnode(n))]
        for L in LIL:
            m = occ.get((L, i))
            if m:
                S.append(('li1', -85, 85, LIY[L][0], LIY[L][1], m))
                k2 = LIL.index(L)
                if k2 + 1 < len(LIL) and occ.get((LIL[k2 + 1], i)) == m:
                    S.append(('li1', -85, 85, LIY[L][0], LIY[LIL[k2 + 1]][1], m))
        for L in MET:
            m = occ.get((L, i))
            if m:
                a = next((a for a in VIAY if (a, i) in via and dict(zip(LIL[::2], MET[::2])).get(a) == L), None)
                w = 145 if a else 70
                S.append(('met1', -w, w, M1Y[L][0], M1Y[L][1], m))
                k2 = MET.index(L)
                if k2 + 1 < len(MET) and occ.get((MET[k2 + 1], i)) == m:
                    S.append(('met1', -70, 70, M1Y[L][0], M1Y[MET[k2 + 1]][1], m))
        for (a, j) in via:
            if j == i:
                S.append(('mcon', -85, 85, VIAY[a][0], VIAY[a][1], None))
        if i in kinds:
            y = {'in': 1190, 'hi': 1870, 'lo': 510}[kinds[i]]
            S.append(('keep', -PIN_TOL - 160, PIN_TOL + 160, y - 130, y + 130, None))
    return out


def _xpos(cols, occ, vias, t):
    """Column centres: the smallest x that keeps every spacing between the shapes of
    any two columns (a one-dimensional compaction), device rules between neighbours
    (licon to gate 50, diffusion break 270), and pin columns on an x track (+-PIN_TOL)."""
    X = len(cols)
    sh = _col_shapes(cols, occ, vias, PINS)
    pincols = {c for _, c, _ in PINS}
    xs = []
    for j in range(X):
        k = cols[j][0]
        x = 260 if k == 'c' else 0
        for i in range(j):
            d = 0
            ki = cols[i][0]
            if {ki, k} == {'g', 'c'}:
                d = 210
            if ki == 'c' and k == 'c':
                seg = any(cols[m][0] == '|' for m in range(i + 1, j))
                d = 520 if seg else 170
            for a in sh[i]:
                for b in sh[j]:
                    la, lb = a[0], b[0]
                    if 'keep' in (la, lb):
                        other = b if la == 'keep' else a
                        if other[0] != 'met1':
                            continue
                        s = 140
                    elif la != lb:
                        continue
                    else:
                        s = SPACE[la]
                        if la in ('li1', 'met1') and a[5] is not None and a[5] == b[5]:
                            continue
                    if a[3] >= b[4] + s or b[3] >= a[4] + s:
                        continue
                    d = max(d, s + a[2] - b[1])
            x = max(x, xs[i] + d)
        if j in pincols:
            tr = t.track_x0 + -(-(x - PIN_TOL - t.track_x0) // t.track_dx) * t.track_dx
            if tr > x + PIN_TOL:
                x = tr - PIN_TOL
        # keep every centre on the 5 nm grid
        x = -(-x // 5) * 5
        xs.append(x)
    return xs


def _close(shapes):
    """merge same-net li1/met1 and fill gaps below the layer spacing (no notches)."""
    import numpy as np
    groups = {}
    for (L, x0, y0, x1, y1, n) in shapes:
        groups.setdefault((L, n), []).append((x0, y0, x1, y1))
    out = []
    q = 5
    for (L, n), rs in sorted(groups.items()):
        s = {'li1': 170, 'met1': 140}[L]
        X0 = min(r[0] for r in rs) - s
        Y0 = min(r[1] for r in rs) - s
        X1 = max(r[2] for r in rs) + s
        Y1 = max(r[3] for r in rs) + s
        a = np.zeros(((X1 - X0) // q, (Y1 - Y0) // q), bool)
        for (x0, y0, x1, y1) in rs:
            a[(x0 - X0) // q:(x1 - X0) // q, (y0 - Y0) // q:(y1 - Y0) // q] = True
        r = s // (2 * q)

        def dil(b):
            o = b.copy()
            for k in range(1, r + 1):
                o[k:, :] |= b[:-k, :]
                o[:-k, :] |= b[k:, :]
            p = o.copy()
            for k in range(1, r + 1):
                p[:, k:] |= o[:, :-k]
                p[:, :-k] |= o[:, k:]
            return p
        cl = ~dil(~dil(a)) | a
        nx, ny = cl.shape
        prev = {}
        for i in range(nx + 1):
            cur = {}
            if i < nx:
                col = cl[i]
                idx = np.flatnonzero(np.diff(np.concatenate(([0], col.view(np.int8), [0]))))
                for j0, j1 in zip(idx[::2], idx[1::2]):
                    cur[(int(j0), int(j1))] = prev.get((int(j0), int(j1)), i)
            for key, st in prev.items():
                if key not in cur:
                    out.append((L, X0 + st * q, Y0 + key[0] * q, X0 + i * q, Y0 + key[1] * q, n))
            prev = cur
    return out


def build(t):
    cols = _cols()
    X = len(cols)
    occ = {}
    for L, row in ROUTE.items():
        toks = row.split()
        assert len(toks) == X, (L, len(toks), X)
        for i, n in enumerate(toks):
            if n != '.':
                occ[(L, i)] = n
    xs = _xpos(cols, occ, VIAS, t)
    right = xs[-1] + 85 + 40 + 135
    c = frame(t, "pv_cmp42", -(-right // t.site))
    W = c.width
    # diffusion, one strip per segment
    seg = []
    for i, (k, n) in enumerate(cols + [('|', None)]):
        if k == '|':
            cx = [xs[j] for j in seg if cols[j][0] == 'c']
            if cx:
                c.box('diff', min(cx) - 125, NDIFF[0], max(cx) + 125, NDIFF[1])
                c.box('diff', min(cx) - 125, PDIFF[0], max(cx) + 125, PDIFF[1])
            seg = []
        else:
            seg.append(i)
    sh = []
    pinrect = {}
    kinds = {col: kind for _, col, kind in PINS}
    for i, (k, n) in enumerate(cols):
        x = xs[i]
        if k == 'g':
            c.box('poly', x - 75, NDIFF[0] - 130, x + 75, PDIFF[1] + 130)
            c.box('poly', x - 135, PADLIC[0] - 80, x + 135, PADLIC[1] + 80)
            c.box('licon1', x - 85, PADLIC[0], x + 85, PADLIC[1])
            sh.append(('li1', x - 165, LIY['b'][0], x + 165, LIY['b'][1], n))
            pinrect[i] = sh[-1]
        elif k == 'c':
            c.box('licon1', x - 85, NLIC[0], x + 85, NLIC[1])
            c.box('licon1', x - 85, PLIC[0], x + 85, PLIC[1])
            if n == 'GND':
                sh.append(('li1', x - 165, 0, x + 165, NLIC[1], 'GND'))
                sh.append(('li1', x - 165, PLIC[0], x + 165, HT, 'VPWR'))
            else:
                ny1 = 595 if kinds.get(i) == 'lo' else LIY['nli'][1]
                py0 = 1785 if kinds.get(i) == 'hi' else LIY['pli'][0]
                sh.append(('li1', x - 165, LIY['nli'][0], x + 165, ny1, n))
                if kinds.get(i) == 'lo':
                    pinrect[i] = sh[-1]
                sh.append(('li1', x - 165, py0, x + 165, LIY['pli'][1], _pnode(n)))
                if kinds.get(i) == 'hi':
                    pinrect[i] = sh[-1]
    # NPC ends npc.2 (0.27) inside the cell sides: the band (0.995..1.365) is not at the
    # library's NPC height, and a neighbour's band reaching the shared edge at another
    # height would leave npc.1 slivers (KLayout, abutment array)
    c.box('npc', 270, PADLIC[0] - 100, W - 270, PADLIC[1] + 100)
    colsh = _col_shapes(cols, occ, VIAS, PINS)
    for i in range(X):
        for (L, a0, a1, y0, y1, n) in colsh[i]:
            if n is not None and (L, n) != ('li1', None) and L in ('li1', 'met1'):
                sh.append((L, xs[i] + a0, y0, xs[i] + a1, y1, n))
    for (L, i), n in occ.items():
        if i + 1 < X and occ.get((L, i + 1)) == n:
            y0, y1 = (LIY if L in LIY else M1Y)[L]
            sh.append(('li1' if L in LIY else 'met1', xs[i], y0, xs[i + 1], y1, n))
    for (L, i) in VIAS:
        y0, y1 = VIAY[L]
        c.box('mcon', xs[i] - 85, y0, xs[i] + 85, y1)
    for (L, x0, y0, x1, y1, n) in _close([s for s in sh if s[5] not in ('GND', 'VPWR')]):
        c.box(L, x0, y0, x1, y1)
    for (L, x0, y0, x1, y1, n) in sh:
        if n in ('GND', 'VPWR'):
            c.box(L, x0, y0, x1, y1)
    for name, i, kind in PINS:
        x = xs[i]
        tx = t.track_x0 + -(-(x - PIN_TOL - t.track_x0) // t.track_dx) * t.track_dx
        y = {'in': 1190, 'hi': 1870, 'lo': 510}[kind]
        r = pinrect[i]
        rect = c.box('li1', r[1], r[2], r[3], r[4])
        c.pin(name, rect, tx, y, 'INPUT' if kind == 'in' else 'OUTPUT')
    return c
