"""Parasitic network reduction of an extracted R+C subckt: short tiny resistors.

Magic's extresist splits every net into many segments; a quarter of the
resistors of a cell are below 10 ohm (contacts, via stacks, wide rails), in
series with transistors of several kilo-ohms.  Shorting a resistor below
R_MIN changes a delay by less than R_MIN / R_on (< 0.5 %), keeps every
capacitance (it moves to the merged node) and removes a node from the matrix
of every time step.  Ports are never renamed away; a merged group takes the
port's name, else its smallest node name (deterministic)."""
from __future__ import annotations

import re

R_MIN = 20.0    # ohm; an nfet of W 0.42 conducts with ~4 kohm, an hvt pfet of W 0.64 ~8 kohm

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text: str) -> float:
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.lower())
    if not m:
        raise ValueError(f"not a SPICE value: {text!r}")
    return float(m.group(1)) * _SUFFIX.get(m.group(2) or "", 1.0)


def short_small_resistors(body: list[str], ports: list[str], r_min: float = R_MIN) -> list[str]:
    """Element lines of one subckt (continuations joined) -> reduced lines."""
    parent: dict[str, str] = {}
    port_set = set(ports)

    def find(n: str) -> str:
        while parent.get(n, n) != n:
            parent[n] = parent.get(parent[n], parent[n])
            n = parent[n]
        return n

    def better(a: str, b: str) -> str:
        ka, kb = (a not in port_set, a), (b not in port_set, b)
        return a if ka <= kb else b

    for ln in body:
        w = ln.split()
        if w[0][0] in "Rr" and len(w) >= 4 and value(w[3]) < r_min:
            a, b = find(w[1]), find(w[2])
            if a != b:
                if a in port_set and b in port_set:
                    continue          # two ports stay apart (never short pins together)
                keep = better(a, b)
                parent[a if keep == b else b] = keep
    if not parent:
        return body
    out = []
    for ln in body:
        w = ln.split()
        kind = w[0][0].upper()
        if kind in "RC" and len(w) >= 4:
            a, b = find(w[1]), find(w[2])
            if a == b:
                continue              # a shorted resistor, or a capacitor across one node
            out.append(" ".join([w[0], a, b] + w[3:]))
        elif kind in "XM":
            # device terminals: every token before the model name (the first token
            # containing '=' marks the parameters; the model precedes them)
            k = next((i for i, t in enumerate(w) if "=" in t), len(w)) - 1
            out.append(" ".join([w[0]] + [find(t) for t in w[1:k]] + w[k:]))
        else:
            out.append(ln)
    return out
