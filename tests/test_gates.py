"""Basic logic gates (pv_nand2_1 ... pv_or2_1) and the inverters and buffers of every
drive: the switch-level enumeration of each hand-written CDL equals its Boolean
function, full swing, with no Z/X rows."""
from __future__ import annotations

from itertools import product
from pathlib import Path

import pytest

from pavelint.arith.cdl import read_cell
from pavelint.arith.switch import truth_table

CELLS_DIR = Path(__file__).resolve().parents[1] / "cells"

GATES = {
    "pv_nand2_1": (("A", "B"), "Y", lambda a, b: not (a and b)),
    "pv_nor2_1": (("A", "B"), "Y", lambda a, b: not (a or b)),
    "pv_aoi21_1": (("A1", "A2", "B1"), "Y", lambda a1, a2, b1: not ((a1 and a2) or b1)),
    "pv_oai21_1": (("A1", "A2", "B1"), "Y", lambda a1, a2, b1: not ((a1 or a2) and b1)),
    "pv_and2_1": (("A", "B"), "X", lambda a, b: a and b),
    "pv_or2_1": (("A", "B"), "X", lambda a, b: a or b),
    "pv_and2_2": (("A", "B"), "X", lambda a, b: a and b),
    "pv_or2_2": (("A", "B"), "X", lambda a, b: a or b),
    "pv_nand3_1": (("A", "B", "C"), "Y", lambda a, b, c: not (a and b and c)),
    "pv_nor3_1": (("A", "B", "C"), "Y", lambda a, b, c: not (a or b or c)),
    "pv_mux2_1": (("A0", "A1", "S"), "X", lambda a0, a1, s: a1 if s else a0),
    "pv_nand2_2": (("A", "B"), "Y", lambda a, b: not (a and b)),
    "pv_nor2_2": (("A", "B"), "Y", lambda a, b: not (a or b)),
    "pv_nand2_4": (("A", "B"), "Y", lambda a, b: not (a and b)),
    "pv_nor2_4": (("A", "B"), "Y", lambda a, b: not (a or b)),
    "pv_aoi22_1": (("A1", "A2", "B1", "B2"), "Y", lambda a1, a2, b1, b2: not ((a1 and a2) or (b1 and b2))),
    "pv_oai22_1": (("A1", "A2", "B1", "B2"), "Y", lambda a1, a2, b1, b2: not ((a1 or a2) and (b1 or b2))),
    "pv_and3_1": (("A", "B", "C"), "X", lambda a, b, c: a and b and c),
    "pv_or3_1": (("A", "B", "C"), "X", lambda a, b, c: a or b or c),
    "pv_maj3_1": (("A", "B", "C"), "X", lambda a, b, c: (a and b) or (c and (a or b))),
    "pv_xor3_1": (("A", "B", "C"), "X", lambda a, b, c: a ^ b ^ c),
    "pv_mux2i_1": (("A0", "A1", "S"), "Y", lambda a0, a1, s: not (a1 if s else a0)),
    "pv_inv_1": (("A",), "Y", lambda a: not a),
    "pv_inv_2": (("A",), "Y", lambda a: not a),
    "pv_inv_4": (("A",), "Y", lambda a: not a),
    "pv_inv_8": (("A",), "Y", lambda a: not a),
    "pv_buf_1": (("A",), "Y", lambda a: a),
    "pv_buf_2": (("A",), "Y", lambda a: a),
    "pv_buf_4": (("A",), "Y", lambda a: a),
    "pv_buf_8": (("A",), "Y", lambda a: a),
}


@pytest.mark.parametrize("name", sorted(GATES))
def test_pins(name):
    ins, out, _ = GATES[name]
    sub = read_cell(CELLS_DIR / f"{name}.cdl", name)
    assert sub.signal_pins == (*ins, out)


@pytest.mark.parametrize("name", sorted(GATES))
def test_truth_table(name):
    ins, out, fn = GATES[name]
    sub = read_cell(CELLS_DIR / f"{name}.cdl", name)
    rows = truth_table(sub, ins, (out,))
    assert [r.inputs for r in rows] == list(product((0, 1), repeat=len(ins)))
    for r in rows:
        assert r.clean, f"{name} {r.inputs}: outputs {r.outputs} shorts {r.shorts} " \
                        f"floating {r.floating_gates} fights {r.fights}"
        assert r.outputs[0] in ("0", "1"), f"{name} {r.inputs}: degraded output {r.outputs}"
        assert r.logic() == (int(bool(fn(*r.inputs))),), f"{name} {r.inputs}: {r.outputs}"
