"""Sense classes of wide cells (measure.represent) and their Liberty/Verilog form."""
from pathlib import Path

from pavelint.arith.cdl import cdl_path
from pavelint.char.functions import analyse
from pavelint.char.liberty import _power_groups
from pavelint.char.measure import REP_BENCHES, CellSpec, benches_of, represent

CELLS = Path(__file__).resolve().parent.parent / "cells"


def _spec(name, ins, outs):
    f = analyse(cdl_path(CELLS, name), name, ins, outs)   # cells/ or cells/pending/
    return CellSpec(name, 1.0, 2.38, "CORE", f, "unused.spice", ())


def test_cmp42_is_wide_and_small_cells_are_not():
    cmp42 = _spec("pv_cmp42", ["X1", "X2", "X3", "X4", "CIN"], ["SUM", "CARRY", "COUT"])
    fa = _spec("pv_fa_mirror", ["A", "B", "CI"], ["S", "CO"])
    assert len(benches_of(cmp42)) > REP_BENCHES >= len(benches_of(fa))


def test_represent_keeps_one_state_per_class_and_remembers_the_class():
    s = _spec("pv_cmp42", ["X1", "X2", "X3", "X4", "CIN"], ["SUM", "CARRY", "COUT"])
    # representatives: the last state of each class for a rising output, the first
    # for a falling one (any member must work)
    reps = {}
    for a in s.func.arcs:
        for st in a.states:
            reps[(a.input, a.output, st.sense, "rise")] = st.side
            reps.setdefault((a.input, a.output, st.sense, "fall"), st.side)
    r = represent(s, reps)
    n_classes = sum(len({st.sense for st in a.states}) for a in s.func.arcs)
    assert len(r.func.arcs) == n_classes
    for a in r.func.arcs:
        sense = a.states[0].sense
        assert {st.sense for st in a.represents} == {sense}
        assert {st.side for st in a.states} == {reps[(a.input, a.output, sense, e)] for e in ("rise", "fall")}
        assert all(st in a.represents for st in a.states)
    # every state of the cell is in exactly one class
    orig = {(a.input, a.output, st) for a in s.func.arcs for st in a.states}
    cls = [(a.input, a.output, st) for a in r.func.arcs for st in a.represents]
    assert len(cls) == len(orig) and set(cls) == orig
    assert len(benches_of(r)) <= 2 * n_classes < len(benches_of(s))


def test_power_groups_merge_sense_classes_only():
    t = [[1.0, 2.0], [3.0, 4.0]]
    u = [[3.0, 4.0], [5.0, 6.0]]
    arcs = [{"input": "A", "when": None, "rise_power": t, "fall_power": t},
            {"input": "A", "when": None, "rise_power": u, "fall_power": u},
            {"input": "B", "when": "C", "rise_power": t, "fall_power": t},
            {"input": "B", "when": "!C", "rise_power": u, "fall_power": u}]
    g = _power_groups(arcs)
    assert len(g) == 3
    assert g[0]["rise_power"] == [[2.0, 3.0], [4.0, 5.0]]
    assert g[1]["rise_power"] == t and g[2]["rise_power"] == u
