"""Expected functions of the arithmetic cells.

Exact cells follow arithmetic. The approximate mirror adders follow the
definitions in reference 001 section II-A, worked out from the transistors
each approximation removes (see the comments in cells/pv_fa_ama*.cdl):

  1: carry stage keeps nB || nA-nCI          -> Cout = B + A.Cin
     sum stage keeps ABC stack and nCI-nCON  -> Sum = A.B.Cin + Cin.not(Cout)
  2: "Sum = not(Cout')" of the exact carry   -> Sum = not Cout, Cout exact
  3: "integrating approximations 1 and 2"    -> Cout as in 1, Sum = not Cout
  4: "Cout = A" via an inverter, "Sum ... similar to approximation 1"
                                             -> Sum = A.B.Cin + Cin.not(A)
  5: choice 2 of Table II                    -> Sum = B, Cout = A
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable


def maj(a, b, c):
    return (a & b) | (a & c) | (b & c)


def fa_exact(a, b, c):
    return (a ^ b ^ c, maj(a, b, c))


def fa_ama1(a, b, c):
    co = b | (a & c)
    return ((a & b & c) | (c & (1 - co)), co)


def fa_ama2(a, b, c):
    co = maj(a, b, c)
    return (1 - co, co)


def fa_ama3(a, b, c):
    co = b | (a & c)
    return (1 - co, co)


def fa_ama4(a, b, c):
    return ((a & b & c) | (c & (1 - a)), a)


def fa_ama5(a, b, c):
    return (b, a)


def cmp42(x1, x2, x3, x4, cin):
    s1, cout = fa_exact(x1, x2, x3)
    s, carry = fa_exact(s1, x4, cin)
    return (s, carry, cout)


@dataclass(frozen=True)
class CellSpec:
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    func: Callable[..., tuple[int, ...]]
    exact: bool
    degraded_ok: bool = False  # reduced-swing cell: '0w'/'1w' outputs expected

    def expected(self, vec):
        return tuple(self.func(*vec))


FA_IN, FA_OUT = ("A", "B", "CI"), ("S", "CO")

CELLS: dict[str, CellSpec] = {c.name: c for c in [
    CellSpec("pv_fa_mirror", FA_IN, FA_OUT, fa_exact, True),
    CellSpec("pv_fa_ama1", FA_IN, FA_OUT, fa_ama1, False),
    CellSpec("pv_fa_ama2", FA_IN, FA_OUT, fa_ama2, False),
    CellSpec("pv_fa_ama3", FA_IN, FA_OUT, fa_ama3, False),
    CellSpec("pv_fa_ama4", FA_IN, FA_OUT, fa_ama4, False),
    CellSpec("pv_fa_ama5", FA_IN, FA_OUT, fa_ama5, False),
    CellSpec("pv_fa_9t", FA_IN, FA_OUT, fa_exact, True, degraded_ok=True),
    CellSpec("pv_ha", ("A", "B"), ("S", "CO"), lambda a, b: (a ^ b, a & b), True),
    CellSpec("pv_xor2", ("A", "B"), ("X",), lambda a, b: (a ^ b,), True),
    CellSpec("pv_xnor2", ("A", "B"), ("Y",), lambda a, b: (1 - (a ^ b),), True),
    CellSpec("pv_xor3_1", ("A", "B", "C"), ("X",), lambda a, b, c: (a ^ b ^ c,), True),
    CellSpec("pv_eta_xor", ("A", "B", "CTL"), ("Y",), lambda a, b, t: ((a ^ b) | t,), True),
    CellSpec("pv_eta_csgc", ("A", "B", "CTLI"), ("CTLO",), lambda a, b, t: ((a & b) | t,), True),
    CellSpec("pv_cmp42", ("X1", "X2", "X3", "X4", "CIN"), ("SUM", "CARRY", "COUT"), cmp42, True),
]}

APPROX_CELLS = {i: f"pv_fa_ama{i}" for i in range(1, 6)}

# Reference 001, Table I ("Truth Table for Conventional FA and Approximations
# 1-4"), approximate-output columns as printed, rows A B Cin = 000 .. 111,
# and Table II choice 2 (Sum = B, Cout = A) for approximation 5. Used only to
# compare with the enumerated netlists, never as a source of truth tables.
PAPER_TABLE = {
    1: ("01000001", "00110111"),
    2: ("11101000", "00010111"),
    3: ("11001000", "00110111"),
    4: ("01010001", "00001111"),
    5: ("00110011", "00001111"),
}


def paper_row(approx: int, row: int) -> tuple[int, int]:
    s, c = PAPER_TABLE[approx]
    return (int(s[row]), int(c[row]))
