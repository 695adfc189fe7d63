"""Cell function from the CDL: truth table, Liberty function strings, arcs.

The truth table comes from switch-level evaluation of the hand-written CDL
(:mod:`pavelint.arith.switch`): static CMOS and pass networks; degraded
levels (a 1 through an nfet, a 0 through a pfet) count as their logic value
and are recorded in ``CellFunction.degraded``.  From it:

* ``function`` per output: a minimal sum of products over the inputs
  (Quine-McCluskey, deterministic), e.g. ``"(A&B)|(!A&C)"``; constants are
  ``"1"`` / ``"0"``;
* arcs: for every input -> output pair the side-input states in which a
  change of the input changes the output, with the sense in each state.  An
  arc whose states all agree is ``positive_unate`` / ``negative_unate``;
  otherwise it is ``non_unate`` and every state becomes a conditional arc
  (``when``) that is unate by itself.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from pavelint.arith import cdl as cdlmod
from pavelint.arith import switch

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


class FunctionError(ValueError):
    pass


@dataclass(frozen=True)
class ArcState:
    side: tuple[tuple[str, int], ...]   # ((pin, value), ...) of the other inputs
    sense: str                          # positive_unate | negative_unate

    @property
    def when(self) -> str:
        return "&".join(p if v else f"!{p}" for p, v in self.side)

    def sdf_cond(self) -> str:
        return " && ".join(f"{p} == 1'b{v}" for p, v in self.side)

    @property
    def tag(self) -> str:
        return "_".join(f"{p}{v}" for p, v in self.side) or "any"


@dataclass
class Arc:
    input: str
    output: str
    states: list[ArcState]
    # set when this arc stands for a sense class of a wider arc (measure.represent):
    # ``states`` is then the one representative state, ``represents`` the whole class
    represents: tuple[ArcState, ...] = ()

    @property
    def sense(self) -> str:
        s = {st.sense for st in self.states}
        return s.pop() if len(s) == 1 else "non_unate"


@dataclass
class CellFunction:
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    table: dict[tuple[int, ...], tuple[int, ...]]   # input vector -> output bits
    functions: dict[str, str] = field(default_factory=dict)
    arcs: list[Arc] = field(default_factory=list)
    # output -> {input vector: '0w' | '1w'}: levels passed through the "wrong" device
    # type (pass networks); the logic value is kept, the measurement checks the swing
    degraded: dict[str, dict[tuple[int, ...], str]] = field(default_factory=dict)

    def value(self, out: str, vec: dict[str, int]) -> int:
        return self.table[tuple(vec[p] for p in self.inputs)][self.outputs.index(out)]


# ---------------------------------------------------------------------------
# sum of products (Quine-McCluskey + deterministic cover)

def _combine(a, b):
    diff = [i for i, (x, y) in enumerate(zip(a, b)) if x != y]
    if len(diff) == 1 and "-" not in (a[diff[0]], b[diff[0]]):
        return a[:diff[0]] + "-" + a[diff[0] + 1:]
    return None


def _covers(imp: str, m: str) -> bool:
    return all(c == "-" or c == d for c, d in zip(imp, m))


def minimal_sop(inputs: tuple[str, ...], ones: list[tuple[int, ...]]) -> str:
    n = len(inputs)
    if not ones:
        return "0"
    if len(ones) == 2 ** n:
        return "1"
    terms = {"".join(map(str, v)) for v in ones}
    primes: set[str] = set()
    cur = set(terms)
    while cur:
        nxt, used = set(), set()
        cl = sorted(cur)
        for i, a in enumerate(cl):
            for b in cl[i + 1:]:
                c = _combine(a, b)
                if c:
                    nxt.add(c)
                    used.update((a, b))
        primes |= cur - used
        cur = nxt
    # essential primes first, then greedy by coverage (ties: fewest literals, then text)
    todo = set(terms)
    chosen: list[str] = []
    for m in sorted(terms):
        cov = [p for p in primes if _covers(p, m)]
        if len(cov) == 1 and cov[0] not in chosen:
            chosen.append(cov[0])
    for p in chosen:
        todo -= {m for m in todo if _covers(p, m)}
    while todo:
        best = min(primes, key=lambda p: (-sum(_covers(p, m) for m in todo),
                                          sum(c != "-" for c in p), p))
        chosen.append(best)
        todo -= {m for m in todo if _covers(best, m)}

    def prod(p):
        lits = [(inputs[i] if c == "1" else f"!{inputs[i]}") for i, c in enumerate(p) if c != "-"]
        return "&".join(lits)

    prods = sorted(prod(p) for p in chosen)
    if len(prods) == 1:
        return f"({prods[0]})"
    return "|".join(f"({p})" for p in prods)


def eval_function(expr: str, vec: dict[str, int]) -> int:
    """Evaluate a function string produced by :func:`minimal_sop` (|, &, !, parentheses)."""
    if expr in ("0", "1"):
        return int(expr)
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(py, {"__builtins__": {}}, {k: bool(v) for k, v in vec.items()})))


# ---------------------------------------------------------------------------

def ordered_pins(cdl_path: Path, name: str, inputs, outputs) -> tuple[tuple[str, ...], tuple[str, ...]]:
    """Inputs and outputs in CDL port order; checks the CDL has exactly these signal pins."""
    sub = cdlmod.read_cell(cdl_path, name)
    sig = [p for p in sub.pins if p.upper() not in SUPPLIES]
    if set(sig) != set(inputs) | set(outputs) or set(inputs) & set(outputs):
        raise FunctionError(f"{cdl_path}: signal pins {sig} do not match the layout's "
                            f"inputs {sorted(inputs)} and outputs {sorted(outputs)}")
    return tuple(p for p in sig if p in inputs), tuple(p for p in sig if p in outputs)


def analyse(cdl_path: Path, name: str, inputs, outputs) -> CellFunction:
    """Truth table, function strings and arcs of cell *name* from its CDL."""
    sub = cdlmod.read_cell(cdl_path, name)
    ins, outs = ordered_pins(cdl_path, name, inputs, outputs)
    rows = switch.truth_table(sub, ins, outs)
    table, degraded = {}, {}
    for r in rows:
        if not r.clean:
            raise FunctionError(f"{cdl_path}: inputs {dict(zip(ins, r.inputs))} give outputs "
                                f"{dict(zip(outs, r.outputs))} (shorts {r.shorts}, fights {r.fights}, "
                                f"floating gates {r.floating_gates}): not a static function")
        for o, v in zip(outs, r.outputs):
            if v.endswith("w"):   # pass network: logic value kept, level noted
                degraded.setdefault(o, {})[tuple(r.inputs)] = v
        table[tuple(r.inputs)] = r.logic()
    cf = CellFunction(name, ins, outs, table, degraded=degraded)
    for k, o in enumerate(outs):
        cf.functions[o] = minimal_sop(ins, sorted(v for v, y in table.items() if y[k]))
    for i, a in enumerate(ins):
        others = [p for p in ins if p != a]
        for k, o in enumerate(outs):
            states = []
            for side in product((0, 1), repeat=len(others)):
                env = dict(zip(others, side))
                y0 = table[tuple(0 if p == a else env[p] for p in ins)][k]
                y1 = table[tuple(1 if p == a else env[p] for p in ins)][k]
                if y0 != y1:
                    states.append(ArcState(tuple(zip(others, side)),
                                           "positive_unate" if y1 > y0 else "negative_unate"))
            if states:
                cf.arcs.append(Arc(a, o, states))
    return cf
