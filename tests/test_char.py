"""Characterisation outputs (lib/pv_*.lib, lib/pv_cells.v): real OpenSTA, Icarus,
Yosys and ngspice, no mocks.

The files are the ones ``python3 -m pavelint.char.run`` wrote into lib/ (the
full run takes minutes; these tests take well under that on 2 cores).  The
spot re-simulation builds and extracts the cells again and simulates one arc
per cell at one table point in a fresh deck (~30 s).
"""
from __future__ import annotations

import dataclasses
import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pavelint.arith import cdl, switch
from pavelint.build import cell_sources
from pavelint.char import run
from pavelint.char.functions import Arc, eval_function
from pavelint.char.measure import characterise

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
LIB = ROOT / "lib"
LIBS = {"tt": LIB / "pv_tt_025C_1v80.lib", "ss": LIB / "pv_ss_100C_1v60.lib",
        "ff": LIB / "pv_ff_n40C_1v95.lib"}
VERILOG = LIB / "pv_cells.v"
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")

needs = lambda *tools: pytest.mark.skipif(  # noqa: E731
    not all(shutil.which(t) for t in tools), reason=f"needs {', '.join(tools)} on PATH")


# --- a small Liberty reader (independent of pavelint.char.liberty) -------------

def parse_liberty(text: str) -> dict:
    """Groups as {"type", "args", "attrs", "groups"}; attribute values unquoted."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("\\\n", " ")
    tok = re.compile(r'\s*(?:(\w+)\s*\(([^)]*)\)\s*\{|(\w+)\s*:\s*("[^"]*"|[^;]*?)\s*;|(\w+)\s*\(([^)]*)\)\s*;|(\}))')
    pos, stack = 0, [{"type": "root", "args": [], "attrs": {}, "groups": []}]
    while pos < len(text) and text[pos:].strip():
        m = tok.match(text, pos)
        assert m, f"Liberty syntax near: {text[pos:pos + 80]!r}"
        pos = m.end()
        if m.group(1):
            g = {"type": m.group(1), "args": [a.strip().strip('"') for a in m.group(2).split(",") if a.strip()],
                 "attrs": {}, "groups": []}
            stack[-1]["groups"].append(g)
            stack.append(g)
        elif m.group(3):
            stack[-1]["attrs"][m.group(3)] = m.group(4).strip('"')
        elif m.group(5):   # complex attribute: index_1("..."), values("...", "...")
            stack[-1]["attrs"][m.group(5)] = [a.strip().strip('"') for a in re.findall(r'"[^"]*"', m.group(6))] \
                or m.group(6)
        else:
            stack.pop()
    assert len(stack) == 1, "unbalanced braces"
    return stack[0]["groups"][0]


def groups(g: dict, typ: str) -> list[dict]:
    return [x for x in g["groups"] if x["type"] == typ]


def nums(s: str) -> list[float]:
    return [float(x) for x in s.split(",")]


@pytest.fixture(scope="module")
def libs():
    missing = [str(p) for p in (*LIBS.values(), VERILOG) if not p.is_file()]
    if missing:
        pytest.fail(f"missing {missing}: run python3 -m pavelint.char.run")
    return {k: parse_liberty(p.read_text()) for k, p in LIBS.items()}


def lib_cells(lib: dict) -> dict[str, dict]:
    return {c["args"][0]: c for c in groups(lib, "cell")}


# --- coverage -----------------------------------------------------------------

def test_every_cell_is_in_every_library_and_the_verilog(libs):
    """A cell that could not be characterised (see reports/char.md) fails here."""
    want = {p.stem for p in cell_sources(CELLS)}
    vnames = set(re.findall(r"^module (\w+)", VERILOG.read_text(), re.M))
    for k, lib in libs.items():
        assert set(lib_cells(lib)) == want, (k, sorted(want ^ set(lib_cells(lib))))
    assert vnames == want, sorted(want ^ vnames)


# --- OpenSTA ------------------------------------------------------------------

def _sta(script: Path) -> str:
    p = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    text = p.stdout + p.stderr
    assert p.returncode == 0, text
    return text


@needs("sta")
@pytest.mark.parametrize("corner", sorted(LIBS))
def test_liberty_reads_in_opensta_without_warnings(libs, corner, tmp_path):
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_liberty {LIBS[corner]}\nputs \"PV_CELLS [llength [get_lib_cells */pv_*]]\"\n")
    text = _sta(tcl)
    bad = [ln for ln in text.splitlines() if re.search(r"warning|error", ln, re.I)]
    assert not bad, bad
    assert int(re.search(r"PV_CELLS (\d+)", text).group(1)) == len(lib_cells(libs[corner]))


@needs("sta")
def test_opensta_times_a_chain_in_every_corner(libs, tmp_path):
    net = tmp_path / "chain.v"
    net.write_text("module chain (in, out);\n input in; output out; wire a, b;\n"
                   " pv_inv_1 u1 (.A(in), .Y(a));\n pv_buf_2 u2 (.A(a), .Y(b));\n"
                   " pv_inv_4 u3 (.A(b), .Y(out));\nendmodule\n")
    tcl = tmp_path / "chain.tcl"
    tcl.write_text("define_corners tt ss ff\n"
                   + "".join(f"read_liberty -corner {c} {LIBS[c]}\n" for c in ("tt", "ss", "ff"))
                   + f"read_verilog {net}\nlink_design chain\n"
                   "create_clock -name vclk -period 10\n"
                   "set_input_transition 0.05 [get_ports in]\nset_load 0.01 [get_ports out]\n"
                   "set_input_delay 0 -clock vclk [get_ports in]\n"
                   "set_output_delay 0 -clock vclk [get_ports out]\n"
                   "foreach c {tt ss ff} {\n  puts \"CORNER $c\"\n  report_checks -corner $c -digits 4\n}\n")
    text = _sta(tcl)
    assert not [ln for ln in text.splitlines() if re.search(r"warning|error", ln, re.I)], text
    arr = {c: float(v) for c, v in
           re.findall(r"CORNER (\w+).*?\n\s+([-\d.]+)\s+data arrival time", text, re.S)}
    assert 0 < arr["ff"] < arr["tt"] < arr["ss"] < 5, arr   # ns


# --- functions ----------------------------------------------------------------

def test_function_strings_match_cdl_enumeration(libs):
    for corner, lib in libs.items():
        for name, cell in lib_cells(lib).items():
            sub = cdl.read_cell(CELLS / f"{name}.cdl", name)
            sig = [p for p in sub.pins if p not in SUPPLIES]
            pins = {p["args"][0]: p["attrs"] for p in groups(cell, "pin")}
            assert set(pins) == set(sig), (name, sorted(pins), sig)
            ins = [p for p in sig if pins[p]["direction"] == "input"]
            outs = [p for p in sig if pins[p]["direction"] == "output"]
            assert all("function" in pins[o] for o in outs) and not any("function" in pins[i] for i in ins)
            for vec in itertools.product((0, 1), repeat=len(ins)):
                want = switch.eval_row(sub, ins, outs, vec).logic()
                got = tuple(eval_function(pins[o]["function"], dict(zip(ins, vec))) for o in outs)
                assert got == want, (corner, name, dict(zip(ins, vec)), {o: pins[o]["function"] for o in outs})


# --- Verilog ------------------------------------------------------------------

_TB = r"""
`timescale 1ps / 1ps
module tb;
  reg a = 0;
  wire yi, yb;
  pv_inv_1 ui (.A(a), .Y(yi) PWR);
  pv_buf_2 ub (.A(a), .Y(yb) PWR);
  initial begin
    #1000;
    if (yi !== 1'b1 || yb !== 1'b0) $display("FAIL static0 %b %b", yi, yb);
    a = 1;
`ifdef TIMED
    #(INV_FALL - 2);  if (yi !== 1'b1) $display("FAIL inv fell early");
    #4;
`else
    #1;
`endif
                      if (yi !== 1'b0) $display("FAIL inv not fallen after INV_FALL + 2 ps");
    #(BUF_RISE + 10); if (yb !== 1'b1) $display("FAIL buf not risen");
    #1000;
    a = 0;
`ifdef TIMED
    #(INV_RISE - 2);  if (yi !== 1'b0) $display("FAIL inv rose early");
    #4;
`else
    #1;
`endif
                      if (yi !== 1'b1) $display("FAIL inv not risen");
    #(BUF_FALL + 10); if (yb !== 1'b0) $display("FAIL buf not fallen");
    $display("DONE");
    $finish;
  end
endmodule
"""


def _specify(vtext: str, cell: str) -> tuple[int, int]:
    body = re.search(rf"module {cell} \((.*?)endmodule", vtext, re.S).group(1)
    r, f = re.search(r"\(A => Y\) = \((\d+), (\d+)\);", body).groups()
    return int(r), int(f)


@needs("iverilog", "vvp")
@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"], ["-DFUNCTIONAL"]])
def test_iverilog_inv_and_buf(tmp_path, defines):
    vtext = VERILOG.read_text()
    ir, if_ = _specify(vtext, "pv_inv_1")
    br, bf = _specify(vtext, "pv_buf_2")
    timed = [] if "-DFUNCTIONAL" in defines else ["-DTIMED"]   # FUNCTIONAL: no specify, zero delay
    pwr = ", .VPWR(), .VGND(), .VPB(), .VNB()" if "-DUSE_POWER_PINS" in defines else ""
    tb = tmp_path / "tb.v"
    tb.write_text(_TB.replace("INV_FALL", str(if_)).replace("INV_RISE", str(ir))
                  .replace("BUF_RISE", str(br)).replace("BUF_FALL", str(bf)).replace(" PWR", pwr))
    exe = tmp_path / "sim.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-gspecify", *defines, *timed, "-o", str(exe), str(VERILOG), str(tb)],
                       capture_output=True, text=True)
    assert p.returncode == 0 and not p.stderr.strip(), p.stdout + p.stderr
    p = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, timeout=60)
    assert "DONE" in p.stdout and "FAIL" not in p.stdout, p.stdout + p.stderr


@needs("yosys")
@pytest.mark.parametrize("opts", ["", "-specify", "-DUSE_POWER_PINS", "-DFUNCTIONAL"])
def test_yosys_reads_verilog(opts):
    p = subprocess.run(["yosys", "-p", f"read_verilog {opts} {VERILOG}; hierarchy -check"],
                       capture_output=True, text=True, timeout=60)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr
    assert not re.search(r"warning|error", p.stdout + p.stderr, re.I), p.stdout[-2000:]


# --- spot re-simulation -------------------------------------------------------

SPOT = (1, 3)   # index_1[1] (input slew), index_2[3] (load)


def _spot(lib_tt: dict, tmp_path, only=None) -> list[str]:
    """Per cell with timing: its first timing group, one table point, simulated again
    at tt in a fresh deck (one testbench per cell, no leakage instances)."""
    lib = lib_cells(lib_tt)
    specs, errors, _ = run.build_specs(CELLS, tmp_path / "build")
    picks, reduced = {}, []
    for s in specs:
        if s.name not in lib or not s.has_arcs or (only and s.name not in only):
            continue
        if lib[s.name]["attrs"].get("dont_use") == "true":   # listed untimed (reduced swing)
            continue
        out_pin = next(p for p in groups(lib[s.name], "pin") if groups(p, "timing"))
        tg = groups(out_pin, "timing")[0]
        arc = next(a for a in s.func.arcs
                   if a.input == tg["attrs"]["related_pin"] and a.output == out_pin["args"][0])
        when = tg["attrs"].get("when")
        # a conditional group is one state; a group without when is the elementwise
        # worst over all its sensitising states of its sense (measure.py; for a wide
        # cell, the representative chosen as the slowest of them), so all are re-run
        sense = tg["attrs"]["timing_sense"]
        states = [next(x for x in arc.states if x.when == when)] if when else \
            [x for x in arc.states if x.sense == sense]
        func = dataclasses.replace(s.func, arcs=[Arc(arc.input, arc.output, states)])
        reduced.append(dataclasses.replace(s, func=func))
        picks[s.name] = tg
    assert picks, "no cell with timing arcs in the library"
    i, j = SPOT
    slews = nums(next(iter(picks.values()))["groups"][0]["attrs"]["index_1"][0])
    li = {}
    for s in reduced:
        idx2 = nums(picks[s.name]["groups"][0]["attrs"]["index_2"][0])
        li.update({f"{s.name}/{o}": idx2 for o in s.func.outputs})
    # libngspice is one instance per process: each spot run gets a fresh spawned process
    import multiprocessing
    with multiprocessing.get_context("spawn").Pool(1) as pool:
        spot = pool.apply(characterise, ("tt", reduced, str(tmp_path / "spot")),
                          dict(load_index=li, points=[SPOT], leak=False, slew_index=slews))
    bad, worst = [], (0.0, "")
    for name, tg in picks.items():
        got = spot["cells"][name]["arcs"][0]
        for t in groups(tg, "cell_rise") + groups(tg, "cell_fall") + \
                groups(tg, "rise_transition") + groups(tg, "fall_transition"):
            assert nums(t["attrs"]["index_1"][0]) == slews
            want = nums(t["attrs"]["values"][i])[j]
            g = got[t["type"]][i][j]
            worst = max(worst, (abs(g - want) / abs(want), f"{name} {t['type']}"))
            if abs(g - want) > 0.10 * abs(want):
                bad.append(f"{name} {tg['attrs']['related_pin']} {t['type']}: table {want} ns, "
                           f"re-simulated {g} ns")
    print(f"spot re-simulation of {len(picks)} cells: worst deviation {100 * worst[0]:.2f} % ({worst[1]})")
    return bad


@needs("magic")
def test_spot_resimulation_matches_tables(libs, tmp_path):
    """Per cell with timing: its first timing group, one table point, simulated again
    at tt in a fresh deck; within 10 % of the committed table."""
    bad = _spot(libs["tt"], tmp_path)
    assert not bad, bad


@needs("magic")
def test_halved_liberty_delay_is_caught_by_resimulation(tmp_path):
    """Damage: halve pv_inv_1's cell_rise at the spot point in a copy of the Liberty."""
    text = LIBS["tt"].read_text()
    cell_at = text.index('cell ("pv_inv_1")')
    rise_at = text.index("cell_rise", cell_at)
    vals_at = text.index("values", rise_at)
    end = text.index(");", vals_at)
    rows = re.findall(r'"([^"]*)"', text[vals_at:end])
    i, j = SPOT
    row = [float(x) for x in rows[i].split(",")]
    row[j] = row[j] / 2
    rows[i] = ", ".join(f"{x:g}" for x in row)
    block = "values (" + ", ".join(f'"{r}"' for r in rows)
    damaged = text[:vals_at] + block + text[end:]
    bad = _spot(parse_liberty(damaged), tmp_path, only={"pv_inv_1"})
    assert any("pv_inv_1" in b and "cell_rise" in b for b in bad), bad
