"""Switch-level evaluation of a flat transistor subckt.

Model (per input vector):
  * VPWR and inputs at 1 are strong-1 sources, VGND and inputs at 0 are
    strong-0 sources (VNB/VPB are bulk only).
  * nfet conducts when its gate is 1, pfet when its gate is 0; an unknown
    gate ('Z', 'X') makes the switch "maybe on".
  * A node reached from a 1-source through pfets only is '1'; reached only
    through paths containing an nfet it is '1w' (an nfet passes a degraded
    1, VPWR-Vtn).  Dually '0' / '0w' (a pfet passes VGND+|Vtp|).
  * Reached from both rails -> 'X' (short/fight); from no rail -> 'Z'.
    Only possibly reached (through maybe-on switches) -> 'X' (unknown).
  * Degraded levels drive gates as their logic value; the evaluation is
    repeated until no node changes (internal nodes drive later stages).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from itertools import product

from .cdl import Subckt

VDD_NAMES = ("VPWR",)
GND_NAMES = ("VGND",)
BULK_NAMES = ("VNB", "VPB")

LOGIC = {"0": 0, "0w": 0, "1": 1, "1w": 1}


@dataclass
class Row:
    inputs: tuple[int, ...]
    outputs: tuple[str, ...]
    nodes: dict[str, str]
    shorts: list[str] = field(default_factory=list)  # input/rail pairs shorted directly
    floating_gates: list[str] = field(default_factory=list)  # Z/X nodes driving a gate
    fights: list[str] = field(default_factory=list)  # internal nodes at 'X'

    @property
    def clean(self) -> bool:
        return (not self.shorts and not self.floating_gates and not self.fights
                and all(v in LOGIC for v in self.outputs))

    @property
    def degraded(self) -> bool:
        return any(v.endswith("w") for v in self.outputs)

    def logic(self) -> tuple[int, ...]:
        """Outputs as 0/1; raises ValueError on Z/X."""
        bad = [v for v in self.outputs if v not in LOGIC]
        if bad or self.shorts:
            raise ValueError(f"inputs {self.inputs}: outputs {self.outputs} shorts {self.shorts}")
        return tuple(LOGIC[v] for v in self.outputs)


def _reach(srcs, adj, allowed):
    """Nodes reachable from srcs through edges whose kind is in allowed."""
    seen = set(srcs)
    stack = list(srcs)
    while stack:
        n = stack.pop()
        for m, kind in adj.get(n, ()):
            if kind in allowed and m not in seen:
                seen.add(m)
                stack.append(m)
    return seen


def evaluate(sub: Subckt, inputs: dict[str, int], max_iter: int = 64) -> dict[str, str]:
    """Node values ('0','0w','1','1w','Z','X') for one input vector."""
    return _evaluate(sub, inputs, max_iter)[0]


def _evaluate(sub: Subckt, inputs: dict[str, int], max_iter: int = 64):
    fixed: dict[str, int] = {}
    for n in VDD_NAMES:
        fixed[n] = 1
    for n in GND_NAMES:
        fixed[n] = 0
    for k, v in inputs.items():
        fixed[k] = 1 if v else 0
    trs = sub.transistors
    nodes = set()
    for t in trs:
        nodes.update((t.d, t.g, t.s))
    free = sorted(n for n in nodes if n not in fixed and n not in BULK_NAMES)
    val: dict[str, str] = {n: "X" for n in free}  # unknown to start with
    shorts: list[str] = []

    def gate(n):
        if n in fixed:
            return fixed[n]
        return LOGIC.get(val.get(n, "Z"))  # None = unknown

    for _ in range(max_iter):
        adj: dict[str, list] = {}
        shorts = []
        for t in trs:
            g = gate(t.g)
            if g is None:
                state = "maybe"
            elif (g == 1) == (t.kind == "nfet"):
                state = "on"
            else:
                continue
            kind = (state, t.kind)
            a, b = t.d, t.s
            if a in fixed and b in fixed:
                if fixed[a] != fixed[b]:
                    shorts.append(f"{t.name}:{a}-{b}" + ("?" if state == "maybe" else ""))
                continue
            # paths never pass *through* a fixed node: only start there
            if a not in fixed:
                adj.setdefault(b, []).append((a, kind))
            if b not in fixed:
                adj.setdefault(a, []).append((b, kind))
        ones = [n for n, v in fixed.items() if v == 1]
        zeros = [n for n, v in fixed.items() if v == 0]
        on_p, on_n = ("on", "pfet"), ("on", "nfet")
        mb_p, mb_n = ("maybe", "pfet"), ("maybe", "nfet")
        s1 = _reach(ones, adj, {on_p})
        d1 = _reach(ones, adj, {on_p, on_n})
        m1 = _reach(ones, adj, {on_p, on_n, mb_p, mb_n})
        s0 = _reach(zeros, adj, {on_n})
        d0 = _reach(zeros, adj, {on_p, on_n})
        m0 = _reach(zeros, adj, {on_p, on_n, mb_p, mb_n})
        new = {}
        for n in free:
            if n in d1 and n in d0:
                v = "X"
            elif n in d1:
                v = "X" if n in m0 else ("1" if n in s1 else "1w")
            elif n in d0:
                v = "X" if n in m1 else ("0" if n in s0 else "0w")
            elif n in m1 or n in m0:
                v = "X"
            else:
                v = "Z"
            new[n] = v
        if new == val:
            break
        val = new
    else:  # no fixpoint: oscillation -> unknown
        val = {n: "X" for n in free}
    out = dict(val)
    for n, v in fixed.items():
        out[n] = str(v)
    return out, shorts


def eval_row(sub: Subckt, in_pins, out_pins, vec) -> Row:
    vals, shorts = _evaluate(sub, dict(zip(in_pins, vec)))
    gates = {t.g for t in sub.transistors}
    floating = sorted(n for n in gates if vals.get(n) in ("Z", "X"))
    fights = sorted(n for n, v in vals.items() if v == "X" and n not in out_pins)
    outs = tuple(vals.get(o, "Z") for o in out_pins)
    return Row(tuple(vec), outs, vals, shorts, floating, fights)


def truth_table(sub: Subckt, in_pins, out_pins) -> list[Row]:
    """All 2^n input vectors, first input is the MSB of the row index."""
    return [eval_row(sub, in_pins, out_pins, vec)
            for vec in product((0, 1), repeat=len(in_pins))]


def split_pins(sub: Subckt, n_inputs: int):
    sig = sub.signal_pins
    return sig[:n_inputs], sig[n_inputs:]


def logic_table(rows: list[Row]) -> dict[tuple[int, ...], tuple[int, ...]]:
    """{input vector: output bits} with degraded levels read as their logic value."""
    return {r.inputs: r.logic() for r in rows}
