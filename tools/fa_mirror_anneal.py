"""Rip-up-and-reroute improvement of a lanecell route against the real compacted width.

usage: python3 tools/fa_mirror_anneal.py [ITERS] [SEED] [HOT]   (works on cells/pv_fa_mirror.py's
ORDER/PIN_COLUMNS/PAD_LEAN/ROUTE unless a search driver passes its own).

The router in pavelint.lanecell minimises a width *estimate*; here a stored or routed table
is improved by local moves, each scored by lanecell.compact (the exact column placement
the build uses):
  - rip up one or two nets and route them again (shortest paths on the column x lane
    grid, other nets' nodes forbidden, random node costs plus the router's width cost);
  - move a pad licon (-60/0/+60).
A move is kept if the width (then the sum of column positions) does not grow
(simulated annealing with a small temperature on the sum), or with HOT > 0 by
annealing on the width itself, cooling from HOT nm to 1 nm. The result is printed as
the table for the cell file; no build depends on this script.
"""
from __future__ import annotations

import heapq
import importlib.util
import math
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pavelint import lanecell as lc  # noqa: E402
from pavelint.template import load  # noqa: E402

T = load(ROOT / "cells/template.toml")
TIGHT = True            # lanecell.build(..., tight_pins=True), as the cell builds


def setup(order, pins, pin_cols, leans, table=None, adj=2.0, seed=0):
    spec = lc.parse("pv_fa_mirror", order, pins)
    spec.tight_pins = TIGHT
    lc.choose_pads(spec)
    for i, dx in (leans or {}).items():
        spec.cols[i].pad_dx = dx
    spec.pins = [(n, pin_cols[n], d) for n, _, d in spec.pins]
    lc.check_pins(spec)
    if table is None:
        lc.route(spec, pin_cols, adj=adj, seed=seed)
    else:
        lc.load_route(spec, table)
    return spec


def fixed_nodes(spec):
    fixed = lc._terminals(spec)
    blocked = set()
    X = len(spec.cols)
    for net, ci, _ in spec.pins:
        if spec.cols[ci].kind == "c":
            for k in range(5):
                fixed[(0, k, ci)] = net
        for d in (-1, 0, 1):
            if 0 <= ci + d < X:
                blocked.add((1, 2, ci + d))
    return fixed, blocked


def trees_from(spec, fixed):
    """net -> set of nodes, from spec.occ (connected components are not needed: the
    whole occupied set of a net is its tree)."""
    trees = {}
    for nd, n in spec.occ.items():
        if n in lc.SUPPLY:
            continue
        trees.setdefault(n, set()).add(nd)
    return trees


def apply(spec, fixed, trees):
    occ = dict(fixed)
    vias = set()
    for n, tr in trees.items():
        for nd in tr:
            occ[nd] = n
        for (L, k, i) in tr:
            if L == 0 and k in lc.VIA_LANES and (1, k, i) in tr:
                vias.add((k, i))
    spec.occ, spec.vias = occ, vias


def score(spec):
    xs = lc.compact(spec, T)
    cols = spec.cols
    right = xs[-1] + 260
    for i in range(len(cols)):
        for s in lc.col_shapes(spec, i):
            if s[0] in lc.HALF:
                right = max(right, xs[i] + s[2] + lc.HALF[s[0]])
    return right, sum(xs)


def nbrs(node, X):
    L, k, i = node
    if i > 0:
        yield (L, k, i - 1), 1.0 if L else 1.3
    if i < X - 1:
        yield (L, k, i + 1), 1.0 if L else 1.3
    if k > 0:
        yield (L, k - 1, i), 0.6
    if k < 4:
        yield (L, k + 1, i), 0.6
    if k in lc.VIA_LANES:
        yield (1 - L, k, i), 1.5


def reroute(spec, fixed, blocked, trees, net, rng, noise):
    """Shortest-path Steiner tree of net's terminals with others' nodes forbidden and
    random node costs; penalise different nets in the same lane of a neighbour column."""
    X = len(spec.cols)
    owner = {}
    for n, tr in trees.items():
        if n != net:
            for nd in tr:
                owner[nd] = n
    for nd, n in fixed.items():
        owner.setdefault(nd, n)
    terms = [nd for nd, n in fixed.items() if n == net]
    if not terms:
        return trees[net]
    rnd = {}

    def cost(m, w):
        if m not in rnd:
            c = rng.random() * noise
            L, k, i = m
            for j in (i - 1, i + 1):
                o = owner.get((L, k, j))
                if o is not None and o != net:
                    c += 1.5
            rnd[m] = c
        return w + rnd[m]
    tree = {terms[0]}
    todo = set(terms[1:]) - tree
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
            for m, w in nbrs(nd, X):
                o = owner.get(m)
                if (o is not None and o != net) or m in blocked:
                    continue
                d2 = d + cost(m, w)
                if d2 < dist.get(m, 1e18):
                    dist[m] = d2
                    prev[m] = nd
                    heapq.heappush(pq, (d2, m))
        if hit is None:
            return None
        nd = hit
        while nd not in tree:
            tree.add(nd)
            nd = prev[nd]
        todo -= tree
    return tree


def improve(spec, iters=2000, seed=1, temp=30.0, log=False, hot=0.0):
    rng = random.Random(seed)
    fixed, blocked = fixed_nodes(spec)
    trees = trees_from(spec, fixed)
    apply(spec, fixed, trees)
    cur = score(spec)
    best = (cur, {n: set(t) for n, t in trees.items()}, {i: c.pad_dx for i, c in enumerate(spec.cols)})
    nets = [n for n in trees if len({nd for nd, m in fixed.items() if m == n}) > 1]
    free = [i for i, c in enumerate(spec.cols) if c.kind == "g"]
    pincols = {c for _, c, _ in spec.pins}
    for it in range(iters):
        old_trees = {n: t for n, t in trees.items()}
        old_dx = {i: c.pad_dx for i, c in enumerate(spec.cols)}
        r = rng.random()
        if r < 0.15 and free:
            i = rng.choice(free)
            spec.cols[i].pad_dx = rng.choice((-60, 0, 60))
        else:
            k = 1 if r < 0.7 else 2
            chosen = rng.sample(nets, k)
            for n in chosen:
                trees[n] = set()
            ok = True
            for n in chosen:
                t = reroute(spec, fixed, blocked, trees, n, rng, noise=rng.choice((0.5, 2.0, 5.0)))
                if t is None:
                    ok = False
                    break
                trees[n] = t
            if not ok:
                trees = old_trees
                continue
        apply(spec, fixed, trees)
        try:
            new = score(spec)
        except Exception:
            new = None
        if new is None:
            accept = False
        elif hot:           # annealing on the width itself, cooling from hot to 1 nm
            tt = hot * (1.0 / hot) ** (it / iters)
            f_new, f_cur = new[0] + new[1] / 50, cur[0] + cur[1] / 50
            accept = f_new <= f_cur or rng.random() < math.exp(-(f_new - f_cur) / tt)
        else:
            accept = new[0] < cur[0] or (new[0] == cur[0] and (
                new[1] <= cur[1] or rng.random() < math.exp(-(new[1] - cur[1]) / temp)))
        if accept:
            cur = new
            if new < best[0]:
                best = (new, {n: set(t) for n, t in trees.items()}, {i: c.pad_dx for i, c in enumerate(spec.cols)})
                if log:
                    print(it, new, flush=True)
        else:
            trees = old_trees
            for i, dx in old_dx.items():
                spec.cols[i].pad_dx = dx
            apply(spec, fixed, trees)
    (w, _), tr, dx = best
    for i, d in dx.items():
        spec.cols[i].pad_dx = d
    apply(spec, fixed, tr)
    return best[0]


def cell_module():
    sm = importlib.util.spec_from_file_location("m", ROOT / "cells/pv_fa_mirror.py")
    m = importlib.util.module_from_spec(sm)
    sm.loader.exec_module(m)
    return m


def report(spec):
    print(f"PIN_COLUMNS = {dict((n, c) for n, c, _ in spec.pins)!r}")
    print(f"PAD_LEAN = {dict((i, c.pad_dx) for i, c in enumerate(spec.cols) if c.kind == 'g')!r}")
    print("ROUTE = {")
    for lane, row in lc.format_route(spec).items():
        print(f"    {lane!r}: {row!r},")
    print("}")


def main(iters=2000, seed=1, hot=0):
    m = cell_module()
    spec = setup(m.ORDER, m.PINS, m.PIN_COLUMNS, m.PAD_LEAN, m.ROUTE)
    print("start", score(spec))
    res = improve(spec, iters, seed, log=True, hot=float(hot))
    print("best", res, "sites", -(-res[0] // 460))
    report(spec)




def columns(spec):
    xs = lc.compact(spec, T)
    prev = None
    for i, (c, x) in enumerate(zip(spec.cols, xs)):
        print(i, c.kind, c.n, c.p, c.pad_dx if c.pad else "", x, "" if prev is None else x - prev, spec.pin_e.get(i, ""))
        prev = x


def _job(args):
    text, pc, adj, seed, leans, iters = args
    m = cell_module()
    try:
        spec = setup(text, m.PINS, pc, leans, None, adj, seed)
    except lc.LaneError:
        return None
    try:
        res = improve(spec, iters, seed + 11)
    except Exception:
        return None
    return res, text, pc, {i: c.pad_dx for i, c in enumerate(spec.cols) if c.kind == "g"}, lc.format_route(spec)


def search(n=6, iters=800, procs=8):
    """Best n orders of tools/fa_mirror_search.py, both directions, every pin choice,
    routed then improved here."""
    import itertools
    from multiprocessing import Pool
    sys.path.insert(0, str(ROOT / "tools"))
    import fa_mirror_search as fs
    seen = {}
    for c2 in itertools.permutations(["A", "B"]):
        for s3 in itertools.permutations(["A", "B", "CI"]):
            for seq in fs.trails(fs.edges(c2, s3)):
                toks = fs.tokens(seq)
                key = min(" ".join(toks), " ".join(reversed(toks)))
                seen.setdefault(key, fs.cheap(toks))
    ranked = sorted(seen, key=seen.get)[:300]
    scored = sorted((fs.device_width(t, 1)[0], t) for t in ranked)
    jobs = []
    for _, text in scored[:n]:
        for tx in (text, " ".join(reversed(text.split()))):
            _, leans = fs.device_width(tx)
            cand = lc.pick_pins(lc.parse("x", tx, fs.PINS))
            for combo in itertools.product(*cand.values()):
                for seed in (0, 1):
                    jobs.append((tx, dict(zip(cand, combo)), 2.0, seed, leans, iters))
    print(len(jobs), "jobs", flush=True)
    out = []
    with Pool(procs) as p:
        for r in p.imap_unordered(_job, jobs):
            if r:
                out.append(r)
                print(r[0], r[1], r[2], flush=True)
    out.sort(key=lambda r: r[0])
    res, text, pc, leans, table = out[0]
    print("best", res, -(-res[0] // 460), "sites")
    print(f"ORDER = {text!r}\nPIN_COLUMNS = {pc!r}\nPAD_LEAN = {leans!r}\nROUTE = {{")
    for lane, row in table.items():
        print(f"    {lane!r}: {row!r},")
    print("}")


if __name__ == "__main__":
    if sys.argv[1:2] == ["search"]:
        search(*(int(a) for a in sys.argv[2:5]))
    else:
        main(*(int(a) for a in sys.argv[1:4]))
