"""Error statistics of adders built from the enumerated cells.

Every full-adder truth table used here comes from enumerating a netlist in
cells/ with the switch-level evaluator (degraded levels read as their logic
value); nothing is hard-coded.

Error convention (as reference 001's appendix): e = approximate - exact,
over the (n+1)-bit result (sum bits and final carry), carry-in 0, operand
bits independent and uniform.
"""
from __future__ import annotations

import random
from fractions import Fraction
from functools import lru_cache
from itertools import product
from pathlib import Path

from .cdl import cdl_path, read_cell
from .functions import APPROX_CELLS, CELLS
from .switch import logic_table, truth_table

CELLS_DIR = Path(__file__).resolve().parents[2] / "cells"

FaTable = dict  # {(a, b, c): (s, co)}


def enumerate_cell(name: str, cells_dir: Path | str = CELLS_DIR):
    spec = CELLS[name]
    sub = read_cell(cdl_path(cells_dir, name), name)
    return truth_table(sub, spec.inputs, spec.outputs)


@lru_cache(maxsize=None)
def _cell_table(name: str, cells_dir: str) -> tuple:
    return tuple(sorted(logic_table(enumerate_cell(name, cells_dir)).items()))


def cell_table(name: str, cells_dir: Path | str = CELLS_DIR) -> dict:
    """{input vector: output bits} of a cell, from its enumerated netlist."""
    return dict(_cell_table(name, str(cells_dir)))


def fa_tables(cells_dir: Path | str = CELLS_DIR) -> dict:
    """{'exact': table, 1..5: table} for the mirror adder and approximations."""
    t = {"exact": cell_table("pv_fa_mirror", cells_dir)}
    for i, name in APPROX_CELLS.items():
        t[i] = cell_table(name, cells_dir)
    return t


# ---------------------------------------------------------------- RCA model
def rca_add(a: int, b: int, n: int, k: int, approx: FaTable, exact: FaTable) -> int:
    """n-bit ripple-carry sum (n+1 bits) with cells `approx` in the k LSBs."""
    c, out = 0, 0
    for i in range(n):
        s, c = (approx if i < k else exact)[((a >> i) & 1, (b >> i) & 1, c)]
        out |= s << i
    return out | (c << n)


def _bit_masks(nbits: int) -> list[int]:
    """mask[p]: bit j set iff bit p of j is set, j over 0 .. 2^nbits - 1."""
    total = 1 << nbits
    full = (1 << total) - 1
    masks = []
    for p in range(nbits):
        half = 1 << p
        block = ((1 << half) - 1) << half
        masks.append(block * (full // ((1 << (2 * half)) - 1)))
    return masks


def _sliced(table: FaTable, out: int, x: int, y: int, z: int, full: int) -> int:
    r = 0
    for (a, b, c), o in table.items():
        if o[out]:
            r |= (x if a else full ^ x) & (y if b else full ^ y) & (z if c else full ^ z)
    return r


def exhaustive_stats(n: int, k: int, approx: FaTable, exact: FaTable):
    """Exact (mean, variance) over all 2^(2n) operand pairs (bit-sliced).

    Each of the 2^(2n) pairs is one bit position of Python ints; every cell
    of both adders is evaluated on all pairs at once from its truth table.
    """
    if n > 10:
        raise ValueError("exhaustive enumeration is limited to n <= 10")
    total = 1 << (2 * n)
    full = (1 << total) - 1
    masks = _bit_masks(2 * n)
    A = masks[n:]  # index j = a * 2^n + b
    B = masks[:n]
    ca = ce = 0
    pos, neg = [], []
    for i in range(n):
        t = approx if i < k else exact
        sa, ca_n = _sliced(t, 0, A[i], B[i], ca, full), _sliced(t, 1, A[i], B[i], ca, full)
        se, ce_n = _sliced(exact, 0, A[i], B[i], ce, full), _sliced(exact, 1, A[i], B[i], ce, full)
        pos.append(sa & ~se & full)
        neg.append(se & ~sa & full)
        ca, ce = ca_n, ce_n
    pos.append(ca & ~ce & full)
    neg.append(ce & ~ca & full)
    m = len(pos)
    s1 = sum((pos[i].bit_count() - neg[i].bit_count()) << i for i in range(m))
    s2 = 0
    for i in range(m):
        for j in range(m):
            c = ((pos[i] & pos[j]).bit_count() + (neg[i] & neg[j]).bit_count()
                 - (pos[i] & neg[j]).bit_count() - (neg[i] & pos[j]).bit_count())
            s2 += c << (i + j)
    mean = Fraction(s1, total)
    return mean, Fraction(s2, total) - mean * mean


def propagated_stats(n: int, k: int, approx: FaTable, exact: FaTable):
    """Exact (mean, variance) by probability propagation, any n.

    State after bit i: the pair (approximate carry, exact carry). For each
    state we carry its probability p, E[err ; state] and E[err^2 ; state],
    so the first two moments of the error are propagated exactly (Fractions).
    """
    q = Fraction(1, 4)  # each (a_i, b_i) pair
    st = {(0, 0): (Fraction(1), Fraction(0), Fraction(0))}
    for i in range(n):
        t = approx if i < k else exact
        w = 1 << i
        nxt: dict = {}
        for (ca, ce), (p, m1, m2) in st.items():
            for a, b in product((0, 1), repeat=2):
                sa, na = t[(a, b, ca)]
                se, ne = exact[(a, b, ce)]
                d = (sa - se) * w
                P, M1, M2 = nxt.get((na, ne), (0, 0, 0))
                nxt[(na, ne)] = (P + q * p, M1 + q * (m1 + d * p),
                                 M2 + q * (m2 + 2 * d * m1 + d * d * p))
        st = nxt
    mean = sq = Fraction(0)
    for (ca, ce), (p, m1, m2) in st.items():
        d = (ca - ce) << n
        mean += m1 + d * p
        sq += m2 + 2 * d * m1 + d * d * p
    return mean, sq - mean * mean


# ------------------------------------------------ reference 001 closed forms
def closed_form_mean(approx: int, y: int) -> Fraction:
    """Reference 001 appendix, final line of each case (y approximate LSBs)."""
    if approx == 1:
        return Fraction(0)
    if approx == 2:
        return Fraction(y, 4)
    if approx == 3:
        return 1 - Fraction(1, 2 ** y)
    if approx == 4:
        return (1 - Fraction(2) ** (y - 1)) / 4
    if approx == 5:
        return Fraction(1, 2)
    raise ValueError(approx)


# ------------------------------------------------ reference 003: normalised error
def normalised_error(k_values, approx: FaTable, exact: FaTable, n: int = 32,
                     samples: int = 20000, seed: int = 3):
    """Mean and max NE(%) = 100 |y - y_app| / y of an n-bit RCA, k approx LSBs.

    Operands uniform on [0, 2^n), Monte Carlo with `samples` pairs drawn by
    random.Random(seed); pairs with y = 0 are skipped. Returns
    {k: (mean NE %, max NE %)}. The approximate chain is evaluated bit by bit
    from the cell tables; the exact upper part adds with the approximate
    carry (it is an exact adder with that carry-in).
    """
    rng = random.Random(seed)
    kmax = max(k_values)
    scale = 10 ** 12  # NE kept as an integer in units of 1e-12 %
    tot = {k: 0 for k in k_values}
    mx = {k: 0 for k in k_values}
    used = 0
    for _ in range(samples):
        a, b = rng.getrandbits(n), rng.getrandbits(n)
        y = a + b
        if y == 0:
            continue
        used += 1
        low, c, lows, carries = 0, 0, [0], [0]
        for i in range(kmax):
            s, c = approx[((a >> i) & 1, (b >> i) & 1, c)]
            low |= s << i
            lows.append(low)
            carries.append(c)
        for k in k_values:
            if k == 0:
                y_app = y
            else:
                y_app = (((a >> k) + (b >> k) + carries[k]) << k) | lows[k]
            ne = 100 * scale * abs(y - y_app) // y
            tot[k] += ne
            if ne > mx[k]:
                mx[k] = ne
    return {k: (tot[k] / used / scale, mx[k] / scale) for k in k_values}, used


# ------------------------------------------------ reference 002: ETA
def eta_add(a: int, b: int, n_upper: int, n_lower: int, xor_t, csgc_t, exact) -> int:
    """ETA sum: exact RCA on the upper part (carry-in 0), and on the lower
    part, from its MSB down, CTL = CTL_above | a_i.b_i (CSGC) and
    s_i = (a_i ^ b_i) | CTL (modified XOR); tables from the netlists."""
    out, ctl = 0, 0
    for i in range(n_lower - 1, -1, -1):
        ai, bi = (a >> i) & 1, (b >> i) & 1
        (ctl,) = csgc_t[(ai, bi, ctl)]
        (s,) = xor_t[(ai, bi, ctl)]
        out |= s << i
    c = 0
    for i in range(n_lower, n_lower + n_upper):
        s, c = exact[((a >> i) & 1, (b >> i) & 1, c)]
        out |= s << i
    return out | (c << (n_lower + n_upper))


def eta_reference(a: int, b: int, n_upper: int, n_lower: int) -> int:
    """Arithmetic statement of reference 002's rule, for cross-checking."""
    mask = (1 << n_lower) - 1
    hi = ((a >> n_lower) + (b >> n_lower)) << n_lower
    al, bl = a & mask, b & mask
    both = al & bl
    if not both:
        return hi | (al ^ bl)
    p = both.bit_length()  # bits p-1 .. 0 set to 1
    return hi | ((al ^ bl) >> p << p) | ((1 << p) - 1)


def eta_accuracy(n_upper: int = 12, n_lower: int = 20, maa=(0.95, 0.99),
                 samples: int = 50000, seed: int = 2, cells_dir=CELLS_DIR):
    """Acceptance probability: share of sampled inputs whose accuracy
    1 - |y_eta - y| / y reaches each minimum acceptable accuracy (MAA).
    Operands uniform over (n_upper + n_lower) bits, random.Random(seed);
    y = 0 counts as accuracy 1 when the ETA also gives 0. Returns
    ({maa: share}, mean accuracy)."""
    xor_t = cell_table("pv_eta_xor", cells_dir)
    csgc_t = cell_table("pv_eta_csgc", cells_dir)
    exact = cell_table("pv_fa_mirror", cells_dir)
    rng = random.Random(seed)
    n = n_upper + n_lower
    den = 10000
    thr = {m: round(m * den) for m in maa}  # accuracy >= thr/den
    hits = {m: 0 for m in maa}
    scale = 10 ** 12
    acc_sum = 0  # accuracy in units of 1e-12
    for _ in range(samples):
        a, b = rng.getrandbits(n), rng.getrandbits(n)
        y = a + b
        ye = eta_add(a, b, n_upper, n_lower, xor_t, csgc_t, exact)
        err = abs(ye - y)
        if err == 0:
            acc_sum += scale
            for m in maa:
                hits[m] += 1
            continue
        if y == 0:
            continue  # accuracy 0
        acc_sum += max(0, scale - scale * err // y)
        for m in maa:
            # 1 - err/y >= thr/den  <=>  err*den <= (den - thr)*y
            if err * den <= (den - thr[m]) * y:
                hits[m] += 1
    return {m: hits[m] / samples for m in maa}, acc_sum / samples / scale
