"""Normalised comparison of a committed Liberty / Verilog text with a regenerated one.

ngspice's adaptive time step depends on the last bits of libm (exp, log), which
differ between CPUs (FMA and vector code paths), so a table entry printed to 5
significant digits can change in its last digits from one machine to another.
The comparison is therefore: the texts with every number replaced by a
placeholder are equal byte for byte (same cells, pins, arcs, conditions,
functions, units, index lengths), and every number is within ``REL`` of the
committed one (or within ``ABS`` for values near zero).
"""
from __future__ import annotations

import re
from dataclasses import dataclass

REL = 0.02     # 2 %: well above machine-to-machine noise, well below the 10 % spot-check bound
ABS = 1e-6     # in the file's units (ns, pF, pJ, nW): values this small count as equal

_NUM = re.compile(r"(?<![A-Za-z_0-9.])[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?(?![A-Za-z_0-9])")


@dataclass(frozen=True)
class Mismatch:
    line: int
    what: str

    def __str__(self) -> str:
        return f"line {self.line}: {self.what}"


def _where(lines: list[str], n: int) -> str:
    """The Liberty cell / Verilog module that line n belongs to."""
    for ln in reversed(lines[:n]):
        m = re.search(r'cell \("([^"]+)"\)|^module (\w+)', ln.strip())
        if m:
            return m.group(1) or m.group(2)
    return "header"


def _split(text: str) -> tuple[list[str], list[tuple[float, str, int]]]:
    skeleton, numbers = [], []
    for n, line in enumerate(text.splitlines(), 1):
        for m in _NUM.finditer(line):
            numbers.append((float(m.group()), m.group(), n))
        skeleton.append(_NUM.sub("#", line))
    return skeleton, numbers


def compare(committed: str, regenerated: str, rel: float = REL, abs_: float = ABS) -> tuple[list[Mismatch], float]:
    """Mismatches (at most 20 listed) and the largest relative deviation seen."""
    sk_a, num_a = _split(committed)
    sk_b, num_b = _split(regenerated)
    out: list[Mismatch] = []
    if sk_a != sk_b:
        for n, (a, b) in enumerate(zip(sk_a, sk_b), 1):
            if a != b:
                out.append(Mismatch(n, f"text differs: {a.strip()!r} vs {b.strip()!r}"))
                break
        else:
            out.append(Mismatch(min(len(sk_a), len(sk_b)) + 1, f"length differs: {len(sk_a)} vs {len(sk_b)} lines"))
        return out, float("inf")
    worst = 0.0
    lines = committed.splitlines()
    for (a, sa, n), (b, sb, _) in zip(num_a, num_b):
        d = abs(a - b)
        if d <= abs_:
            continue
        r = d / max(abs(a), abs(b))
        worst = max(worst, r)
        if r > rel and len(out) < 20:
            out.append(Mismatch(n, f"{_where(lines, n)}: {sa} committed, {sb} regenerated ({100 * r:.2f} % off)"))
    return out, worst
