"""Blocks (issue 5): gate-level simulation, all_cells generation, Yosys mapping,
and the routed flow on the support-cell block. Real tools, no mocks.

The reference arithmetic comes from pavelint.arith.functions (the cells'
specified functions); the gate-level models come from lib/pv_cells.v, or for a
cell it does not define yet, from the switch-level truth table of the cell's
CDL (flow/sim.py), so model and reference have different sources.
"""
from __future__ import annotations

import random
import re
import shutil
from pathlib import Path

import pytest

from pavelint.views.readers import read_lef

from flow import allcells, sim
from flow.arith_ref import rca8_approx as rca8_reference

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "flow/blocks"
WORK = ROOT / "build/blocks/test"

needs = pytest.mark.skipif(not (shutil.which("iverilog") and shutil.which("vvp")), reason="iverilog not on PATH")


def test_rca8_reference_closed_form():
    # AMA5: S = B, CO = A -> low nibble is b, the exact part adds a[3] as carry-in
    for a in range(256):
        for b in range(256):
            want = (b & 15) | ((((a >> 4) + (b >> 4) + ((a >> 3) & 1))) << 4)
            assert rca8_reference(a, b) == want


def _check_rca8(netlist: Path, tag: str, top: str = "rca8_approx"):
    table, ins, outs, fallback = sim.simulate(netlist, top, WORK / tag)
    assert ins == [("a", 8), ("b", 8)] and outs == [("s", 9)]
    bad = [(v >> 8, v & 255, y, rca8_reference(v >> 8, v & 255))
           for v, y in table.items() if y != rca8_reference(v >> 8, v & 255)]
    assert not bad, f"{len(bad)} of 65536 vectors wrong, e.g. (a, b, sim, ref) {bad[:5]}; fallback models {fallback}"
    return fallback


@needs
def test_rca8_gate_level_exhaustive():
    fallback = _check_rca8(BLOCKS / "rca8_approx.v", "rca8_src")
    if fallback:
        print(f"models from CDL (not yet in lib/pv_cells.v): {fallback}")


@needs
def test_rca8_routed_netlist_exhaustive():
    routed = ROOT / "build/blocks/rca8_approx/rca8_approx.sta.v"
    if not routed.is_file():
        pytest.skip("rca8_approx not routed yet (its cells are not all in lib/pv.lef / build/gds)")
    _check_rca8(routed, "rca8_routed")


def test_all_cells_uses_every_row_cell(tmp_path):
    out = tmp_path / "all_cells.v"
    _, used, pending = allcells.write(out)
    lib = read_lef(ROOT / "lib/pv.lef")
    row = {n for n, m in lib.macros.items() if m.cls.upper() not in allcells.SKIP_CLASSES}
    text = out.read_text()
    inst = re.findall(r"^\s*(pv_\w+)\s+(\w+)\s*\((.*)\);", text, re.MULTILINE)
    assert {c for c, _, _ in inst} == row == set(used)
    assert not set(pending) & set(lib.macros)
    # every pin of every instance connected, every net driven exactly once and used
    cells, _ = allcells.library_cells(ROOT / "lib/pv.lef", ROOT / "cells")
    pins = {c.name: c for c in cells}
    drivers, loads = {}, {}
    for cell, name, conns in inst:
        got = dict(re.findall(r"\.(\w+)\(([^)]+)\)", conns))
        assert set(got) == set(pins[cell].inputs + pins[cell].outputs), name
        for p in pins[cell].outputs:
            assert got[p] not in drivers, f"{got[p]} driven twice"
            drivers[got[p]] = name
        for p in pins[cell].inputs:
            loads.setdefault(got[p], []).append(name)
    ins, outs = sim.ports(out, "all_cells")
    in_nets = {n for n, w in ins for n in ([n] if w == 1 else [f"{n}[{i}]" for i in range(w)])}
    out_nets = {n for n, _ in outs}
    assert set(loads) <= set(drivers) | in_nets
    assert all(d in loads or d in out_nets for d in drivers), "an output drives nothing"


@needs
def test_all_cells_simulates_without_x():
    src = BLOCKS / "all_cells.v"
    ins, _ = sim.ports(src, "all_cells")
    n = sum(w for _, w in ins)
    vecs = None
    if n > 12:   # 2000 distinct random vectors (random.sample(range(2**n)) overflows past 63 inputs)
        rng, seen = random.Random(5), set()
        while len(seen) < 2000:
            seen.add(rng.getrandbits(n))
        vecs = sorted(seen)
    table, _, _, _ = sim.simulate(src, "all_cells", WORK / "all_cells", vecs)
    assert all(v >= 0 for v in table.values()), "x/z on an output"


def test_add16_maps_onto_adder_cells():
    from flow.synth import synth
    lib = ROOT / "lib/pv_tt_025C_1v80.lib"
    r = synth(BLOCKS / "add16.v", "add16", WORK / "add16", ROOT / "lib/pv.lef", ROOT / "cells",
              None)  # the mapping itself must not need ABC
    assert r["missing"] == {}, r["missing"]
    assert r["cells"] == {"pv_fa_mirror": 15, "pv_ha": 1}, r["cells"]


@needs
def test_add16_synthesised_netlist_adds():
    from flow.synth import synth
    r = synth(BLOCKS / "add16.v", "add16", WORK / "add16sim", ROOT / "lib/pv.lef", ROOT / "cells", None)
    rng = random.Random(16)
    vecs = sorted({rng.getrandbits(32) for _ in range(3000)} | {0, 2 ** 32 - 1, 0xFFFF0001, 0x0001FFFF})
    table, ins, outs, _ = sim.simulate(r["netlist"], "add16", WORK / "add16sim", vecs)
    assert ins == [("a", 16), ("b", 16)] and outs == [("s", 17)]
    for v, y in table.items():
        assert y == (v >> 16) + (v & 0xFFFF), hex(v)


@pytest.mark.skipif(not shutil.which("openroad"), reason="openroad not on PATH")
def test_support_chain_routes_clean_and_simulates():
    from flow.blocks import by_name
    from flow.run import run_block

    (b,) = by_name(["support_chain"])
    res = run_block(b, read_lef(ROOT / "lib/pv.lef").macros)
    assert res["pnr"]["drvs"] == 0
    assert res["drc"]["magic"] == 0, res["drc"]["magic_rules"]
    assert res["drc"]["klayout"] == 0, res["drc"]["klayout_rules"]
    assert res["lvs"]["ok"], res["lvs"]
    assert res["status"] == "clean"
    routed = ROOT / "build/blocks/support_chain/support_chain.sta.v"
    table, ins, outs, _ = sim.simulate(routed, "support_chain", WORK / "support_chain")
    assert [p for p, _ in ins] == ["a", "b"] and [p for p, _ in outs] == ["hi", "lo", "y", "z"]
    for v, y in table.items():
        a, b_ = v >> 1, v & 1
        # packed {hi, lo, y, z[2:0]}: hi = 1, lo = 0, y = a, z = {b, !b, !b}
        assert y == (1 << 5) | (a << 3) | (b_ << 2) | ((1 - b_) << 1) | (1 - b_), (v, y)


@needs
def test_rca8_ha_routes_clean_and_matches_the_arithmetic_exhaustively():
    """Block 1 with the exact bits as 2 x pv_ha + pv_or2_1 (pv_fa_mirror has no layout):
    routed, DRC/LVS clean, and the routed netlist is right on all 2^16 inputs."""
    from flow.blocks import by_name
    from flow.run import run_block

    _check_rca8(BLOCKS / "rca8_approx_ha.v", "rca8_ha_src", "rca8_approx_ha")
    (b,) = by_name(["rca8_approx_ha"])
    res = run_block(b, read_lef(ROOT / "lib/pv.lef").macros)
    assert res["pnr"]["drvs"] == 0
    assert res["drc"]["magic"] == 0, res["drc"]["magic_rules"]
    assert res["drc"]["klayout"] == 0, res["drc"]["klayout_rules"]
    assert res["lvs"]["ok"], res["lvs"]
    _check_rca8(ROOT / "build/blocks/rca8_approx_ha/rca8_approx_ha.sta.v", "rca8_ha_routed", "rca8_approx_ha")


def _route_clean(name: str) -> dict:
    from flow.blocks import by_name
    from flow.run import run_block

    (b,) = by_name([name])
    res = run_block(b, read_lef(ROOT / "lib/pv.lef").macros)
    assert res["pnr"]["drvs"] == 0, res["pnr"]
    assert res["drc"]["magic"] == 0, res["drc"]["magic_rules"]
    assert res["drc"]["klayout"] == 0, res["drc"]["klayout_rules"]
    assert res["lvs"]["ok"], res["lvs"]
    assert res["status"] == "clean", res
    return res


@pytest.mark.skipif(not shutil.which("openroad"), reason="openroad not on PATH")
def test_rca8_approx_mirror_routes_clean_and_matches_exhaustively():
    """Block 1 as the issue states it: 4 LSBs pv_fa_ama5, 4 MSBs the exact pv_fa_mirror;
    routed, merged GDS DRC/LVS clean, routed netlist right on all 2^16 inputs."""
    _route_clean("rca8_approx")
    _check_rca8(ROOT / "build/blocks/rca8_approx/rca8_approx.sta.v", "rca8_mirror_routed")


@pytest.mark.skipif(not shutil.which("openroad"), reason="openroad not on PATH")
def test_all_cells_routes_clean():
    """Block 2: every row cell placed, abutted and routed among the others; merged GDS
    through Magic and KLayout DRC and netgen LVS."""
    res = _route_clean("all_cells")
    assert not res.get("pending_cells"), res.get("pending_cells")
