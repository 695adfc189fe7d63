"""Search the layout order and routing of pv_fa_mirror (usage: python3 tools/fa_mirror_search.py [N] [JOBS]).

1. Every Euler decomposition (one break at most) of the mirror adder's transistor graph,
   for every order of its series stacks (carry 2-stack, sum 3-stack), with same-net
   gates around one contact turned into poly bridges; mirrored duplicates dropped.
2. A cheap pitch estimate ranks them; the best 300 get a device-only compaction
   (pavelint.lanecell with no routing) with a random search over pad leans.
3. The N best are routed with every choice of pin pads and a few router settings,
   in JOBS processes; the narrowest cell's order, pins, leans and route table are
   printed for cells/pv_fa_mirror.py.
Takes minutes; the cell itself stores the result, so no build depends on this search.
"""
from __future__ import annotations

import itertools
import random
import sys
from multiprocessing import Pool
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pavelint import lanecell as lc  # noqa: E402
from pavelint.template import load  # noqa: E402

T = load(Path(__file__).resolve().parent.parent / "cells/template.toml")
PINS = [("A", "INPUT"), ("B", "INPUT"), ("CI", "INPUT"), ("CO", "OUTPUT"), ("S", "OUTPUT")]
INTERNAL = {"n1", "n3", "n4"}


def edges(c2, s3):
    """n-network edges (node, node, gate); the p network is its mirror."""
    return [("CON", "n1", c2[0]), ("n1", "GND", c2[1]), ("GND", "n2", "A"), ("GND", "n2", "B"),
            ("n2", "CON", "CI"), ("SN", "n4", s3[0]), ("n4", "n3", s3[1]), ("n3", "GND", s3[2]),
            ("GND", "n5", "A"), ("GND", "n5", "B"), ("GND", "n5", "CI"), ("n5", "SN", "CON"),
            ("CO", "GND", "CON"), ("GND", "S", "SN")]


def trails(E):
    adj = {}
    for k, (a, b, _) in enumerate(E):
        adj.setdefault(a, []).append(k)
        adj.setdefault(b, []).append(k)
    odd = [v for v in adj if len(adj[v]) % 2]
    res = []

    def dfs(v, used, seq, breaks):
        if len(used) == len(E):
            res.append(list(seq))
            return
        moved = False
        for k in adj[v]:
            if k in used:
                continue
            a, b, g = E[k]
            w = b if a == v else a
            used.add(k)
            seq += [g, w]
            dfs(w, used, seq, breaks)
            del seq[-2:]
            used.discard(k)
            moved = True
        if not moved and breaks < 1 and v not in INTERNAL:
            for s in odd:
                if s != v and any(k not in used for k in adj[s]):
                    seq += ["|", s]
                    dfs(s, used, seq, breaks + 1)
                    del seq[-2:]
    for s in odd:
        dfs(s, set(), [s], 0)
    return res


def tokens(seq):
    toks, i = [], 0
    while i < len(seq):
        x = seq[i]
        if x == "|":
            toks.append("|")
            i += 1
            continue
        if x not in INTERNAL:
            toks.append("c:" + x + {"n2": "/p2", "n5": "/p5"}.get(x, ""))
        if i + 1 < len(seq) and seq[i + 1] != "|":
            toks.append("g:" + seq[i + 1])
            i += 2
        else:
            i += 1
    for i in range(len(toks) - 2):          # same-net gates around one contact: a bridge
        a, c, b = toks[i:i + 3]
        if a.startswith("g:") and a == b and c.startswith("c:") and not (i and toks[i - 1] == "h:" + a[2:]):
            toks[i] = toks[i + 2] = "h:" + a[2:]
    return toks


def cheap(toks):
    w = 0
    for a, b in zip(toks, toks[1:]):
        w += 260 if "|" in (a, b) else 520 if a[0] == b[0] == "c" else 210 if "c" in (a[0], b[0]) else 360
    pos = {}
    for i, t_ in enumerate(toks):
        if t_[0] in "gh" or (t_[0] == "c" and not t_.startswith("c:GND")):
            pos.setdefault(t_[2:].split("/")[0], []).append(i)
    return w + 15 * sum(max(v) - min(v) for v in pos.values())


def device_width(text, tries=60):
    spec = lc.parse("x", text, [])
    spec.occ, spec.vias = lc._terminals(spec), set()
    lc.choose_pads(spec)
    gates = [i for i, c in enumerate(spec.cols) if c.kind == "g"]
    base = {i: spec.cols[i].pad_dx for i in gates}
    rng, best = random.Random(1), None
    for k in range(tries):
        for i in gates:
            spec.cols[i].pad_dx = base[i] if k == 0 or base[i] else rng.choice((-60, 0, 60))
        w = lc.compact(spec, T)[-1]
        if best is None or w < best[0]:
            best = (w, {i: spec.cols[i].pad_dx for i in gates})
    return best


def job(args):
    text, pc, adj, seed, leans = args
    spec = lc.parse("pv_fa_mirror", text, PINS)
    try:
        c = lc.build(T, spec, pc, adj=adj, seed=seed, pad_dx=leans)
    except lc.LaneError:
        return None
    return c.width, lc.compact(spec, T)[-1], text, pc, {i: col.pad_dx for i, col in enumerate(spec.cols) if col.kind == "g"}, lc.format_route(spec)


def main(n=8, procs=4):
    seen = {}
    for c2 in itertools.permutations(["A", "B"]):
        for s3 in itertools.permutations(["A", "B", "CI"]):
            for seq in trails(edges(c2, s3)):
                toks = tokens(seq)
                key = min(" ".join(toks), " ".join(reversed(toks)))
                seen.setdefault(key, cheap(toks))
    ranked = sorted(seen, key=seen.get)[:300]
    scored = sorted((device_width(t, 1)[0], t) for t in ranked)
    jobs = []
    for _, text in scored[:n]:
        _, leans = device_width(text)
        cand = lc.pick_pins(lc.parse("x", text, PINS))
        for combo in itertools.product(*cand.values()):
            for adj in (1.0, 3.0):
                for seed in (0, 1):
                    jobs.append((text, dict(zip(cand, combo)), adj, seed, leans))
    with Pool(procs) as p:
        out = [r for r in p.imap_unordered(job, jobs, chunksize=2) if r]
    out.sort(key=lambda r: (r[0], r[1]))
    print(f"# {len(seen)} orders, {len(jobs)} routings; best {out[0][0] / 460:.0f} sites")
    print_best(out[0])


def print_best(result) -> None:
    """Print a routing result (width, last column, order, pins, leans, table) as the
    ORDER / PIN_COLUMNS / PAD_LEAN / ROUTE constants a lanecell source stores."""
    _, _, text, pc, leans, table = result
    print(f"ORDER = {text!r}\nPIN_COLUMNS = {pc!r}\nPAD_LEAN = {leans!r}\nROUTE = {{")
    for lane, row in table.items():
        print(f"    {lane!r}: {row!r},")
    print("}")


if __name__ == "__main__":
    main(*(int(a) for a in sys.argv[1:3]))
