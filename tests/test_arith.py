"""Tests for pavelint.arith: netlists, switch-level evaluator, error models."""
from __future__ import annotations

import random
import shutil
from fractions import Fraction
from itertools import product
from pathlib import Path

import pytest

from pavelint import template
from pavelint.arith import error, report
from pavelint.arith.cdl import CdlError, cdl_path, parse, read_cell
from pavelint.arith.functions import APPROX_CELLS, CELLS, paper_row
from pavelint.arith.switch import truth_table

CELLS_DIR = Path(__file__).resolve().parents[1] / "cells"
# pfet width per cell: 0.64 unless the cell's pfets fill the template's whole pdiff band
# (pdiff_y_max: 1.355..2.145 = 0.79), which pv_ha (inverter-driven outputs) and pv_xor2 do
_PD = template.load(CELLS_DIR / "template.toml").pdiff_y
PDIFF_BAND = (_PD[1] - _PD[0]) / 1000
PFET_W = {"pv_ha": PDIFF_BAND, "pv_xor2": PDIFF_BAND, "pv_xnor2": PDIFF_BAND}


def rows_of(name, text=None):
    spec = CELLS[name]
    if text is None:
        sub = read_cell(cdl_path(CELLS_DIR, name), name)
    else:
        sub = parse(text, f"{name}.cdl")[name]
    return truth_table(sub, spec.inputs, spec.outputs)


# ------------------------------------------------------------- cells
@pytest.mark.parametrize("name", sorted(CELLS))
def test_cell_matches_function(name):
    spec = CELLS[name]
    rows = rows_of(name)
    assert len(rows) == 2 ** len(spec.inputs)
    for r in rows:
        assert r.clean, (name, r.inputs, r.outputs, r.shorts, r.floating_gates, r.fights)
        assert r.logic() == spec.expected(r.inputs), (name, r.inputs, r.outputs)
    degraded = [r for r in rows if r.degraded]
    if spec.degraded_ok:
        assert degraded, "reduced-swing cell must show degraded levels"
    else:
        assert not degraded, [(r.inputs, r.outputs) for r in degraded]


@pytest.mark.parametrize("name", sorted(CELLS))
def test_cell_format(name):
    text = cdl_path(CELLS_DIR, name).read_text()
    assert text.startswith(f"* {name} :")
    sub = read_cell(cdl_path(CELLS_DIR, name), name)
    spec = CELLS[name]
    assert sub.pins == spec.inputs + spec.outputs + ("VGND", "VNB", "VPB", "VPWR")
    for t in sub.transistors:
        assert t.params["l"] == pytest.approx(0.15)
        if t.kind == "nfet":
            assert (t.model, t.b, t.params["w"]) == ("sky130_fd_pr__nfet_01v8", "VNB", 0.42)
        else:
            assert (t.model, t.b, t.params["w"]) == ("sky130_fd_pr__pfet_01v8_hvt", "VPB",
                                                     pytest.approx(PFET_W.get(name, 0.64)))


def _fa(a, b, c):
    return (a ^ b ^ c, (a & b) | (a & c) | (b & c))


# approximation definitions restated independently of functions.py
APPROX_DEF = {
    1: lambda a, b, c: ((a & b & c) | (c & (1 - (b | (a & c)))), b | (a & c)),
    2: lambda a, b, c: (1 - _fa(a, b, c)[1], _fa(a, b, c)[1]),
    3: lambda a, b, c: (1 - (b | (a & c)), b | (a & c)),
    4: lambda a, b, c: ((a & b & c) | (c & (1 - a)), a),
    5: lambda a, b, c: (b, a),
}


@pytest.mark.parametrize("i", sorted(APPROX_CELLS))
def test_approximation_definitions(i):
    rows = rows_of(APPROX_CELLS[i])
    for n, r in enumerate(rows):
        assert r.logic() == APPROX_DEF[i](*r.inputs)
        assert r.logic() == paper_row(i, n)  # reference 001 Table I / II


def test_9t_degraded_levels_flagged():
    rows = {r.inputs: r.outputs for r in rows_of("pv_fa_9t")}
    assert rows[(0, 0, 0)] == ("0w", "0w")
    assert rows[(1, 1, 1)][0] == "1w"


def test_cmp42_is_a_compressor():
    for r in rows_of("pv_cmp42"):
        s, carry, cout = r.logic()
        assert s + 2 * (carry + cout) == sum(r.inputs)
    # COUT must not depend on CIN
    t = {r.inputs: r.logic()[2] for r in rows_of("pv_cmp42")}
    for v in product((0, 1), repeat=4):
        assert t[v + (0,)] == t[v + (1,)]


# ------------------------------------------------------------- defects
def _without_line(text, idx):
    """The netlist without device #idx and its parallel fingers (same model, gate,
    bulk and drain/source pair): a finger whose twin remains is a drive-strength
    change, not a logic defect, so the whole parallel group is the device."""
    lines = text.splitlines()
    dev = [k for k, l in enumerate(lines) if l.startswith("XM")]

    def key(line):
        _, d, g, s, b, model, *_ = line.split()
        return model, g, b, frozenset((d, s))

    group = key(lines[dev[idx]])
    return "\n".join(l for k, l in enumerate(lines) if not (k in dev and key(l) == group)) + "\n"


@pytest.mark.parametrize("name", ["pv_fa_mirror", "pv_fa_ama1", "pv_xor2", "pv_eta_xor", "pv_xor3_1"])
def test_every_dropped_transistor_is_flagged(name):
    text = cdl_path(CELLS_DIR, name).read_text()
    spec = CELLS[name]
    n = sum(1 for l in text.splitlines() if l.startswith("XM"))
    for k in range(n):
        rows = rows_of(name, _without_line(text, k))
        flagged = any(not r.clean or r.logic() != spec.expected(r.inputs) for r in rows)
        assert flagged, f"{name}: dropping device #{k} went unnoticed"


def test_miswired_gate_shows_fight():
    text = cdl_path(CELLS_DIR, "pv_xor2").read_text()
    bad = text.replace("XMP5 X M p2", "XMP5 X A p2")  # pull-up no longer complements
    rows = rows_of("pv_xor2", bad)
    assert any("X" in r.outputs or "Z" in r.outputs for r in rows)


def test_floating_gate_and_unknown():
    text = """* t
.subckt t A Y VGND VNB VPB VPWR
XMN1 Y FLOAT VGND VNB nfet w=1 l=1
XMP1 Y A VPWR VPB pfet w=1 l=1
.ends
"""
    sub = parse(text)["t"]
    rows = truth_table(sub, ("A",), ("Y",))
    assert rows[1].outputs == ("X",)  # pull-down maybe on, pull-up off
    assert "FLOAT" in rows[0].floating_gates


# ------------------------------------------------------------- error models
def _brute(n, k, i):
    """Independent brute force: simulate with APPROX_DEF, return mean, var."""
    errs = []
    for a in range(2 ** n):
        for b in range(2 ** n):
            c, out = 0, 0
            for j in range(n):
                f = APPROX_DEF[i] if j < k else _fa
                s, c = f((a >> j) & 1, (b >> j) & 1, c)
                out += s << j
            out += c << n
            errs.append(out - (a + b))
    m = Fraction(sum(errs), len(errs))
    return m, Fraction(sum(e * e for e in errs), len(errs)) - m * m


@pytest.mark.parametrize("n", [2, 3])
def test_error_stats_against_brute_force(n):
    t = error.fa_tables(CELLS_DIR)
    for i in APPROX_CELLS:
        for k in range(n + 1):
            ref = _brute(n, k, i)
            assert error.exhaustive_stats(n, k, t[i], t["exact"]) == ref, (i, k)
            assert error.propagated_stats(n, k, t[i], t["exact"]) == ref, (i, k)


def test_rca_and_propagation_large_n():
    t = error.fa_tables(CELLS_DIR)
    rng = random.Random(1)
    for _ in range(200):
        a, b = rng.getrandbits(16), rng.getrandbits(16)
        assert error.rca_add(a, b, 16, 0, t[1], t["exact"]) == a + b
    for i in APPROX_CELLS:
        assert error.propagated_stats(16, 6, t[i], t["exact"]) == \
            error.propagated_stats(32, 6, t[i], t["exact"])
        assert error.propagated_stats(32, 6, t[i], t["exact"])[0] == error.closed_form_mean(i, 6)


def test_eta_example_and_reference():
    x = error.cell_table("pv_eta_xor", CELLS_DIR)
    c = error.cell_table("pv_eta_csgc", CELLS_DIR)
    ex = error.cell_table("pv_fa_mirror", CELLS_DIR)
    # reference 002, Fig. 1: 45978 + 26899 split 8/8 -> 72863
    assert error.eta_add(45978, 26899, 8, 8, x, c, ex) == 72863
    rng = random.Random(7)
    for _ in range(300):
        a, b = rng.getrandbits(32), rng.getrandbits(32)
        assert error.eta_add(a, b, 12, 20, x, c, ex) == error.eta_reference(a, b, 12, 20)


# ------------------------------------------------------------- parser errors
BAD = {
    "no_ends.cdl": (".subckt c A Y VGND VNB VPB VPWR\nXM1 Y A VGND VNB nfet w=1 l=1\n", 1, "no .ends"),
    "three_nodes.cdl": ("* c\n.subckt c A Y VGND VNB VPB VPWR\nXM1 Y A VGND nfet w=1 l=1\n.ends\n", 3, "4 nodes"),
    "bad_w.cdl": (".subckt c A Y VGND VNB VPB VPWR\nXM1 Y A VGND VNB nfet w=abc l=1\n.ends\n", 2, "w=abc"),
    "plus_first.cdl": ("+ A B\n.subckt c A\n.ends\n", 1, "continuation"),
    "outside.cdl": ("* c\n\nXM1 Y A VGND VNB nfet w=1 l=1\n", 3, "outside"),
    "no_w.cdl": (".subckt c A Y VGND VNB VPB VPWR\nXM1 Y A VGND VNB nfet\n+ l=1\n.ends\n", 2, "missing w"),
    "junk.cdl": (".subckt c A Y VGND VNB VPB VPWR\nR1 A Y 10\n.ends\n", 2, "cannot read"),
}


@pytest.mark.parametrize("fname", sorted(BAD))
def test_parser_errors_name_file_and_line(tmp_path, fname):
    text, line, words = BAD[fname]
    p = tmp_path / fname
    p.write_text(text)
    with pytest.raises(CdlError) as ei:
        read_cell(p, "c")
    msg = str(ei.value)
    assert msg.startswith(f"{p}:{line}:"), msg
    assert words in msg
    assert ei.value.line_no == line


def test_continuation_lines():
    sub = parse("""* c
.subckt c A
+ Y VGND VNB VPB VPWR   $ pins continue
XMN1 Y A
+ VGND VNB sky130_fd_pr__nfet_01v8
+ w=0.42 l=150n
.ends c
""")["c"]
    assert sub.pins == ("A", "Y", "VGND", "VNB", "VPB", "VPWR")
    t = sub.transistors[0]
    assert (t.d, t.g, t.s, t.b, t.kind) == ("Y", "A", "VGND", "VNB", "nfet")
    assert t.params == {"w": 0.42, "l": pytest.approx(0.15)}


def test_report_reports_cdl_error_without_traceback(tmp_path, capsys):
    cells = tmp_path / "cells"
    shutil.copytree(CELLS_DIR, cells, ignore=shutil.ignore_patterns("*.py", "*.toml", "*.md"))
    p = cells / "pv_xor2.cdl"
    p.write_text(p.read_text().replace(".ends", ""))
    rc = report.main(["--cells", str(cells), "--out", str(tmp_path / "out"), "--no-plots"])
    assert rc == 2
    err = capsys.readouterr().err
    assert "pv_xor2.cdl:" in err and "no .ends" in err and "Traceback" not in err
