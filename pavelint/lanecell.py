"""Dense single-row CMOS cells from a column list: route on a lane grid, compact, draw.

A cell is a left-to-right sequence of columns on one diffusion strip per side
(an Euler path shared by the n and p networks):

  ``c:NET`` / ``c:NNET/PNET``  diffusion contact (n node / p node; ``c:GND`` is VGND/VPWR)
  ``g:NET``                    gate with its own poly pad in the n/p gap
  ``h:NET``                    gate without a pad (joined to a same-net gate by a bridge)
  ``|``                        diffusion break

Bridges join two same-net gates around one contact column with poly in the pad
row; their pad sits over that contact column.

Vertical stack (y in nm; pdiff sits at the top of the template's allowed band so
that the n/p gap is 850 tall):

  li1 lanes   nli 255..585 (n contacts), a 755..925, b 1095..1275 (pads),
              c 1445..1615, pli 1785..2115 (p contacts); li.5 wants 80 of li1 beyond a
              licon on two opposite sides, so contacts extend along y and pads along x
              (or along y, over lanes a and c, where those are free)
  met1 lanes  T1 380..610, Mlo 750..920, Mmid 1065..1295, Mhi 1460..1630, T4 1770..2000
              (a pin's via1 landing, 320 x 260 at y 1190, keeps 140 from Mlo and Mhi)
  mcon        nli-T1, b-Mmid, pli-T4

Every lane pair is one layer spacing apart (li.3 0.17, m1.2 0.14), so shapes in one
column never conflict; conflicts between columns are removed by compaction, which
puts every column at the smallest x that keeps all spacings to the columns on its
left. The router (negotiated congestion on the column x lane grid) chooses which
lane carries which net and penalises different nets in neighbouring columns of one
lane, because each such pair costs width in compaction.
"""
from __future__ import annotations

import heapq
from dataclasses import dataclass, field

from .geom import Cell
from .stdcell import frame

NDIFF = (235, 655)
PDIFF = (1505, 2145)
NLIC = (335, 505)
PLIC = (1865, 2035)
PADLIC = (1095, 1265)
PADPOLY = (1015, 1345)          # licon.8a: 80 poly beyond the pad licon along y
GATE_Y = (NDIFF[0] - 130, PDIFF[1] + 130)   # poly.8 end-cap
HT = 2380

LI = ("nli", "a", "b", "c", "pli")
M1 = ("T1", "Mlo", "Mmid", "Mhi", "T4")
LIY = {"nli": (255, 585), "a": (755, 925), "b": (1095, 1275), "c": (1445, 1615), "pli": (1785, 2115)}
M1Y = {"T1": (380, 610), "Mlo": (750, 920), "Mmid": (1065, 1295), "Mhi": (1460, 1630), "T4": (1770, 2000)}
VIA_LANES = {0: (410, 580), 2: PADLIC, 4: (1800, 1970)}     # lane index -> mcon y
PIN_Y = 1190                     # pins sit on the y = 1.19 track (pad row, Mmid)
PIN_TOL = 80                     # label within 80 nm of its column centre
SPACE = {"li1": 170, "met1": 140, "poly": 210, "licon1": 170, "mcon": 190}
HALF = {"li1": 85, "met1": 70, "poly": 105, "licon1": 85, "mcon": 95}
SUPPLY = ("GND", "VPWR")


class LaneError(ValueError):
    pass


@dataclass
class Col:
    kind: str                  # c g h |
    n: str | None = None       # contact: n node; gate: net
    p: str | None = None       # contact: p node
    pad: bool = False          # carries a poly pad (gate 'g' or bridge pad column)
    pad_net: str | None = None
    pad_dx: int = 0            # pad licon centre relative to the column centre


@dataclass
class Spec:
    name: str
    cols: list[Col]
    bridges: list[tuple[int, int]]            # (left gate, right gate) column indices
    pins: list[tuple[str, int, str]]          # (name, column, 'INPUT'|'OUTPUT')
    occ: dict = field(default_factory=dict)   # (layer, lane, col) -> net
    vias: set = field(default_factory=set)    # (lane, col)
    pin_e: dict = field(default_factory=dict)  # pin column -> label x minus pad centre
    tight_pins: bool = False                   # compact: try every track for a pin label


def parse(name: str, text: str, pins: list[tuple[str, str]]) -> Spec:
    """Columns from tokens; bridges are 'h:N c:.. h:N' triples; pins by net name.
    A pin's column is chosen by the router (any pad of an input net, the contact
    column of an output net)."""
    cols: list[Col] = []
    for tok in text.split():
        if tok == "|":
            cols.append(Col("|"))
            continue
        k, _, net = tok.partition(":")
        if k == "c":
            n, _, p = net.partition("/")
            if n == "GND":
                p = "VPWR"
            cols.append(Col("c", n, p or n))
        elif k in ("g", "h"):
            cols.append(Col(k, net, pad=(k == "g"), pad_net=net if k == "g" else None))
        else:
            raise LaneError(f"{name}: bad column token '{tok}'")
    bridges = []
    for i, col in enumerate(cols):
        if col.kind == "h":
            j = i + 2
            if j < len(cols) and cols[j].kind == "h" and cols[j].n == col.n and cols[i + 1].kind == "c" \
                    and not any(b[1] == i for b in bridges):
                bridges.append((i, j))
                cols[i + 1].pad = True
                cols[i + 1].pad_net = col.n
    for i, col in enumerate(cols):
        if col.kind == "h" and not any(i in b for b in bridges):
            raise LaneError(f"{name}: padless gate {col.n} at column {i} has no bridge partner")
    spec = Spec(name, cols, bridges, [])
    spec.pins = [(n, -1, d) for n, d in pins]
    return spec


# ---- routing ------------------------------------------------------------------
def _terminals(spec: Spec):
    """Fixed li1 nodes of every net, and nodes nobody may use."""
    fixed: dict = {}
    for i, col in enumerate(spec.cols):
        if col.kind == "c":
            fixed[(0, 0, i)] = col.n
            fixed[(0, 4, i)] = col.p
        if col.pad:
            fixed[(0, 2, i)] = col.pad_net
    return fixed


def route(spec: Spec, pin_cols: dict[str, int], iters: int = 150, adj: float = 2.0, seed: int = 0) -> None:
    """Negotiated-congestion routing of every multi-terminal net on the lane grid."""
    X = len(spec.cols)
    fixed = _terminals(spec)
    blocked = set()
    for net, ci in pin_cols.items():
        col = spec.cols[ci]
        if col.kind == "c":          # output pin: the whole li1 column is the net's
            for k in range(5):
                fixed[(0, k, ci)] = net
        for d in (-1, 0, 1):
            if 0 <= ci + d < X:
                blocked.add((1, 2, ci + d))
    nets: dict[str, list] = {}
    for node, net in fixed.items():
        if net not in SUPPLY:
            nets.setdefault(net, []).append(node)
    nets = {n: t for n, t in nets.items() if len({(a, b, c) for a, b, c in t}) > 1}

    def nbrs(node):
        L, k, i = node
        if i > 0:
            yield (L, k, i - 1), 1.0 if L else 1.3
        if i < X - 1:
            yield (L, k, i + 1), 1.0 if L else 1.3
        if k > 0:
            yield (L, k - 1, i), 0.6
        if k < 4:
            yield (L, k + 1, i), 0.6
        if k in VIA_LANES:
            yield (1 - L, k, i), 1.5

    # width model: the spacing each lane piece would force on its neighbouring columns
    spec.occ, spec.vias = dict(fixed), set()
    base = [col_shapes(spec, i) for i in range(X)]
    dcur = [_pair_distance(spec.cols, base, i, i + 1) for i in range(X - 1)]

    def piece(node, net):
        L, k, i = node
        if L == 0:
            col = spec.cols[i]
            o = col.pad_dx if col.pad and k in (1, 2, 3) else 0
            y0, y1 = LIY[LI[k]]
            return ("li1", o - 85, o + 85, y0, y1, net)
        y0, y1 = M1Y[M1[k]]
        return ("met1", -70, 70, y0, y1, net)

    def widen(node, net, use):
        L, k, i = node
        p = piece(node, net)
        tot = 0
        for j in (i - 1, i + 1):
            if not 0 <= j < X:
                continue
            others = [piece(q, n) for q in ((0, kk, j) for kk in range(5))
                      for n in use.get(q, ()) if n != net and q not in fixed]
            others += [piece(q, n) for q in ((1, kk, j) for kk in range(5))
                       for n in use.get(q, ()) if n != net]
            need = 0
            for sh in base[j] + others:
                c = _conflict(sh, p) if j < i else _conflict(p, sh)
                if c is not None:
                    need = max(need, c)
            tot += max(0, need - dcur[min(i, j)])
        col = spec.cols[i]
        if L == 0 and k in (1, 3) and col.pad and col.pad_net != net:
            tot += 160               # the pad loses its tall li1 and grows 80 on both sides
        return tot

    hist: dict = {}
    owner_of = dict(fixed)
    order = sorted(nets, key=lambda n: -len(nets[n]))
    if seed:
        import random
        random.Random(seed).shuffle(order)
    result: dict[str, set] = {}
    for it in range(iters):
        use: dict = {}
        for net in order:
            for nd in result.get(net, ()):
                use.setdefault(nd, set()).add(net)
        pres = 0.5 + it * 0.7
        for net in order:
            for nd in result.get(net, ()):
                use[nd].discard(net)
            wcache: dict = {}
            tree = {nets[net][0]}
            todo = set(nets[net][1:]) - tree
            while todo:
                dist = {nd: 0.0 for nd in tree}
                prev = {}
                pq = [(0.0, nd) for nd in tree]
                heapq.heapify(pq)
                hit = None
                while pq:
                    d, nd = heapq.heappop(pq)
                    if d > dist.get(nd, 1e18):
                        continue
                    if nd in todo:
                        hit = nd
                        break
                    for m, w in nbrs(nd):
                        o = owner_of.get(m)
                        if o is not None and o != net:
                            continue
                        if m in blocked:
                            continue
                        c = w + hist.get(m, 0.0) + pres * len(use.get(m, set()) - {net})
                        # width the piece would add between this column and its neighbours
                        if m not in fixed:
                            key = (m, net)
                            if key not in wcache:
                                wcache[key] = widen(m, net, use)
                            c += adj * wcache[key] / 100.0
                        nd2 = d + c
                        if nd2 < dist.get(m, 1e18):
                            dist[m] = nd2
                            prev[m] = nd
                            heapq.heappush(pq, (nd2, m))
                if hit is None:
                    raise LaneError(f"{spec.name}: net {net} cannot be routed")
                nd = hit
                while nd not in tree:
                    tree.add(nd)
                    nd = prev[nd]
                todo -= tree
            result[net] = tree
            for nd in tree:
                use.setdefault(nd, set()).add(net)
        over = [nd for nd, s in use.items() if len(s) > 1]
        if not over:
            break
        for nd in over:
            hist[nd] = hist.get(nd, 0.0) + 2.0
    else:
        raise LaneError(f"{spec.name}: routing did not converge ({len(over)} shared nodes)")
    occ = {nd: net for nd, net in fixed.items()}
    for net, tree in result.items():
        for nd in tree:
            occ[nd] = net
    vias = set()
    for net, tree in result.items():
        for (L, k, i) in tree:
            if L == 0 and k in VIA_LANES and (1, k, i) in tree:
                vias.add((k, i))
    spec.occ, spec.vias = occ, vias


# ---- shapes per column ------------------------------------------------------------
def _tall_pad(spec: Spec, i: int) -> bool:
    """li.5: 80 nm of li1 beyond the pad licon on two opposite sides. Along y the pad
    covers lanes a and c of its column, so it is tall only where those are free (or
    its own net) and it is not a pin (pins need the full mcon width at the track)."""
    col = spec.cols[i]
    if any(c == i for _, c, _ in spec.pins):
        return False
    return all(spec.occ.get((0, k, i)) in (None, col.pad_net) for k in (1, 3))


def col_shapes(spec: Spec, i: int):
    """(layer, x0, x1, y0, y1, net) relative to column i's centre."""
    col = spec.cols[i]
    occ = spec.occ
    S = []
    if col.kind in ("g", "h"):
        S.append(("poly", -75, 75, GATE_Y[0], GATE_Y[1], col.n))
    if col.kind == "c":
        S += [("licon1", -85, 85, NLIC[0], NLIC[1], None), ("licon1", -85, 85, PLIC[0], PLIC[1], None)]
        if col.n == "GND":
            S += [("li1", -85, 85, 0, LIY["nli"][1], "GND"), ("li1", -85, 85, LIY["pli"][0], HT, "VPWR")]
        else:
            S += [("li1", -85, 85, LIY["nli"][0], LIY["nli"][1], col.n),
                  ("li1", -85, 85, LIY["pli"][0], LIY["pli"][1], col.p)]
    if col.pad:
        dx = col.pad_dx
        S += [("poly", dx - 135, dx + 135, PADPOLY[0], PADPOLY[1], col.pad_net),
              ("licon1", dx - 85, dx + 85, PADLIC[0], PADLIC[1], None)]
        if _tall_pad(spec, i):
            S.append(("li1", dx - 85, dx + 85, PADLIC[0] - 80, PADLIC[1] + 80, col.pad_net))
        else:
            S.append(("li1", dx - 165, dx + 165, LIY["b"][0], LIY["b"][1], col.pad_net))
    o = col.pad_dx if col.pad else 0       # li1 of a pad column follows its licon
    for k, lane in enumerate(LI):
        m = occ.get((0, k, i))
        ok = o if k in (1, 2, 3) else 0
        if m and not (col.kind == "c" and k in (0, 4)) and not (col.pad and k == 2):
            S.append(("li1", ok - 85, ok + 85, LIY[lane][0], LIY[lane][1], m))
        if m and k < 4 and occ.get((0, k + 1, i)) == m:
            # a connector between a shifted lane (a, b, c) and an unshifted one (nli, pli)
            # covers both x ranges so that no li1 narrower than li.1 is left
            lo, hi = (o, o) if k in (1, 2) else (min(0, o), max(0, o))
            S.append(("li1", lo - 85, hi + 85, LIY[lane][1] - 10, LIY[LI[k + 1]][0] + 10, m))
    for k, lane in enumerate(M1):
        m = occ.get((1, k, i))
        if m:
            w = 145 if (k, i) in spec.vias else 70
            dx = col.pad_dx if (k == 2 and col.pad and (k, i) in spec.vias) else 0
            S.append(("met1", dx - w, dx + w, M1Y[lane][0], M1Y[lane][1], m))
            if k < 4 and occ.get((1, k + 1, i)) == m:
                S.append(("met1", -70, 70, M1Y[lane][1] - 10, M1Y[M1[k + 1]][0] + 10, m))
    for (k, j) in spec.vias:
        if j == i:
            dx = col.pad_dx if (k == 2 and col.pad) else 0
            S.append(("mcon", dx - 85, dx + 85, VIA_LANES[k][0], VIA_LANES[k][1], None))
    for name, c, d in spec.pins:
        if c == i:
            dx = col.pad_dx if col.pad else 0
            e = spec.pin_e.get(i)
            lo, hi = (-PIN_TOL, PIN_TOL) if e is None else (e, e)
            # the router's via1 landing on the pin (M1M2_PR: 320 x 260) at the label
            S.append(("keep", dx + lo - 160, dx + hi + 160, PIN_Y - 130, PIN_Y + 130, name))
            if col.kind == "c" and not col.pad:     # output strip: room for the mcon at the label
                S.append(("li1", min(0, lo) - 85, max(0, hi) + 85, LIY["b"][0], LIY["b"][1], name))
    return S


def _conflict(a, b):
    """Spacing needed between shapes a (left) and b (right) along x, or None."""
    la, lb = a[0], b[0]
    if "keep" in (la, lb):
        other, keep = (b, a) if la == "keep" else (a, b)
        if other[0] != "met1":           # any met1, own net too: it is OBS in the LEF
            return None
        s = SPACE["met1"]
    elif la != lb:
        return None
    else:
        s = SPACE[la]
        if la in ("li1", "met1", "poly") and a[5] is not None and a[5] == b[5]:
            return None
    if a[3] >= b[4] + s or b[3] >= a[4] + s:
        return None
    return s + a[2] - b[1]


def _pair_distance(cols, sh, i, j) -> int:
    """Centre distance that columns i < j need between themselves alone."""
    ki, kj = cols[i].kind, cols[j].kind
    d = 0
    if (ki == "c") != (kj == "c") and "|" not in (ki, kj):
        d = 210
    if ki == "c" and kj == "c":
        d = 520 if any(cols[m].kind == "|" for m in range(i + 1, j)) else 170
    for a in sh[i]:
        for b in sh[j]:
            need = _conflict(a, b)
            if need is not None:
                d = max(d, need)
    return d


def _track(t, x: int) -> int:
    """Smallest pin track x >= x - PIN_TOL."""
    return t.track_x0 + -(-(x - PIN_TOL - t.track_x0) // t.track_dx) * t.track_dx


def compact(spec: Spec, t) -> list[int]:
    """Column centres, left to right; pin columns also fix their label offset."""
    cols = spec.cols
    pincols = {c for _, c, _ in spec.pins}
    for j in pincols:
        spec.pin_e.pop(j, None)
    sh = [col_shapes(spec, i) for i in range(len(cols))]
    xs: list[int] = []
    for j in range(len(cols)):
        x = _place(spec, t, sh, xs, j)
        if j in pincols and spec.tight_pins:
            x = _place_pin(spec, t, sh, xs, j)
        elif j in pincols:
            dx = cols[j].pad_dx if cols[j].pad else 0
            while True:
                tr = _track(t, x + dx)
                if tr - (x + dx) > PIN_TOL:       # next track too far right: move the column
                    x = tr - dx - PIN_TOL
                spec.pin_e[j] = tr - (x + dx)
                sh[j] = col_shapes(spec, j)
                x2 = _place(spec, t, sh, xs, j)
                if x2 <= x:
                    break
                x = x2
        xs.append(x)
    return xs


def _place_pin(spec: Spec, t, sh, xs, j) -> int:
    """Pin column j at the smallest x for which some track lies within PIN_TOL of
    its pad (or strip) centre: the shapes are drawn for that one label offset, not
    for the whole tolerance window, so the column is not pushed by the window."""
    cols = spec.cols
    dx = cols[j].pad_dx if cols[j].pad else 0
    spec.pin_e.pop(j, None)
    sh[j] = [s for s in col_shapes(spec, j)
             if s[0] != "keep" and not (s[0] == "li1" and s[5] == next(n for n, c, _ in spec.pins if c == j)
                                        and s[3] == LIY["b"][0] and cols[j].kind == "c" and not cols[j].pad)]
    x0 = _place(spec, t, sh, xs, j)          # without the label's own shapes
    tr = _track(t, x0 + dx)
    while True:
        x = max(x0, tr - dx - PIN_TOL)
        while True:
            e = tr - (x + dx)
            if e < -PIN_TOL:
                break
            spec.pin_e[j] = e
            sh[j] = col_shapes(spec, j)
            x2 = _place(spec, t, sh, xs, j)
            if x2 <= x:
                return x
            x = x2
        tr += t.track_dx


def _place(spec: Spec, t, sh, xs, j) -> int:
    """Smallest x of column j: half spacings to the left cell edge, then the distance
    every column on its left needs from it (_pair_distance), on the 5 nm grid."""
    cols = spec.cols
    x = max([0] + [HALF[s[0]] - s[1] for s in sh[j] if s[0] in HALF])
    if cols[j].kind == "c":
        x = max(x, 260)
    if xs:
        x = max(x, xs[-1])
    for i in range(j):
        d = _pair_distance(cols, sh, i, j)
        if d:
            x = max(x, xs[i] + d)
    return -(-x // 5) * 5


def _close(shapes):
    """Merge same-net li1/met1/poly and fill gaps below the layer spacing (no notches)."""
    import numpy as np
    groups = {}
    for (L, x0, y0, x1, y1, n) in shapes:
        groups.setdefault((L, n), []).append((x0, y0, x1, y1))
    out = []
    q = 5
    for (L, n), rs in sorted(groups.items(), key=lambda kv: (kv[0][0], str(kv[0][1]))):
        s = SPACE[L]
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
        nx, _ = cl.shape
        prev = {}
        for i in range(nx + 1):
            cur = {}
            if i < nx:
                idx = np.flatnonzero(np.diff(np.concatenate(([0], cl[i].view(np.int8), [0]))))
                for j0, j1 in zip(idx[::2], idx[1::2]):
                    cur[(int(j0), int(j1))] = prev.get((int(j0), int(j1)), i)
            for key, st in prev.items():
                if key not in cur:
                    out.append((L, X0 + st * q, Y0 + key[0] * q, X0 + i * q, Y0 + key[1] * q, n))
            prev = cur
    return out


def choose_pads(spec: Spec) -> None:
    """Pad licons lean away from a series neighbour gate (poly.2 to its poly)."""
    cols = spec.cols
    for i, col in enumerate(cols):
        if col.kind != "g":
            continue
        lg = i > 0 and cols[i - 1].kind in ("g", "h")
        rg = i + 1 < len(cols) and cols[i + 1].kind in ("g", "h")
        col.pad_dx = 60 if lg and not rg else -60 if rg and not lg else 0


def lean_pads(spec: Spec, t, fixed: set = frozenset(), tries: int = 40) -> None:
    """After routing: move free pad licons by -60/0/+60 where that narrows the cell
    (deterministic pseudo-random search; pads beside a series gate keep their lean)."""
    import random
    rng = random.Random(7)
    cols = spec.cols
    free = [i for i, c in enumerate(cols) if c.kind == "g" and i not in fixed
            and not (i > 0 and cols[i - 1].kind in "gh") and not (i + 1 < len(cols) and cols[i + 1].kind in "gh")]
    best = (compact(spec, t)[-1], {i: cols[i].pad_dx for i in free})
    for _ in range(tries if free else 0):
        for i in free:
            cols[i].pad_dx = rng.choice((-60, 0, 60))
        w = compact(spec, t)[-1]
        if w < best[0]:
            best = (w, {i: cols[i].pad_dx for i in free})
    for i, dx in best[1].items():
        cols[i].pad_dx = dx


def pick_pins(spec: Spec) -> dict[str, int]:
    """Input pins on a pad of their net near the cell's middle-out order; outputs on
    their contact column. Returns net -> column."""
    out = {}
    X = len(spec.cols)
    for name, _, d in spec.pins:
        if d == "OUTPUT":
            cand = [i for i, c in enumerate(spec.cols) if c.kind == "c" and c.n == name]
        else:
            cand = [i for i, c in enumerate(spec.cols) if c.pad and c.pad_net == name]
        if not cand:
            raise LaneError(f"{spec.name}: pin {name} has no column")
        out[name] = cand
    return out


def check_pins(spec: Spec) -> None:
    """Reject pin columns that the router and the drawing would turn into shorts:
    an output pin takes its contact column's whole li1 strip, so both of that
    contact's nodes must be the output; an input pin sits on a gate's own pad,
    not on a bridge pad over a contact column (whose li1 belongs to the contact)."""
    for name, ci, d in spec.pins:
        if not 0 <= ci < len(spec.cols):
            raise LaneError(f"{spec.name}: pin {name} on column {ci}, outside the cell")
        col = spec.cols[ci]
        if d == "OUTPUT" and not (col.kind == "c" and col.n == name and col.p == name):
            raise LaneError(f"{spec.name}: output pin {name} on column {ci} ({col.kind}:{col.n}/{col.p}): "
                            f"an output pin needs a contact column whose n and p nodes are both {name}")
        if d == "INPUT" and not (col.kind == "g" and col.pad_net == name):
            raise LaneError(f"{spec.name}: input pin {name} on column {ci} ({col.kind}:{col.n}): "
                            f"an input pin needs a gate column with its own pad on {name}")


def format_route(spec: Spec) -> dict[str, str]:
    """The routing as text: one row per lane, one token per column ('.' empty,
    a trailing '*' marks an mcon at that li1 lane)."""
    out = {}
    X = len(spec.cols)
    for L, names in ((1, M1), (0, LI)):
        for k, lane in enumerate(names):
            row = []
            for i in range(X):
                n = spec.occ.get((L, k, i))
                tok = "." if n is None or (L == 0 and _fixed_node(spec, k, i)) else n
                if L == 0 and (k, i) in spec.vias:
                    tok += "*"
                row.append(tok)
            out[lane] = " ".join(row)
    return out


def _fixed_node(spec: Spec, k: int, i: int) -> bool:
    col = spec.cols[i]
    return (col.kind == "c" and k in (0, 4)) or (col.pad and k == 2)


def load_route(spec: Spec, table: dict[str, str]) -> None:
    occ = _terminals(spec)
    vias = set()
    X = len(spec.cols)
    for L, names in ((1, M1), (0, LI)):
        for k, lane in enumerate(names):
            toks = table[lane].split()
            if len(toks) != X:
                raise LaneError(f"{spec.name}: route lane {lane} has {len(toks)} columns, not {X}")
            for i, tok in enumerate(toks):
                if tok.endswith("*"):
                    vias.add((k, i))
                    tok = tok[:-1]
                if tok not in (".", ""):
                    if (L, k, i) in occ and occ[(L, k, i)] != tok:
                        raise LaneError(f"{spec.name}: route puts {tok} on {occ[(L, k, i)]} at {lane} column {i}")
                    occ[(L, k, i)] = tok
    for name, ci, _ in spec.pins:
        if spec.cols[ci].kind == "c":
            for k in range(5):
                occ[(0, k, ci)] = name
    spec.occ, spec.vias = occ, vias


def build(t, spec: Spec, pin_cols: dict[str, int], adj: float = 2.0, seed: int = 0,
          pad_dx: dict[int, int] | None = None, table: dict[str, str] | None = None,
          tight_pins: bool = False) -> Cell:
    """Route (or take a stored route table), compact and draw the cell. tight_pins: place
    pin columns with _place_pin (every track tried) instead of the tolerance window."""
    spec.tight_pins = tight_pins
    choose_pads(spec)
    for i, dx in (pad_dx or {}).items():
        spec.cols[i].pad_dx = dx
    spec.pins = [(n, pin_cols[n], d) for n, _, d in spec.pins]
    check_pins(spec)
    if table is None:
        route(spec, pin_cols, adj=adj, seed=seed)
        lean_pads(spec, t, fixed=set(pad_dx or ()))
    else:
        load_route(spec, table)
    xs = compact(spec, t)
    cols = spec.cols
    shapes = []
    for i in range(len(cols)):
        for s in col_shapes(spec, i):
            shapes.append((s[0], xs[i] + s[1], s[3], xs[i] + s[2], s[4], s[5]))
    # horizontal runs between neighbouring columns of one lane
    for (L, k, i), n in spec.occ.items():
        if i + 1 < len(cols) and spec.occ.get((L, k, i + 1)) == n and n not in SUPPLY:
            y0, y1 = (LIY[LI[k]] if L == 0 else M1Y[M1[k]])
            shapes.append(("li1" if L == 0 else "met1", xs[i], y0, xs[i + 1], y1, n))
    for a, b in spec.bridges:
        shapes.append(("poly", xs[a] - 75, PADPOLY[0], xs[b] + 75, PADPOLY[1], cols[a].n))
    right = max(s[3] + HALF[s[0]] for s in shapes if s[0] in HALF)
    right = max(right, xs[-1] + 260)
    c = frame(t, spec.name, -(-right // t.site))
    W = c.width
    # diffusion: one strip per side and segment
    seg: list[int] = []
    for i, col in enumerate(cols + [Col("|")]):
        if col.kind == "|":
            cx = [xs[j] for j in seg if cols[j].kind == "c"]
            if cx:
                c.box("diff", min(cx) - 125, NDIFF[0], max(cx) + 125, NDIFF[1])
                c.box("diff", min(cx) - 125, PDIFF[0], max(cx) + 125, PDIFF[1])
            seg = []
        else:
            seg.append(i)
    # one NPC band over every pad, full width; it also covers the 0.745..1.22 band of the
    # stdcell-drawn cells so that NPC merges across any abutment (npc.1)
    c.box("npc", 0, 745, W, PADLIC[1] + 100)
    fixed_layers = ("licon1", "mcon")
    for s in shapes:
        if s[0] in fixed_layers:
            c.box(s[0], s[1], s[2], s[3], s[4])
    routed = [s for s in shapes if s[0] in ("li1", "met1", "poly") and s[5] not in SUPPLY]
    for (L, x0, y0, x1, y1, n) in _close(routed):
        c.box(L, x0, y0, x1, y1)
    for s in shapes:
        if s[5] in SUPPLY and s[0] == "li1":
            c.box(s[0], s[1], s[2], s[3], s[4])
    for name, i, d in spec.pins:
        x = xs[i] + (cols[i].pad_dx if cols[i].pad else 0)
        tx = x + spec.pin_e[i]
        # the pin shape: the pad (or output strip) at lane b, wide enough for the mcon
        if cols[i].pad:
            r = c.box("li1", x - 165, LIY["b"][0], x + 165, LIY["b"][1])
        else:
            r = c.box("li1", min(x, tx) - 85, LIY["b"][0], max(x, tx) + 85, LIY["b"][1])
        c.pin(name, r, tx, PIN_Y, d)
    return c
