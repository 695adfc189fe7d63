"""Search the column order and routing of pv_xor3_1 (usage: python3 tools/xor3_search.py [N] [JOBS]).

pv_xor3_1 is the sum half of the mirror adder with an output inverter (26T):
  CON = not maj(A, B, C)  (10T);  SN = not(A.B.C + CON.(A + B + C))  (14T);  X = not SN.
Both stages are self-dual, so the p strip mirrors the n strip and one Euler trail of the
n network serves both (pavelint.lanecell). Search as tools/fa_mirror_search.py:
1. every Euler decomposition (one break at most) for every order of the series stacks,
   same-net gates around one contact as poly bridges, mirrored duplicates dropped;
2. a cheap pitch estimate, then a device-only compaction of the best 300;
3. the N best routed with every choice of pin pads and two router settings each, in
   JOBS processes; the narrowest cell's order, pins, leans and route table are printed.
The cell stores the result; no build depends on this search.
"""
from __future__ import annotations

import itertools
import sys
from multiprocessing import Pool
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import fa_mirror_search as fa  # noqa: E402
from pavelint import lanecell as lc  # noqa: E402

T = fa.T
PINS = [("A", "INPUT"), ("B", "INPUT"), ("C", "INPUT"), ("X", "OUTPUT")]


def edges(c2, s3):
    """n-network edges (node, node, gate); the p network is its mirror."""
    return [("CON", "n1", c2[0]), ("n1", "GND", c2[1]), ("GND", "n2", "A"), ("GND", "n2", "B"),
            ("n2", "CON", "C"), ("SN", "n4", s3[0]), ("n4", "n3", s3[1]), ("n3", "GND", s3[2]),
            ("GND", "n5", "A"), ("GND", "n5", "B"), ("GND", "n5", "C"), ("n5", "SN", "CON"),
            ("GND", "X", "SN")]


def job(args):
    text, pc, adj, seed, leans = args
    spec = lc.parse("pv_xor3_1", text, PINS)
    try:
        c = lc.build(T, spec, pc, adj=adj, seed=seed, pad_dx=leans, tight_pins=True)
    except lc.LaneError:
        return None
    return (c.width, lc.compact(spec, T)[-1], text, pc,
            {i: col.pad_dx for i, col in enumerate(spec.cols) if col.kind == "g"}, lc.format_route(spec))


def main(n=8, procs=4):
    seen = {}
    for c2 in itertools.permutations(["A", "B"]):
        for s3 in itertools.permutations(["A", "B", "C"]):
            for seq in fa.trails(edges(c2, s3)):
                toks = fa.tokens(seq)
                if "c:X" not in toks or not all(f"g:{p}" in toks for p in "ABC"):
                    continue
                key = min(" ".join(toks), " ".join(reversed(toks)))
                seen.setdefault(key, fa.cheap(toks))
    ranked = sorted(seen, key=seen.get)[:300]
    with Pool(procs) as p:
        dw = p.map(fa.device_width, ranked, chunksize=4)
    scored = sorted((d[0], t) for d, t in zip(dw, ranked))
    print(f"# {len(seen)} orders; device-only widths {[s[0] for s in scored[:n]]}", flush=True)
    jobs = []
    for _, text in scored[:n]:
        _, leans = fa.device_width(text)
        cand = lc.pick_pins(lc.parse("x", text, PINS))
        for combo in itertools.product(*cand.values()):
            for adj in (1.0, 3.0):
                for seed in (0, 1):
                    jobs.append((text, dict(zip(cand, combo)), adj, seed, leans))
    print(f"# {len(jobs)} routings", flush=True)
    with Pool(procs) as p:
        out = [r for r in p.imap_unordered(job, jobs, chunksize=2) if r]
    out.sort(key=lambda r: (r[0], r[1]))
    for r in out[:5]:
        print(f"# {r[0] / 460:.0f} sites, last column {r[1]}: {r[2]} {r[3]}")
    fa.print_best(out[0])


if __name__ == "__main__":
    main(*(int(a) for a in sys.argv[1:3]))
